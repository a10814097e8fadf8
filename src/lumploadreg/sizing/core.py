# ==============================================================================
# core.py   Sized wlreg core as an ngspice netlist, and its runs
# ==============================================================================

"""The ideal bias currents, the ideal CL, Cvcn and the word-line driver are bench
stand-ins, so this core is a check of the sizing and never a signed-off cell."""

import cmath
import math
import shutil
import tempfile
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..cells import cbyp, ccomp, cff, rdiv
from ..design import REQUIRED, Design, Sized
from ..units import finite
from .loop import Margin
from .operating import Passives, _resistor, branch_currents
from .recovery import BAND, WINDOW
from .recovery import settle as settled_after
from .spice import ROOT, Corner, SpiceError, limit, run, run_all
from .supply import PSRR_HZ

# devices that the ideal bias currents stand in for
BIAS = ("MB1", "MB2", "MB3", "MB4", "MS1", "MS2", "MS3", "MFN", "MFC")

# nodes that the ramp reads at its end
NODES = ("B", "A", "A2", "C", "TAIL", "VBN", "VBP", "VCN", "VCP", "D9", "D10")

# a state within this of VIN is the latched one
LATCH_VOLTS = 0.2

# VIN ramp, load ramp and the end of the ramp deck, in seconds
RAMP_RISE = 10e-6
LOAD_START, LOAD_END = 12e-6, 13e-6
RAMP_END = 20e-6
RAMP_STEP = 10e-9
QUIET = 2e-6

# word-line step: select edge, its rise, hold and time step, in seconds
EDGE = 3e-6
EDGE_RISE = 1e-9
HOLD = 0.5e-6
STEP_MAX = 0.2e-9
STEADY_VOLTS = 1e-3

# word-line driver, an inverter from VOUT selecting the line at its input's fall
DRIVER = ("MWP", "sg13_hv_pmos", "10 um", "0.45 um", 2, "WL", "SEL", "VOUT", "VOUT", "word-line pull-up")
DRIVER_N = ("MWN", "sg13_hv_nmos", "2 um", "0.45 um", 1, "WL", "SEL", "VSS", "VSS", "word-line pull-down")

# loop-gain sweep
LOWEST_HZ, HIGHEST_HZ, PER_DECADE = 1.0, 1e9, 100
SWEEP = f"dec {PER_DECADE} {LOWEST_HZ:g} {HIGHEST_HZ:g}"

# start-up: VREF follows VIN up to this VIN, then holds
VREF_KNEE = 1.5

# own rows of the block, beside the locked ones
OWN = ROOT / "signoff" / "wlreg.toml"

# line step: VIN levels, first hold, edges, later holds and time step, in volt and seconds
LINE_LOW, LINE_HIGH = 2.9, 3.6
LINE_FIRST          = 2e-6
LINE_EDGE           = 1e-6
LINE_HOLD           = 4e-6
LINE_STEP_MAX       = 5e-9


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def _finite(owner: str, values: dict[str, float]) -> None:
    for name, value in values.items():
        if not finite(value):
            raise SpiceError(f"{owner}: {name} = {value!r} is not a number")


@dataclass(frozen=True)
class Ramp:
    """The core at the end of a VIN ramp: state, VOUT, nodes, VIN current and branch currents."""

    corner: str
    load: float
    state: str
    vout: float
    vin: float
    nodes: dict[str, float]
    iq: float
    vout_pp: float
    vout_peak: float
    currents: dict[str, float]

    def __post_init__(self):
        owner = f"ramp {self.corner}"
        _finite(owner, {"load": self.load, "vout": self.vout, "vin": self.vin, "iq": self.iq,
                        "vout_pp": self.vout_pp, "vout_peak": self.vout_peak})
        _finite(owner, self.nodes)
        _finite(owner, self.currents)
        if self.state not in ("regulating", "latched", "other"):
            raise SpiceError(f"{owner}: state {self.state!r} is unknown")


@dataclass(frozen=True)
class Probe:
    """Loop gain at SENSE: VOUT at the operating point and every unity crossing of |T|."""

    vout: float
    crossings: tuple[tuple[float, float], ...]

    def __post_init__(self):
        _finite("probe", {"vout": self.vout})
        if not self.crossings:
            raise SpiceError("probe: |T| has no unity crossing")
        for hertz, degrees in self.crossings:
            _finite("probe", {"crossing": hertz, "phase margin": degrees})

    @property
    def phase_margin(self) -> float:
        return Margin(self.crossings).phase_margin

    @property
    def crossover(self) -> float:
        return Margin(self.crossings).crossover


