# ==============================================================================
# design.py   Sized devices and passives of wlreg
# ==============================================================================

from dataclasses import dataclass, field, replace
from typing import Any

from .tech import DEVICES, Kit
from .units import FieldError, count, length, plain, quantity


@dataclass(frozen=True)
class Sized:
    """One hv device of the block: total width, length, fingers and its four nets."""

    name: str
    model: str
    width: Any
    length: Any
    fingers: int
    drain: str
    gate: str
    source: str
    bulk: str
    role: str
    kit: Kit | None = None

    def __post_init__(self):
        from .tech import kit as default_kit

        owner = f"Sized {self.name}"
        if not plain(self.name):
            raise FieldError(owner, "name", f"{self.name!r} is not a plain instance name")
        if self.model not in DEVICES:
            raise FieldError(owner, "model", f"{self.model!r} is not one of {', '.join(DEVICES)}")
        for net in ("drain", "gate", "source", "bulk"):
            if not plain(getattr(self, net)):
                raise FieldError(owner, net, f"{getattr(self, net)!r} is not a plain net name")
        if self.kit is None:
            object.__setattr__(self, "kit", default_kit())
        count(owner, "fingers", self.fingers)

        # the kit's range holds for one finger; w is the total of all fingers
        grid, span = self.kit.grid_nm, self.kit.device_range(self.model)
        total = quantity(owner, "width", self.width, "[length]")
        finger = length(owner, "width", total / self.fingers, grid, span.min_width, span.max_width)
        object.__setattr__(self, "width", finger * self.fingers)
        object.__setattr__(self, "length", length(owner, "length", self.length, grid, span.min_length,
                                                  span.max_length))

    @property
    def width_um(self) -> float:
        return float(self.width.to("um").magnitude)

    @property
    def length_um(self) -> float:
        return float(self.length.to("um").magnitude)

    @property
    def aspect(self) -> float:
        return self.width_um / self.length_um

    @property
    def channel(self) -> str:
        return "n" if self.model == "sg13_hv_nmos" else "p"

    def spice(self, prefix: str = "X") -> str:
        return (f"{prefix}{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} "
                f"w={self.width_um:g}u l={self.length_um:g}u ng={self.fingers}")


@dataclass(frozen=True)
class Design:
    """Every sized device, resistor string and capacitor of wlreg, with the targets they are sized for.

    cvcn is the least capacitance that the cvcn cell must give at the
    typical corner; the sizing reads the cell's own value.  cff_units is
    the count of ccomp units of Cff from SENSE to NFF, which the diodes MD1
    and MD2 join to FB; 0 leaves Cff out.  feedforward gives a Cff of cmim
    units of the ccomp unit in series with rppd units from SENSE to FB,
    across R1, an earlier start-up study of the sizing; (0, 0) leaves it out.
    """

    devices: tuple[Sized, ...]
    divider_units: tuple[int, int]
    bias_units: int
    replica_units: int
    cvcn: Any
    cff_units: int = 0
    feedforward: tuple[int, int] = (0, 0)
    vref: Any = "1.2 V"
    vout: Any = "2.5 V"
    divider_current: Any = "10 uA"
    loads: tuple[str, ...] = ("0", "1m")
    cloads: tuple[str, ...] = ("20p", "50p", "80p")
    word_line: Any = "2 pF"
    cload: Any = "50 pF"
    names: dict = field(default_factory=dict, compare=False, repr=False)

    def __post_init__(self):
        owner = "Design"
        names = {}
        for device in self.devices:
            if device.name in names:
                raise FieldError(owner, "devices", f"{device.name} is named twice")
            names[device.name] = device
        object.__setattr__(self, "names", names)
        if len(self.divider_units) != 2:
            raise FieldError(owner, "divider_units", f"needs (R1, R2), got {self.divider_units!r}")
        for index, units in enumerate(self.divider_units):
            count(owner, "divider_units", units)
        if len(self.feedforward) != 2 or (0 in self.feedforward and self.feedforward != (0, 0)):
            raise FieldError(owner, "feedforward", f"needs (Cff units, Rff units), both 0 or both counted, "
                                                   f"got {self.feedforward!r}")
        if self.feedforward != (0, 0):
            for units in self.feedforward:
                count(owner, "feedforward", units)
        if self.cff_units:
            count(owner, "cff_units", self.cff_units)
        count(owner, "bias_units", self.bias_units)
        count(owner, "replica_units", self.replica_units)
        for name, dimension in (("cvcn", "[capacitance]"), ("vref", "[electric_potential]"),
                                ("vout", "[electric_potential]"), ("divider_current", "[current]"),
                                ("word_line", "[capacitance]"), ("cload", "[capacitance]")):
            value = quantity(owner, name, getattr(self, name), dimension)
            if not value.magnitude > 0:
                raise FieldError(owner, name, f"{value} is not positive")
            object.__setattr__(self, name, value)
        missing = [name for name in REQUIRED if name not in names]
        if missing:
            raise FieldError(owner, "devices", f"has no {', '.join(missing)}")

    def __getitem__(self, name: str) -> Sized:
        if name not in self.names:
            raise KeyError(f"wlreg has no device {name}")
        return self.names[name]

    def with_device(self, name: str, **changes) -> "Design":
        """The same design with one device changed, such as M13 at a quarter of its width."""
        return replace(self, devices=tuple(replace(d, **changes) if d.name == name else d for d in self.devices))

    @property
    def beta(self) -> float:
        upper, lower = self.divider_units
        return lower / (upper + lower)


