# ==============================================================================
# operating.py   Branch currents and node voltages of wlreg at one corner
# ==============================================================================

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import newton

from ..cells import cbyp, ccomp, cvcn, rbias
from ..design import Design, Sized
from .figures import Figures, Point, deck, read
from .spice import Corner, SpiceError, run

# Relative current accuracy of every forced device, which a last ngspice run
# checks, and the Newton step at which the iteration stops.  The pull of one
# node on another is left out of the slopes, so the iteration is only linear
# near its end and stops at a step of 10 uV.
CURRENT_TOLERANCE = 1e-4
VOLTAGE_TOLERANCE = 1e-5

# Newton steps over ngspice runs, each step bounded so that a device far in
# weak inversion climbs to its current instead of overshooting
STEPS = 24
STEP_LIMIT = 0.15

# the beta multiplier current is searched between these bounds
BIAS_LOW, BIAS_HIGH, BIAS_POINTS = 0.05e-6, 20e-6, 48

# the divider sees about 0.1 V across each unit
UNIT_VOLTS = 0.1

# The terminal that each forced device sets so that it carries its branch
# current: its gate, its source, or a diode's gate and drain together.
SETTERS = {
    "MP": "gate", "M10": "gate",
    "M1": "source", "M13": "source", "M14": "source", "M9C": "source", "M10C": "source",
    "M5D": "diode", "MBN": "diode", "MC1": "diode", "MC1B": "diode", "MC2": "diode",
    "MB1": "diode", "MB3": "diode",
}


@dataclass(frozen=True)
class Passives:
    """Resistor and capacitor values at one corner, and the beta multiplier's two branch currents."""

    unit_ohms: float
    cc: float
    cb: float
    cvcn: float
    bias_current: float
    return_current: float


@dataclass(frozen=True)
class Operating:
    """Branch currents, node voltages and the figures of every device in one state."""

    corner: Corner
    state: str
    load: float
    passives: Passives
    currents: dict[str, float]
    nodes: dict[str, float]
    devices: dict[str, Figures]
    replica: float
    startup_x: float
    startup_leak: float
    steps: int = field(default=0)

    def __getitem__(self, name: str) -> Figures:
        return self.devices[name]


# ------------------------------------------------------------------------------
# Passives and the beta multiplier
# ------------------------------------------------------------------------------

def _resistor(prefix: str, start: str, end: str, units: int) -> list[str]:
    array = rbias()
    width, length = array.unit_width.to("um").magnitude, array.unit_length.to("um").magnitude
    nets = [start] + [f"{prefix}_{k}" for k in range(1, units)] + [end]
    return [f"X{prefix}{k} {nets[k]} {nets[k + 1]} 0 rppd w={width:g}u l={length:g}u b=0" for k in range(units)]


def _multiplier(design: Design, currents: list[float], vin: float) -> tuple[list[str], list[str], list[str]]:
    """One copy of the beta multiplier for each current forced out of the MB3 diode.

    MB4 mirrors that diode into the MB1 diode, and MB2 sits at MB1's gate
    voltage with its drain at MB3's, so each copy is the multiplier with its
    loop opened at MB2's drain current.
    """
    mb1, mb2, mb3, mb4 = (design[name] for name in ("MB1", "MB2", "MB3", "MB4"))

    def size(device: Sized) -> str:
        return f"{device.model} w={device.width_um:g}u l={device.length_um:g}u ng={device.fingers}"

    lines, lets, names = [f"VBV bv 0 {vin:.9g}"], [], []
    for k, current in enumerate(currents):
        lines += [f"IB3_{k} p_{k} 0 {current:.9g}",
                  f"XB3_{k} p_{k} p_{k} bv bv {size(mb3)}",
                  f"EB4_{k} pg_{k} 0 p_{k} 0 1",
                  f"VB4_{k} bv b4_{k} 0",
                  f"XB4_{k} n_{k} pg_{k} b4_{k} bv {size(mb4)}",
                  f"XB1_{k} n_{k} n_{k} 0 0 {size(mb1)}",
                  f"EB2G_{k} ng_{k} 0 n_{k} 0 1",
                  f"EB2D_{k} pd_{k} 0 p_{k} 0 1",
                  f"VB2_{k} pd_{k} d2_{k} 0",
                  f"XB2_{k} d2_{k} ng_{k} r_{k} 0 {size(mb2)}"]
        lines += _resistor(f"RB{k}_", f"r_{k}", "0", design.bias_units)
        lets += [f"let p_two{k} = i(vb2_{k})", f"let p_one{k} = i(vb4_{k})"]
        names += [f"p_two{k}", f"p_one{k}"]
    return lines, lets, names


