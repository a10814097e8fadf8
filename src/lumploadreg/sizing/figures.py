# ==============================================================================
# figures.py   Device figures at forced currents from ngspice
# ==============================================================================

from dataclasses import dataclass

from ..design import Sized
from ..units import finite
from .spice import Corner, SpiceError

# operating-point figures of the kit's PSP model that the sizing reads
PARAMETERS = ("ids", "gm", "gds", "gmb", "vth", "vdss", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cjd", "cjs")


@dataclass(frozen=True)
class Point:
    """A device with all four terminals held at given voltages.

    Every terminal is driven, so the operating point always converges.  The
    gate voltage that gives a wanted current is found outside ngspice, by
    Newton steps over several runs.
    """

    key: str
    device: Sized
    gate: float
    drain: float
    source: float
    bulk: float

    def __post_init__(self):
        for name in ("gate", "drain", "source", "bulk"):
            value = getattr(self, name)
            if not finite(value):
                raise SpiceError(f"point {self.key}: {name} {value!r} V is not a number")

    def lines(self) -> list[str]:
        k, device = self.key, self.device
        return [f"VG_{k} g_{k} 0 {self.gate:.9g}",
                f"VD_{k} d_{k} 0 {self.drain:.9g}",
                f"VS_{k} s_{k} 0 {self.source:.9g}",
                f"VB_{k} b_{k} 0 {self.bulk:.9g}",
                f"X{k} d_{k} g_{k} s_{k} b_{k} {device.model} w={device.width_um:g}u "
                f"l={device.length_um:g}u ng={device.fingers}"]

    def lets(self) -> list[str]:
        path = f"@n.x{self.key}.n{self.device.model}"
        return [f"let f_{self.key}_{name} = {path}[{name}]" for name in PARAMETERS]

    def names(self) -> list[str]:
        return [f"f_{self.key}_{name}" for name in PARAMETERS]


@dataclass(frozen=True)
class Figures:
    """Small-signal figures of one device at its operating point, magnitudes in SI units."""

    current: float
    vgs: float
    vds: float
    vth: float
    vdsat: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgs: float
    cgd: float
    cgsol: float
    cgdol: float
    cjd: float
    cjs: float

    @property
    def margin(self) -> float:
        """Drain-source voltage above the saturation voltage."""
        return self.vds - self.vdsat

    @property
    def gate(self) -> float:
        """Gate capacitance with both overlaps."""
        return self.cgg + self.cgsol + self.cgdol

    @property
    def drain(self) -> float:
        """Capacitance at the drain with the gate and source at AC ground."""
        return self.cjd + self.cgdol + max(self.cgd, 0.0)

    @property
    def source(self) -> float:
        """Capacitance at the source with the gate and bulk at AC ground."""
        return self.cjs + self.cgs + self.cgsol


def read(point: Point, values: dict[str, float]) -> Figures:
    """The figures of one point from the values its deck printed."""
    v = {name: values[f"f_{point.key}_{name}"] for name in PARAMETERS}
    return Figures(current=abs(v["ids"]), vgs=abs(point.gate - point.source), vds=abs(point.drain - point.source),
                   vth=abs(v["vth"]), vdsat=abs(v["vdss"]), gm=abs(v["gm"]), gds=abs(v["gds"]),
                   gmb=abs(v["gmb"]), cgg=abs(v["cgg"]), cgs=abs(v["cgs"]), cgd=v["cgd"],
                   cgsol=abs(v["cgsol"]), cgdol=abs(v["cgdol"]), cjd=abs(v["cjd"]), cjs=abs(v["cjs"]))


def deck(title: str, corner: Corner, lines: list[str], lets: list[str], names: list[str]) -> str:
    """An operating-point deck that prints every name, eight to a print line."""
    prints = [f"print {' '.join(names[i:i + 8])}" for i in range(0, len(names), 8)]
    return "\n".join([title, corner.header().rstrip("\n"), *lines, ".control", "set num_threads=1", "op",
                      *lets, *prints, ".endc", ".end", ""])