# every device that the operating point and the loop read by name
REQUIRED = ("MP", "MPR", "M1", "M2", "M5", "M5D", "M11", "M12", "MBN", "MT", "MFP", "M13", "M14",
            "M9", "M9C", "M10", "M10C", "MC1", "MC1B", "MC2", "MB1", "MB2", "MB3", "MB4", "MFN", "MFC",
            "MS1", "MS2", "MS3")


def wlreg() -> Design:
    """The sized wlreg.

    The core follows the transistor-biased feasibility core of the wlreg
    architecture.  The sink unit of 2.5/10 um is shared by the sinks (five
    units each), the sink reference MBN, the tail feed MT and the Vcp feed
    MFP, so every adaptive current is a whole number of one unit.  Five sink
    units against a tail of two, with M13 at 120 um and the replica limited
    by six resistor units, keep the node A pole clear of the crossover at
    1 mA and 20 pF.  Each finger is drawn as one unit device, and devices
    that share a cell share one unit, so MP takes 32 fingers of MPR's
    2.5 um and MS2 is one unit of MS3's 4/4 um, at the aspect of 1/1 um
    that the start-up needs.  The start-up pull-up MS1 takes its gate from Vcn, which is at VSS until the
    bias runs, so it is off once Vcn has risen and its standing current
    stays under 1 uA at the fast cold corner.

    RB takes 12 units where 10 were first drawn.  Every bias current and
    the divider current rise together at 125 C with the low-resistance
    passives, and with 10 units the quiescent current passed its row at ss,
    3.6 V and 125 C there.  The lower bias current also lowers the main-loop
    zero beta gm1/Cc against P2, so the phase margin gains.  The Vcn diodes
    are 5.5 um long where they were 4 um, and the Vcp diode 2.4 um where it
    was 2 um, so that both cascode gates keep their level at the lower
    current.  At 1 mA the sinks carry the replica's current, not the bias
    current, and with the shorter Vcn diodes M11 left saturation at
    sf_hot_highvin, and with the shorter Vcp diode the top mirror came
    within a few millivolts of it at ss_hot_lowvin.

    Cvcn is 2 pF where 1 pF was first drawn.  The drains of M13 and M14
    follow VIN at 20 MHz and couple it into Vcn through their gate overlap,
    and the current that Vcn's ripple then drives through M13 pulls node B
    away from VIN, which set the rejection of VIN at the cold corners.  The
    Vcn stack carries two units of the feed where it carried one, each
    diode twice as wide, so Vcn keeps its level and charges as fast as
    before at power-up.  With 2 pF on one unit VOUT rose past its start-up
    limit at the hot corners.
    """
    p, n = "sg13_hv_pmos", "sg13_hv_nmos"
    devices = (
        # pass device and load replica
        Sized("MP", p, "80 um", "0.45 um", 32, "VOUT", "B", "VIN", "VIN", "pass device"),
        Sized("MPR", p, "2.5 um", "0.45 um", 1, "RR", "B", "VIN", "VIN", "load replica, 1/32 of MP"),

        # input pair in its own well, tail and tail reference
        Sized("M1", p, "32 um", "5 um", 8, "A", "VREF", "TAIL", "TAIL", "input, gate VREF"),
        Sized("M2", p, "32 um", "5 um", 8, "A2", "FB", "TAIL", "TAIL", "input, gate FB"),
        Sized("M5", p, "8 um", "1 um", 2, "TAIL", "VBP", "VIN", "VIN", "tail source, two units"),
        Sized("M5D", p, "4 um", "1 um", 1, "VBP", "VBP", "VIN", "VIN", "tail reference, one unit"),

        # folding sinks and the devices that share their unit
        Sized("M11", n, "12.5 um", "10 um", 5, "A", "VBN", "VSS", "VSS", "folding sink, five units"),
        Sized("M12", n, "12.5 um", "10 um", 5, "A2", "VBN", "VSS", "VSS", "folding sink, five units"),
        Sized("MBN", n, "2.5 um", "10 um", 1, "VBN", "VBN", "VSS", "VSS", "sink reference, one unit"),
        Sized("MT", n, "2.5 um", "10 um", 1, "VBP", "VBN", "VSS", "VSS", "tail feed, one sink unit"),
        Sized("MFP", n, "2.5 um", "10 um", 1, "VCP", "VBN", "VSS", "VSS", "Vcp feed, one sink unit"),

        # common gate and the cascoded top mirror
        Sized("M13", n, "120 um", "0.5 um", 12, "B", "VCN", "A", "VSS", "common gate, node A to node B"),
        Sized("M14", n, "120 um", "0.5 um", 12, "C", "VCN", "A2", "VSS", "common gate, node A2 to node C"),
        Sized("M9", p, "60 um", "2 um", 6, "D9", "C", "VIN", "VIN", "top mirror output"),
        Sized("M9C", p, "60 um", "1 um", 6, "B", "VCP", "D9", "VIN", "cascode of M9"),
        Sized("M10", p, "60 um", "2 um", 6, "D10", "C", "VIN", "VIN", "top mirror input"),
        Sized("M10C", p, "60 um", "1 um", 6, "C", "VCP", "D10", "VIN", "cascode of M10, diode at node C"),

        # cascode gate biases
        Sized("MC1", n, "2 um", "5.5 um", 2, "VCN", "VCN", "NC1", "VSS", "Vcn stack, upper diode"),
        Sized("MC1B", n, "2 um", "5.5 um", 2, "NC1", "NC1", "VSS", "VSS", "Vcn stack, lower diode"),
        Sized("MC2", p, "3.2 um", "2.4 um", 1, "VCP", "VCP", "VIN", "VIN", "Vcp diode, fed by one sink unit"),

        # beta multiplier, K = 4, and its outputs
        Sized("MB1", n, "2 um", "4 um", 1, "NBN", "NBN", "VSS", "VSS", "beta multiplier, unit"),
        Sized("MB2", n, "8 um", "4 um", 4, "NBP", "NBN", "NRB", "VSS", "beta multiplier, four units over RB"),
        Sized("MB3", p, "2 um", "4 um", 1, "NBP", "NBP", "VIN", "VIN", "beta multiplier, pmos diode"),
        Sized("MB4", p, "2 um", "4 um", 1, "NBN", "NBP", "VIN", "VIN", "beta multiplier, pmos output"),
        Sized("MFN", p, "4 um", "4 um", 2, "VBN", "NBP", "VIN", "VIN", "sink reference feed, two units"),
        Sized("MFC", p, "4 um", "4 um", 2, "VCN", "NBP", "VIN", "VIN", "Vcn stack feed, two units"),

        # start-up
        Sized("MS1", p, "0.3 um", "10 um", 1, "X", "VCN", "VIN", "VIN", "start-up pull-up, off once Vcn rises"),
        Sized("MS2", n, "4 um", "4 um", 1, "NBP", "X", "VSS", "VSS", "start-up injector"),
        Sized("MS3", n, "16 um", "4 um", 4, "X", "NBN", "VSS", "VSS", "pull-down of node X"),

        # start-up windup: floors of nodes A and A2, and the diodes of the feed-forward node
        Sized("MA1", n, "1 um", "1 um", 1, "VIN", "VCN", "A", "VSS", "floor of node A, off in regulation"),
        Sized("MA2", n, "1 um", "1 um", 1, "VIN", "VCN", "A2", "VSS", "floor of node A2, off in regulation"),
        Sized("MD1", n, "1 um", "1 um", 1, "NFF", "NFF", "FB", "VSS", "feed-forward diode, NFF to FB"),
        Sized("MD2", n, "1 um", "1 um", 1, "FB", "FB", "NFF", "VSS", "feed-forward diode, FB to NFF"),
    )
    return Design(devices=devices, divider_units=(13, 12), bias_units=12, replica_units=6, cvcn="2 pF",
                  cff_units=4)


# the start-up windup change: floors of nodes A and A2, and the diodes of NFF
WINDUP = ("MA1", "MA2", "MD1", "MD2")


def without_windup(design: Design) -> Design:
    """The design without the floors, the diodes and Cff, as it was before the start-up windup was removed."""
    return replace(design, devices=tuple(d for d in design.devices if d.name not in WINDUP), cff_units=0)


def quarter_m13(design: Design) -> Design:
    """M13 at a quarter of its width, the m13_quarter fault."""
    m13 = design["M13"]
    return design.with_device("M13", width=m13.width / 4, fingers=max(1, m13.fingers // 4))