@dataclass(frozen=True)
class Step:
    """Word-line step: recovery, drop, overshoot, node B minimum and VOUT before the edge."""

    t_recover_ns: float
    drop_mv: float
    overshoot_mv: float
    b_min: float
    vout_before: float
    drift_mv: float
    steady: bool

    def __post_init__(self):
        _finite("step", {name: getattr(self, name) for name in
                         ("t_recover_ns", "drop_mv", "overshoot_mv", "b_min", "vout_before", "drift_mv")})


@dataclass(frozen=True)
class Startup:
    """VIN ramped from 0 V with VREF following it: VOUT peak, VIN there, VOUT at the end, settling, state."""

    corner: str
    load_ohms: float | None
    vout_peak: float
    vin_peak: float
    vout_end: float
    vin_end: float
    t_settle_us: float
    state: str

    def __post_init__(self):
        owner = f"startup {self.corner}"
        _finite(owner, {"vout_peak": self.vout_peak, "vin_peak": self.vin_peak, "vout_end": self.vout_end,
                        "vin_end": self.vin_end, "t_settle_us": self.t_settle_us})
        if self.load_ohms is not None:
            _finite(owner, {"load_ohms": self.load_ohms})
        if self.state not in ("regulating", "latched", "other"):
            raise SpiceError(f"{owner}: state {self.state!r} is unknown")


@dataclass(frozen=True)
class LineStep:
    """VIN stepped 2.9 to 3.6 V and back: largest excursion, peaks up and down, VOUT at each hold's end."""

    corner: str
    load: float
    vout_start: float
    dev_mv: float
    up_mv: float
    down_mv: float
    holds: tuple[float, float, float]

    def __post_init__(self):
        owner = f"linestep {self.corner}"
        _finite(owner, {"load": self.load, "vout_start": self.vout_start, "dev_mv": self.dev_mv,
                        "up_mv": self.up_mv, "down_mv": self.down_mv})
        if len(self.holds) != 3:
            raise SpiceError(f"{owner}: {len(self.holds)} hold values, expected three")
        _finite(owner, {f"hold {k + 1}": value for k, value in enumerate(self.holds)})


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@lru_cache(maxsize=None)
def vout_row() -> tuple[float, float]:
    """The vout row's bounds in volt."""
    return limit("vout", "min"), limit("vout", "max")


def state(vout: float, vin: float) -> str:
    """regulating inside the vout row, latched within LATCH_VOLTS of VIN, otherwise other."""
    if not (finite(vout) and finite(vin)):
        raise SpiceError(f"state of VOUT {vout!r} at VIN {vin!r} cannot be told")
    low, high = vout_row()
    if low <= vout <= high:
        return "regulating"
    if vin - vout <= LATCH_VOLTS:
        return "latched"
    return "other"


def header(corner: Corner, mismatch: bool = False) -> str:
    """Model sections and temperature, with the kit's mos and res mismatch sections if asked."""
    if not mismatch:
        return corner.header()
    return (f".lib cornerMOShv.lib mos_{corner.process}_mismatch\n"
            f".lib cornerRES.lib res_{corner.res}_mismatch\n"
            f".lib cornerCAP.lib cap_{corner.cap}\n"
            f".temp {corner.temp:g}\n")


def core_devices(design: Design) -> list[Sized]:
    """Every device of the design written into the core, in the design's order."""
    names = [device.name for device in design.devices]
    missing = [name for name in REQUIRED if name not in names]
    if missing or len(set(names)) != len(names):
        raise SpiceError(f"the design lacks {', '.join(missing)}" if missing else "the design names a device twice")
    return [device for device in design.devices if device.name not in BIAS]


def _instance(name: str, ports: list[str], cell: str, nets: dict[str, str] | None = None) -> str:
    nets = nets or {}
    return f"X{name} {' '.join(nets.get(port, port) for port in ports)} {cell}"