def _crossing(currents: list[float], values: dict[str, float]) -> tuple[int, float]:
    """The grid step where MB2's current falls through the forced current, and the share of the step."""
    differences = [values[f"p_two{k}"] - current for k, current in enumerate(currents)]
    for k in range(len(currents) - 1):
        if differences[k] > 0 >= differences[k + 1]:
            return k, differences[k] / (differences[k] - differences[k + 1])
    raise SpiceError(f"the beta multiplier has no operating point between {currents[0]:g} and {currents[-1]:g} A")


def passives(design: Design, corner: Corner) -> Passives:
    """Unit resistance, Cc, Cb and Cvcn at the corner, and the beta multiplier's branch currents.

    The multiplier is opened at MB2's drain on a grid of currents, and the
    current at which MB2 carries exactly what the MB3 diode is forced to is
    found on a coarse grid, then on a fine one inside its step.
    """
    coarse = [BIAS_LOW * (BIAS_HIGH / BIAS_LOW) ** (k / (BIAS_POINTS - 1)) for k in range(BIAS_POINTS)]
    lines = ["VRU ru 0 {:g}".format(UNIT_VOLTS)] + _resistor("RU", "ru", "0", 1)
    cc, cb, cv = ccomp(), cbyp(), cvcn()
    lines += [cc.spice(), cb.spice(), cv.spice(), "VCC cca 0 dc 0 ac 1", "XCC cca 0 ccomp", "VCB cba 0 dc 0 ac 1",
              "XCB cba 0 cbyp", "VCV cva 0 dc 0 ac 1", "XCV cva 0 cvcn"]
    grid, lets, names = _multiplier(design, coarse, corner.vdd)
    text = deck("wlreg sizing passives", corner, lines + grid, ["let p_unit = abs(v(ru) / i(vru))"] + lets,
                ["p_unit"] + names)
    text = text.replace(".endc", "ac lin 1 1meg 1meg\nlet p_cc = mag(i(vcc)) / (2 * pi * 1e6)\n"
                                 "let p_cb = mag(i(vcb)) / (2 * pi * 1e6)\nlet p_cv = mag(i(vcv)) / (2 * pi * 1e6)\n"
                                 "print p_cc p_cb p_cv\n.endc")
    values = run(text, ["p_unit", "p_cc", "p_cb", "p_cv"] + names)
    k, _ = _crossing(coarse, values)

    # the fine grid spans the coarse step, ends included
    low, high = coarse[k], coarse[k + 1]
    fine = [low * (high / low) ** (j / (BIAS_POINTS - 1)) for j in range(BIAS_POINTS)]
    grid, lets, names = _multiplier(design, fine, corner.vdd)
    found = run(deck("wlreg sizing bias", corner, grid, lets, names), names)
    j, share = _crossing(fine, found)
    back = math.exp(math.log(fine[j]) + share * (math.log(fine[j + 1]) - math.log(fine[j])))
    bias = found[f"p_one{j}"] + share * (found[f"p_one{j + 1}"] - found[f"p_one{j}"])

    return Passives(values["p_unit"], values["p_cc"], values["p_cb"], values["p_cv"], abs(bias), back)


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def _ratio(design: Design, name: str, reference: str) -> float:
    return design[name].aspect / design[reference].aspect


def branch_currents(design: Design, bias: float, replica: float, mp: float,
                    return_branch: float | None = None) -> dict[str, float]:
    """Every branch current from the bias currents, the replica current and the MP current, mirrors exact.

    bias flows in MB1 and MB4, return_branch in MB2 and MB3, whose gate feeds
    the bias outputs; both are equal unless given apart.
    """
    second = bias if return_branch is None else return_branch
    feed = second * _ratio(design, "MFN", "MB3")
    sink_reference = feed + replica
    sink = sink_reference * _ratio(design, "M11", "MBN")
    tail_reference = sink_reference * _ratio(design, "MT", "MBN")
    tail = tail_reference * _ratio(design, "M5", "M5D")
    fold = sink - tail / 2
    stack = second * _ratio(design, "MFC", "MB3")
    return {
        "MB1": bias, "MB2": second, "MB3": second, "MB4": bias,
        "MFN": feed, "MFC": stack, "MC1": stack, "MC1B": stack,
        "MPR": replica, "MBN": sink_reference,
        "M11": sink, "M12": sink * _ratio(design, "M12", "M11"),
        "MT": tail_reference, "M5D": tail_reference, "M5": tail,
        "MFP": sink_reference * _ratio(design, "MFP", "MBN"),
        "MC2": sink_reference * _ratio(design, "MFP", "MBN"),
        "M1": tail / 2, "M2": tail / 2,
        "M13": fold, "M14": fold, "M9": fold, "M9C": fold, "M10": fold, "M10C": fold,
        "MP": mp,
    }