def netlist(design: Design, corner: Corner, passives: Passives, *, cb: float | None = None,
            mismatch: bool = False, sense: bool = True) -> str:
    """The core as SPICE lines: devices, ideal bias currents, divider, replica limit and capacitors.

    VSS is tied to node 0 by the 0 V source VVSS, so every device keeps its
    design nets.  With sense False the 0 V source VSENSE from SENSE to VOUT
    is left out for a probe to take its place.
    """
    devices = core_devices(design)
    currents = branch_currents(design, passives.bias_current, 0.0, 0.0, passives.return_current)
    divider, compensation, bypass = rdiv(), ccomp(), cbyp()
    units = tuple(resistor.units for resistor in divider.resistors)
    if units != tuple(design.divider_units):
        raise SpiceError(f"the rdiv cell holds {units} units, the design {design.divider_units}")
    if cb is not None and not (finite(cb) and cb > 0):
        raise SpiceError(f"Cb {cb!r} F is not a positive capacitance")
    sections = "mismatch sections" if mismatch else "corner sections"
    lines = [f"* wlreg core at {corner.name}, {sections}", "VVSS VSS 0 0"]

    # devices
    lines += [device.spice() for device in devices]

    # ideal bias currents
    lines += [f"IFN VIN VBN DC {currents['MFN']:.9g}", f"IFC VIN VCN DC {currents['MFC']:.9g}"]

    # divider and replica limit
    lines += divider.spice().rstrip("\n").splitlines()
    lines.append(_instance("DIV", divider.ports, divider.name, {"VOUT": "SENSE"}))
    lines += _resistor("RL", "RR", "VBN", design.replica_units)

    # capacitors
    lines += compensation.spice().rstrip("\n").splitlines()
    lines.append(_instance("CC", compensation.ports, compensation.name))
    if cb is None:
        lines += bypass.spice().rstrip("\n").splitlines()
        lines.append(_instance("CB", bypass.ports, bypass.name))
    else:
        lines.append(f"CB B VIN {cb:.9g}")
    lines.append(f"CVCN VCN VSS {passives.cvcn:.9g}")

    # Cff to NFF, which the diodes MD1 and MD2 join to FB
    if design.cff_units:
        feed = cff(design)
        lines += feed.spice().rstrip("\n").splitlines()
        lines.append(_instance("CFF", feed.ports, feed.name))

    # feed-forward across R1
    capacitors, resistors = design.feedforward
    if capacitors:
        side = compensation.unit_width.to("um").magnitude, compensation.unit_length.to("um").magnitude
        lines += _resistor("RFF", "FB", "NFF", resistors)
        lines += [f"XCFF{k} SENSE NFF cap_cmim w={side[0]:g}u l={side[1]:g}u" for k in range(1, capacitors + 1)]

    if sense:
        lines.append("VSENSE SENSE VOUT 0")
    return "\n".join(lines) + "\n"


def nodesets(design: Design, nodes: dict[str, float]) -> list[str]:
    """.nodeset lines of the regulating state on every inner net of the core, SENSE at VOUT."""
    inner = sorted({net for device in core_devices(design)
                    for net in (device.drain, device.gate, device.source, device.bulk)} - {"VIN", "VSS", "VREF"})
    missing = [net for net in inner if net not in nodes]
    if missing:
        raise SpiceError(f"the operating point lacks {', '.join(missing)}")
    values = {net: nodes[net] for net in inner}
    values["SENSE"] = nodes["VOUT"]
    _finite("nodeset", values)
    return [f".nodeset v({net})={value:.6g}" for net, value in values.items()]


def deck(title: str, corner: Corner, body: list[str], control: list[str], *, mismatch: bool = False,
         seed: int | None = None, gear: bool = False) -> str:
    """A complete deck: title, models, options, body and a one-thread control block."""
    lines = [title, header(corner, mismatch).rstrip("\n")]

    # The seed is read while the circuit is parsed, so it goes ahead of the devices.
    if seed is not None:
        if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
            raise SpiceError(f"seed {seed!r} is not a positive whole number")
        lines.append(f".option seed={seed}")
    if gear:
        lines.append(".option method=gear")
    return "\n".join(lines + body + [".control", "set num_threads=1", *control, ".endc", ".end", ""])


# ------------------------------------------------------------------------------
# Tables written by wrdata
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    """Columns of one wrdata file, the scale first, keyed by the file's own names."""

    columns: dict[str, list[float]]

    def __getitem__(self, name: str) -> list[float]:
        if name not in self.columns:
            raise SpiceError(f"the table has no column {name}")
        return self.columns[name]

    @property
    def scale(self) -> list[float]:
        return next(iter(self.columns.values()))


def table(path: Path) -> Table:
    """A wrdata file written with wr_singlescale and wr_vecnames: a name line, then rows of numbers."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpiceError(f"{path}: the table cannot be read ({error})") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise SpiceError(f"{path}: a name line and at least two rows are needed")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise SpiceError(f"{path}: a column name is given twice")
    columns: dict[str, list[float]] = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise SpiceError(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise SpiceError(f"{path}:{number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise SpiceError(f"{path}:{number}: {field} is not finite")
            columns[name].append(value)
    scale = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise SpiceError(f"{path}: the {names[0]} column does not rise from row to row")
    return Table(columns)


def _at(times: list[float], values: list[float], moment: float) -> float:
    """The value at one moment, linear between samples."""
    if not times[0] <= moment <= times[-1]:
        raise SpiceError(f"{moment:g} s lies outside the table's {times[0]:g} to {times[-1]:g} s")
    for k in range(1, len(times)):
        if times[k] >= moment:
            share = (moment - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------

def _ids(device: Sized) -> str:
    return f"@n.x{device.name.lower()}.n{device.model}[ids]"


def _ramp_deck(design: Design, corner: Corner, load: float, passives: Passives, *, mismatch: bool = False,
               seed: int | None = None, data: bool = True) -> str:
    if not (finite(load) and load >= 0):
        raise SpiceError(f"load {load!r} A is not a current of zero or more")
    devices = core_devices(design)
    vref = design.vref.to("V").magnitude
    body = [netlist(design, corner, passives, mismatch=mismatch).rstrip("\n"),
            f"VVIN VIN 0 PWL(0 0 {RAMP_RISE:g} {corner.vdd:g})",
            f"VVREF VREF 0 DC {vref:g}",
            f"CL VOUT 0 {design.cload.to('F').magnitude:g}",
            f"ILOAD VOUT 0 PWL(0 0 {LOAD_START:g} 0 {LOAD_END:g} {load:.9g})"]
    control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=10"]
    if data:
        control.append("save all " + " ".join(_ids(device) for device in devices))
    control += [f"tran {RAMP_STEP / 10:g} {RAMP_END:g} 0 {RAMP_STEP:g}",
                f"meas tran vout_at_end find v(vout) at={RAMP_END:g}",
                "let vout_end = vout_at_end", "print vout_end"]
    if data:
        control += [f"let i_{device.name.lower()} = {_ids(device)}" for device in devices]
        columns = (["v(vout)", "v(vin)"] + [f"v({node.lower()})" for node in NODES] + ["i(vvin)"]
                   + [f"i_{device.name.lower()}" for device in devices])
        control.append(f"wrdata ramp.txt {' '.join(columns)}")
    return deck(f"wlreg core ramp {corner.name} {load * 1e3:g} mA", corner, body, control, mismatch=mismatch,
                seed=seed, gear=True)


def ramp_result(design: Design, corner: Corner, load: float, data: Table, vout_end: float) -> Ramp:
    """The ramp's figures from its table, checked against the VOUT the deck printed."""
    times = data.scale
    if times[-1] < RAMP_END * (1 - 1e-9):
        raise SpiceError(f"ramp {corner.name}: the run stopped at {times[-1]:g} s")
    vout, vin = data["v(vout)"][-1], data["v(vin)"][-1]
    if abs(vout - vout_end) > 1e-6:
        raise SpiceError(f"ramp {corner.name}: VOUT {vout} V in the table against {vout_end} V printed")
    quiet = [v for t, v in zip(times, data["v(vout)"]) if t >= RAMP_END - QUIET]
    nodes = {node: data[f"v({node.lower()})"][-1] for node in NODES}
    currents = {device.name: abs(data[f"i_{device.name.lower()}"][-1]) for device in core_devices(design)}
    iq = -data["i(vvin)"][-1] - load
    return Ramp(corner.name, load, state(vout, vin), vout, vin, nodes, iq, max(quiet) - min(quiet),
                max(data["v(vout)"]), currents)


def ramp(design: Design, corner: Corner, load: float, passives: Passives) -> Ramp:
    """VIN ramped from 0 V to the corner's supply in 10 us, the load applied once VIN has settled."""
    folder = Path(tempfile.mkdtemp(prefix="lumploadreg-core-"))
    try:
        values = run(_ramp_deck(design, corner, load, passives), ["vout_end"], folder)
        return ramp_result(design, corner, load, table(folder / "ramp.txt"), values["vout_end"])
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def mismatch(design: Design, corner: Corner, load: float, passives: Passives, seeds: list[int],
             workers: int | None = None) -> list[float]:
    """VOUT at the end of the ramp with the kit's mismatch sections, one run per seed."""
    if not seeds or len(set(seeds)) != len(seeds):
        raise SpiceError(f"seeds {seeds!r} are empty or repeat")
    jobs = [(_ramp_deck(design, corner, load, passives, mismatch=True, seed=seed, data=False), ["vout_end"])
            for seed in seeds]
    return [values["vout_end"] for values in run_all(jobs, workers)]


# ------------------------------------------------------------------------------
# Start-up ramp
# ------------------------------------------------------------------------------

def _pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.12g} {v:.12g}" for t, v in points) + ")"


@lru_cache(maxsize=None)
def settle_band() -> tuple[float, float]:
    """The startup_settled row's bounds in volt."""
    return limit("startup_settled", "min", OWN), limit("startup_settled", "max", OWN)