def _slope(device: Sized, setter: str, figures: Figures) -> float:
    """How the drain current magnitude moves with the set terminal, in A/V."""
    sign = 1.0 if device.channel == "n" else -1.0
    if setter == "gate":
        return sign * figures.gm
    if setter == "source":
        return -sign * (figures.gm + figures.gmb + figures.gds)
    return sign * (figures.gm + figures.gds)


def _guesses(design: Design, corner: Corner, b: float | None) -> dict[str, float]:
    vin = corner.vdd
    vref = design.vref.to("V").magnitude
    guesses = {"VIN": vin, "VSS": 0.0, "VOUT": design.vout.to("V").magnitude, "VREF": vref, "FB": vref,
               "B": vin - 0.8 if b is None else b, "NBN": 0.8, "NBP": vin - 0.9, "VBN": 1.0, "VBP": vin - 0.9,
               "NC1": 0.9, "VCN": 1.9, "VCP": vin - 1.1, "TAIL": vref + 0.9, "A": 1.1, "A2": 1.1,
               "C": vin - 0.8, "D9": vin - 0.3, "D10": vin - 0.3, "RR": 1.5, "X": 0.0, "NRB": 0.1,
               "NFF": vref}
    return guesses


def _solve(design: Design, corner: Corner, passive: Passives, state: str, load: float,
           replica_gate: float | None, amplifier_b: float | None) -> Operating:
    """Newton steps over ngspice runs until every forced device carries its branch current.

    Each forced device sets one net (SETTERS), and its own slope in the run
    is the Newton derivative of its current error; the others' pull on that
    net is left out.
    """
    vout = design.vout.to("V").magnitude
    divider = vout / (sum(design.divider_units) * passive.unit_ohms)
    nodes = _guesses(design, corner, amplifier_b)
    mp_current = divider + load
    bias, back = passive.bias_current, passive.return_current
    setters = dict(SETTERS)
    if amplifier_b is not None:
        setters.pop("MP")
    # the start-up devices are solved in their own branch below
    skipped = {"MS1", "MS2", "MS3"} | ({"MP", "MPR"} if amplifier_b is not None else set())
    evaluated = [d for d in design.devices if d.name not in skipped]

    nets = [design[name].source if setter == "source" else design[name].gate for name, setter in setters.items()]
    last = {"runs": 0}

    def evaluate(voltages: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """Every forced device's relative current error at the set voltages and its slope, one ngspice run.

        A slope is raised where the Newton step over it would pass STEP_LIMIT,
        which bounds the step.
        """
        if last.get("at") is not None and np.array_equal(last["at"], voltages):
            return last["errors"], last["slopes"]
        for net, volts in zip(nets, voltages):
            nodes[net] = float(volts)
        # NFF rests at FB, where both of its diodes carry nothing
        nodes["FB"] = nodes["NFF"] = nodes["VREF"]
        nodes["NRB"] = back * design.bias_units * passive.unit_ohms
        gate = nodes["B"] if replica_gate is None else replica_gate
        points = [Point(d.name.lower(), d, nodes[d.gate], nodes[d.drain], nodes[d.source], nodes[d.bulk])
                  for d in evaluated]
        lines = [line for p in points for line in p.lines()]
        lets = [line for p in points for line in p.lets()]
        names = [name for p in points for name in p.names()]

        # load replica into the sink reference, and the start-up branch
        mpr, mbn, ms1, ms2, ms3 = (design[n] for n in ("MPR", "MBN", "MS1", "MS2", "MS3"))
        feed = back * _ratio(design, "MFN", "MB3")
        lines += [f"VRG rg 0 {gate:.9g}", f"VRIN rin 0 {corner.vdd:.9g}", "VRM rr rrm 0",
                  f"XRPR rr rg rin rin {mpr.model} w={mpr.width_um:g}u l={mpr.length_um:g}u ng={mpr.fingers}",
                  *_resistor("RREP", "rrm", "rbn", design.replica_units),
                  f"IRF 0 rbn {feed:.6g}",
                  f"XRBN rbn rbn 0 0 {mbn.model} w={mbn.width_um:g}u l={mbn.length_um:g}u ng={mbn.fingers}",
                  f".nodeset v(rbn)={nodes['VBN']:.4g}",
                  f"VXC xc 0 {nodes['VCN']:.9g}", f"VXN xn 0 {nodes['NBN']:.9g}", f"VXP xp 0 {nodes['NBP']:.9g}",
                  f"XXS1 xx xc rin rin {ms1.model} w={ms1.width_um:g}u l={ms1.length_um:g}u ng={ms1.fingers}",
                  f"XXS3 xx xn 0 0 {ms3.model} w={ms3.width_um:g}u l={ms3.length_um:g}u ng={ms3.fingers}",
                  f"XXS2 xp xx 0 0 {ms2.model} w={ms2.width_um:g}u l={ms2.length_um:g}u ng={ms2.fingers}"]
        lets += ["let o_replica = i(vrm)", "let o_rr = v(rr)", "let o_vbn = v(rbn)", "let o_x = v(xx)",
                 f"let o_leak = @n.xxs2.n{ms2.model}[ids]", f"let o_ms1 = @n.xxs1.n{ms1.model}[ids]"]
        names += ["o_replica", "o_rr", "o_vbn", "o_x", "o_leak", "o_ms1"]
        values = run(deck(f"wlreg sizing {corner.name} {state}", corner, lines, lets, names), names)

        nodes["RR"], nodes["X"] = values["o_rr"], values["o_x"]
        currents = branch_currents(design, bias, abs(values["o_replica"]), mp_current, back)
        currents["MS1"] = abs(values["o_ms1"])
        figures = {p.device.name: read(p, values) for p in points}
        found = np.array([(currents[name] - figures[name].current) / currents[name] for name in setters])
        slope = np.array([-_slope(design[name], setter, figures[name]) / currents[name]
                          for name, setter in setters.items()])
        bounded = np.where(slope < 0, -1.0, 1.0) * np.maximum(np.abs(slope), np.abs(found) / STEP_LIMIT)
        last.update(at=np.array(voltages), errors=found, slopes=bounded, values=values, currents=currents,
                    figures=figures, runs=last["runs"] + 1)
        return found, bounded

    def errors(voltages: np.ndarray) -> np.ndarray:
        return evaluate(voltages)[0]

    def slopes(voltages: np.ndarray) -> np.ndarray:
        return evaluate(voltages)[1]

    start = np.array([nodes[net] for net in nets])
    found, converged, _ = newton(errors, start, fprime=slopes, tol=VOLTAGE_TOLERANCE, maxiter=STEPS,
                                 full_output=True, disp=False)
    worst = float(np.max(np.abs(errors(found))))
    if not np.all(converged) or worst >= CURRENT_TOLERANCE:
        raise SpiceError(f"{corner.name} {state}: the operating point did not settle in {STEPS} steps "
                         f"(current error {worst:.2e})")
    values = last["values"]
    return Operating(corner, state, load, passive, last["currents"], dict(nodes), last["figures"],
                     abs(values["o_replica"]), values["o_x"], abs(values["o_leak"]), last["runs"])


def solve(design: Design, corner: Corner, load: float, passive: Passives | None = None) -> Operating:
    """The regulating state at one load, VOUT at its target and FB at VREF."""
    passive = passive or passives(design, corner)
    return _solve(design, corner, passive, f"{load * 1e3:g} mA", load, None, None)


def surge(design: Design, corner: Corner, loaded: Operating) -> Operating:
    """The largest scaled current: the replica fully on with node B at its floor.

    Node B cannot fall below node A while M13 pulls it, so the floor is node A
    of the loaded state.  The amplifier is taken as balanced at the scaled
    currents, with the devices on node B held at the loaded state's voltage.
    """
    floor = loaded.nodes["A"]
    return _solve(design, corner, loaded.passives, "surge", loaded.load, floor, loaded.nodes["B"])