@dataclass(frozen=True)
class Profile:
    """A VIN waveform of the start-up deck.

    VIN ramps from 0 V to the corner's supply in rise seconds and then
    follows later, a tuple of (time, volts) in which None stands for the
    corner's supply.  The run ends at end, and the peak is read from after
    on, so that a dip's peak is not the power-up's.
    """

    name: str
    rise: float
    end: float
    later: tuple[tuple[float, float | None], ...] = ()
    after: float = 0.0

    def __post_init__(self):
        times = [0.0, self.rise] + [point[0] for point in self.later]
        if not (all(finite(value) for value in times + [self.end, self.after]) and self.rise > 0
                and all(b > a for a, b in zip(times, times[1:])) and times[-1] < self.end
                and 0 <= self.after < self.end):
            raise SpiceError(f"profile {self.name}: times {times}, end {self.end!r} and after {self.after!r} "
                             "do not rise from 0 to the end")

    def points(self, vdd: float) -> list[tuple[float, float]]:
        return [(0.0, 0.0), (self.rise, vdd)] + [(t, vdd if v is None else v) for t, v in self.later]

    @property
    def largest_step(self) -> float:
        """The power-up's 10 ns, or a 4000th of a slower ramp, as the vinramp bench takes it."""
        return max(RAMP_STEP, self.rise / 4000)


# the power-up of the startup row, and the slower ramps and the VIN dip of
# the vinramp and vindip benches
POWER_UP = Profile("ramp 10 us", RAMP_RISE, RAMP_END)
PROFILES = (Profile("ramp 40 us", 40e-6, 60e-6), Profile("ramp 400 us", 400e-6, 420e-6),
            Profile("dip to 2.6 V", RAMP_RISE, 62e-6, ((30e-6, None), (31e-6, 2.6), (41e-6, 2.6), (42e-6, None)),
                    after=30e-6))


def startup_sources(design: Design, corner: Corner, profile: Profile = POWER_UP) -> list[str]:
    """VIN after the profile, VREF at vref x VIN / 1.5 V while VIN ramps, until it reaches vref."""
    vref = design.vref.to("V").magnitude
    if not corner.vdd > VREF_KNEE:
        raise SpiceError(f"startup {corner.name}: VIN {corner.vdd:g} V never reaches the {VREF_KNEE:g} V knee")
    knee = profile.rise * VREF_KNEE / corner.vdd
    return [f"VVIN VIN 0 {_pwl(profile.points(corner.vdd))}",
            f"VVREF VREF 0 {_pwl([(0.0, 0.0), (knee, vref)])}"]


def _startup_deck(design: Design, corner: Corner, load_ohms: float | None, passives: Passives,
                  profile: Profile = POWER_UP) -> str:
    if load_ohms is not None and not (finite(load_ohms) and load_ohms > 0):
        raise SpiceError(f"load {load_ohms!r} ohm is not a positive resistance")
    body = [netlist(design, corner, passives).rstrip("\n"),
            *startup_sources(design, corner, profile),
            f"CL VOUT 0 {design.cload.to('F').magnitude:g}"]
    if load_ohms is not None:
        body.append(f"RLOAD VOUT 0 {load_ohms:.9g}")
    columns = ["v(vout)", "v(vin)", "v(vref)"] + [f"v({node.lower()})" for node in NODES]
    control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=10",
               f"tran {RAMP_STEP / 10:g} {profile.end:g} 0 {profile.largest_step:g}",
               f"meas tran vout_top max v(vout) from={profile.after:g} to={profile.end:g}",
               f"meas tran vout_at_end find v(vout) at={profile.end:g}",
               "let vout_peak = vout_top", "print vout_peak",
               "let vout_end = vout_at_end", "print vout_end",
               f"wrdata startup.txt {' '.join(columns)}"]
    load = "no load" if load_ohms is None else f"{load_ohms:g} ohm"
    return deck(f"wlreg core startup {corner.name} {load} {profile.name}", corner, body, control, gear=True)


def settle(times: list[float], values: list[float], low: float, high: float) -> float:
    """Time from the first sample until the values stay within low to high, linear between samples.

    A last sample outside the band gives the whole span of the table.
    """
    outside = [k for k, value in enumerate(values) if not low <= value <= high]
    if not outside:
        return 0.0
    k = outside[-1]
    if k == len(values) - 1:
        return times[-1] - times[0]
    before, after = values[k], values[k + 1]
    bound = high if before > high else low
    share = (before - bound) / (before - after)
    return times[k] + share * (times[k + 1] - times[k]) - times[0]


def startup_result(corner: str, load_ohms: float | None, data: Table, vout_peak: float,
                   vout_end: float, profile: Profile = POWER_UP) -> Startup:
    """The start-up figures from its table, checked against the peak and end the deck printed.

    The peak is the highest sample from the profile's after on.
    """
    times, vout, vin = data.scale, data["v(vout)"], data["v(vin)"]
    if times[0] != 0 or times[-1] < profile.end * (1 - 1e-9):
        raise SpiceError(f"startup {corner}: the table spans {times[0]:g} to {times[-1]:g} s, "
                         f"not 0 to {profile.end:g} s")
    top = max((k for k, t in enumerate(times) if t >= profile.after), key=vout.__getitem__)
    for name, found, printed in (("peak", vout[top], vout_peak), ("end", vout[-1], vout_end)):
        if abs(found - printed) > 1e-6:
            raise SpiceError(f"startup {corner}: VOUT {name} {found} V in the table against {printed} V printed")
    low, high = settle_band()
    return Startup(corner, load_ohms, vout[top], vin[top], vout[-1], vin[-1],
                   settle(times, vout, low, high) * 1e6, state(vout[-1], vin[-1]))


def startup(design: Design, corner: Corner, load_ohms: float | None, passives: Passives, *,
            trace: Path | None = None, profile: Profile = POWER_UP) -> Startup:
    """VIN ramped from 0 V to the corner's supply in 10 us with VREF following it, the load resistor throughout.

    The ideal bias currents give this core no zero-current state, so the
    figure leaves out the beta multiplier and its start-up branch.  Those
    ideal feeds also drive VCN and VBN above VIN early in the ramp, which a
    pmos feed cannot.
    """
    folder = Path(tempfile.mkdtemp(prefix="lumploadreg-core-"))
    try:
        values = run(_startup_deck(design, corner, load_ohms, passives, profile), ["vout_peak", "vout_end"],
                     folder)
        written = folder / "startup.txt"
        if trace is not None and written.is_file():
            shutil.copy(written, trace)
        return startup_result(corner.name, load_ohms, table(written), values["vout_peak"], values["vout_end"],
                              profile)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


# ------------------------------------------------------------------------------
# Operating-point decks
# ------------------------------------------------------------------------------

def _held(design: Design, corner: Corner, load: float, cload: float, passives: Passives, nodes: dict[str, float],
          *, cb: float | None = None, sense: bool = True, ac: bool = False, supply: str | None = None) -> list[str]:
    """The core at the corner's supply with its load and CL, started from the regulating state.

    A supply line given in place of the DC source sets VIN instead.
    """
    if not (finite(load) and load >= 0):
        raise SpiceError(f"load {load!r} A is not a current of zero or more")
    if not (finite(cload) and cload > 0):
        raise SpiceError(f"CL {cload!r} F is not a positive capacitance")
    vref = design.vref.to("V").magnitude
    return [netlist(design, corner, passives, cb=cb, sense=sense).rstrip("\n"),
            supply or f"VVIN VIN 0 DC {corner.vdd:g}" + (" AC 1" if ac else ""),
            f"VVREF VREF 0 DC {vref:g}",
            f"CL VOUT 0 {cload:.9g}",
            f"ILOAD VOUT 0 DC {load:.9g}",
            *nodesets(design, nodes)]


def _regulating(owner: str, vout: float) -> None:
    low, high = vout_row()
    if not low <= vout <= high:
        raise SpiceError(f"{owner}: VOUT {vout:.4f} V at the operating point lies outside {low} to {high} V")


# Tian's double injection at the break between VOUT and SENSE: run 1 a 1 V
# source from VOUT to SENSE, run 2 a 1 A source into SENSE.
TIAN = ["VI SENSE VOUT DC 0 AC {ev}", "II 0 SENSE DC 0 AC {ej}", ".param ev=1 ej=0"]


def tian_control(sweep: str) -> list[str]:
    """Both injections, each after its own operating point, and T written to loop.txt."""
    return ["set wr_singlescale", "set wr_vecnames", "set numdgt=10",
            "op", "let vout_op = v(vout)", "print vout_op",
            f"ac {sweep}", "let vb1 = v(sense)", "let is1 = -i(vi)",
            "alterparam ev=0", "alterparam ej=1", "reset",
            "op", "let vout_again = v(vout)", "print vout_again",
            f"ac {sweep}", "let vb2 = v(sense)",
            "let zo = vb2/ac1.vb1", "let zi = ac1.vb1/ac1.is1", "let aa = 1/ac1.vb1 - 1 - zo/zi",
            "let tt = aa*zi/(zi+zo)", "let t_re = real(tt)", "let t_im = imag(tt)",
            "wrdata loop.txt t_re t_im"]


def crossings(frequencies: list[float], values: list[complex]) -> Margin:
    """Every unity crossing of |T| with its phase margin, the phase followed from the first point.

    Between two points the crossing is placed by log |T| over log f, and the
    phase there by the same share of the step.
    """
    if len(frequencies) != len(values) or len(values) < 2:
        raise SpiceError("the loop gain needs two or more points, one value for each frequency")
    if any(value == 0 or not (finite(value.real) and finite(value.imag)) for value in values):
        raise SpiceError("the loop gain holds a zero or a value that is not a number")
    if abs(values[0]) <= 1:
        raise SpiceError(f"|T| = {abs(values[0]):.3g} at {frequencies[0]:g} Hz, the loop has no gain to cross over")
    if abs(values[-1]) >= 1:
        raise SpiceError(f"|T| = {abs(values[-1]):.3g} at {frequencies[-1]:g} Hz, the crossover lies above the sweep")

    phase = cmath.phase(values[0])
    found = []
    for k in range(1, len(values)):
        step = cmath.phase(values[k] / values[k - 1])
        before, after = math.log(abs(values[k - 1])), math.log(abs(values[k]))
        if (before > 0) != (after > 0):
            share = before / (before - after)
            at = math.exp(math.log(frequencies[k - 1]) + share * math.log(frequencies[k] / frequencies[k - 1]))
            found.append((at, 180 + math.degrees(phase + share * step)))
        phase += step
    return Margin(tuple(found))


def loop_gain(data: Table) -> Margin:
    """The crossings of T from a loop.txt table."""
    return crossings(data.scale, [complex(re, im) for re, im in zip(data["t_re"], data["t_im"])])


def tian(design: Design, corner: Corner, load: float, cload: float, passives: Passives,
         nodes: dict[str, float]) -> Probe:
    """The loop gain at SENSE by Tian's double injection, from the regulating state."""
    body = _held(design, corner, load, cload, passives, nodes, sense=False) + TIAN
    text = deck(f"wlreg core loop {corner.name} {load * 1e3:g} mA {cload * 1e12:g} pF", corner, body,
                tian_control(SWEEP))
    folder = Path(tempfile.mkdtemp(prefix="lumploadreg-core-"))
    try:
        values = run(text, ["vout_op", "vout_again"], folder)
        _regulating(f"loop {corner.name}", values["vout_op"])
        if abs(values["vout_again"] - values["vout_op"]) > 1e-3:
            raise SpiceError(f"loop {corner.name}: the two operating points differ "
                             f"({values['vout_op']:.4f} and {values['vout_again']:.4f} V)")
        margin = loop_gain(table(folder / "loop.txt"))
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    return Probe(values["vout_op"], margin.crossings)


def psrr(design: Design, corner: Corner, load: float, passives: Passives, nodes: dict[str, float]) -> float:
    """VOUT over VIN at 20 MHz in dB, 1 V AC on VIN, CL 50 pF, from the regulating state."""
    body = _held(design, corner, load, design.cload.to("F").magnitude, passives, nodes, ac=True)
    control = ["op", "let vout_op = v(vout)", "print vout_op", f"ac lin 1 {PSRR_HZ:g} {PSRR_HZ:g}",
               "let psrr_db = db(v(vout))", "print psrr_db"]
    values = run(deck(f"wlreg core psrr {corner.name} {load * 1e3:g} mA", corner, body, control),
                 ["vout_op", "psrr_db"])
    _regulating(f"psrr {corner.name}", values["vout_op"])
    return values["psrr_db"]


# ------------------------------------------------------------------------------
# Word-line step
# ------------------------------------------------------------------------------

def recovery(data: Table, edge: float = EDGE, rise: float = EDGE_RISE, window: float = WINDOW) -> Step:
    """Recovery, drop, overshoot and node B minimum of one step table.

    VOUT before the edge is its value where the edge begins.  It must lie in
    the vout row and move by no more than STEADY_VOLTS over the HOLD before
    the edge, and VOUT must end the window inside BAND of it, or t_recover is
    the window length.
    """
    times, vout, node_b = data.scale, data["v(vout)"], data["v(b)"]
    if times[0] > edge - HOLD or times[-1] < (edge + window) * (1 - 1e-9):
        raise SpiceError(f"the step table spans {times[0]:g} to {times[-1]:g} s, "
                         f"not {edge - HOLD:g} to {edge + window:g} s")
    before = _at(times, vout, edge)
    held = [v for t, v in zip(times, vout) if edge - HOLD <= t <= edge] + [before]
    drift = max(held) - min(held)
    low, high = vout_row()
    steady = drift <= STEADY_VOLTS and low <= before <= high

    inside = [(t, v, b) for t, v, b in zip(times, vout, node_b) if edge <= t <= edge + window]
    if len(inside) < 2:
        raise SpiceError(f"the step table holds {len(inside)} samples inside the window")
    lowest = min(range(len(inside)), key=lambda k: inside[k][1])
    drop = before - inside[lowest][1]
    overshoot = max(0.0, max(v for _, v, _ in inside[lowest:]) - before)

    # the last moment VOUT is outside the band, from the input's 50 % point
    middle = edge + rise / 2
    if not steady or abs(inside[-1][1] - before) >= BAND:
        recover = window
    else:
        leave = settled_after([t for t, _, _ in inside], [v for _, v, _ in inside], before, BAND, edge + window)
        recover = min(window, max(0.0, leave - middle))
    return Step(recover * 1e9, drop * 1e3, overshoot * 1e3, min(b for _, _, b in inside), before, drift * 1e3,
                steady)


def driver() -> tuple[Sized, Sized]:
    """The word-line driver: PMOS 10/0.45 um in two fingers from VOUT, NMOS 2/0.45 um to VSS."""
    return Sized(*DRIVER), Sized(*DRIVER_N)


def step(design: Design, corner: Corner, load: float, passives: Passives, nodes: dict[str, float], *,
         cload: float = 50e-12, cb: float | None = None, trace: Path | None = None) -> Step:
    """A discharged 2 pF word line selected from VOUT after a 3 us hold, seen over 500 ns."""
    high = design.vout.to("V").magnitude
    pull_up, pull_down = driver()
    body = _held(design, corner, load, cload, passives, nodes, cb=cb) + [
        pull_up.spice(), pull_down.spice(),
        f"CWL WL VSS {design.word_line.to('F').magnitude:g}",
        f"VSEL SEL VSS PWL(0 {high:g} {EDGE:g} {high:g} {EDGE + EDGE_RISE:g} 0)"]
    control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=10",
               f"tran {STEP_MAX / 2:g} {EDGE + WINDOW:g} {EDGE - HOLD - 0.1e-6:g} {STEP_MAX:g}",
               "wrdata step.txt v(vout) v(b) v(a) v(vcn) v(sel)"]
    text = deck(f"wlreg core wlstep {corner.name} {load * 1e3:g} mA {cload * 1e12:g} pF", corner, body, control)
    folder = Path(tempfile.mkdtemp(prefix="lumploadreg-core-"))
    try:
        run(text, [], folder)
        written = folder / "step.txt"
        if trace is not None and written.is_file():
            shutil.copy(written, trace)
        return recovery(table(written))
    finally:
        shutil.rmtree(folder, ignore_errors=True)


# ------------------------------------------------------------------------------
# Line step
# ------------------------------------------------------------------------------

def line_points() -> list[tuple[float, float]]:
    """VIN corners of the line step: a hold at 2.9 V, a rise to 3.6 V, a hold, a fall and a last hold."""
    points, moment = [(0.0, LINE_LOW), (LINE_FIRST, LINE_LOW)], LINE_FIRST
    for level in (LINE_HIGH, LINE_LOW):
        points += [(moment + LINE_EDGE, level), (moment + LINE_EDGE + LINE_HOLD, level)]
        moment += LINE_EDGE + LINE_HOLD
    return points


def line_source() -> str:
    """The VIN source of the line step."""
    return f"VVIN VIN 0 {_pwl(line_points())}"


def line_holds() -> tuple[float, float, float]:
    """The moment each hold of the line step ends."""
    points = line_points()
    return points[1][0], points[3][0], points[5][0]


def linestep_result(corner: str, load: float, data: Table) -> LineStep:
    """The line-step figures from its table, VOUT at its first row taken as the start."""
    times, vout = data.scale, data["v(vout)"]
    end = line_holds()[-1]
    if times[0] != 0 or times[-1] < end * (1 - 1e-9):
        raise SpiceError(f"linestep {corner}: the table spans {times[0]:g} to {times[-1]:g} s, not 0 to {end:g} s")
    start = vout[0]
    _regulating(f"linestep {corner}", start)
    up, down = max(vout) - start, start - min(vout)
    holds = tuple(_at(times, vout, moment) for moment in line_holds())
    return LineStep(corner, load, start, max(up, down) * 1e3, up * 1e3, down * 1e3, holds)


def linestep(design: Design, corner: Corner, load: float, passives: Passives, nodes: dict[str, float], *,
             trace: Path | None = None) -> LineStep:
    """VIN stepped 2.9 to 3.6 V and back with 1 us edges, CL 50 pF, from the regulating state.

    The corner gives process, temperature and passives.  The nodeset taken
    at the corner's supply still leads the operating point at 2.9 V into
    the regulating state, which the first row is checked for.
    """
    body = _held(design, corner, load, design.cload.to("F").magnitude, passives, nodes, supply=line_source())
    control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=10",
               f"tran {LINE_STEP_MAX / 10:g} {line_holds()[-1]:g} 0 {LINE_STEP_MAX:g}",
               "let vout_start = v(vout)[0]", "print vout_start",
               "wrdata linestep.txt v(vout) v(vin) v(b) v(a) v(a2) v(c) v(tail) v(vbn) v(vcn)"]
    text = deck(f"wlreg core linestep {corner.name} {load * 1e3:g} mA", corner, body, control)
    folder = Path(tempfile.mkdtemp(prefix="lumploadreg-core-"))
    try:
        values = run(text, ["vout_start"], folder)
        written = folder / "linestep.txt"
        if trace is not None and written.is_file():
            shutil.copy(written, trace)
        found = linestep_result(corner.name, load, table(written))
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    if abs(found.vout_start - values["vout_start"]) > 1e-6:
        raise SpiceError(f"linestep {corner.name}: VOUT {found.vout_start} V at the start in the table against "
                         f"{values['vout_start']} V printed")
    return found
