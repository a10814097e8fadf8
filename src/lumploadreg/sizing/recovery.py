# ==============================================================================
# recovery.py   Large-signal word-line step of nodes A, B and OUT
# ==============================================================================

import math
from dataclasses import dataclass
from functools import cached_property

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from ..design import Design, Sized
from ..units import finite
from .ekv import Ekv, FitError, fit, samples, thermal
from .loop import node_b, node_c_pole
from .operating import Operating
from .spice import Corner

# the recovery row's band and window
BAND = 0.025
WINDOW = 500e-9

# the rest state may drift by no more than TOLERANCE over this time
REST = 20e-9

# Adaptive steps of the integration, bounded by a count of evaluations: a
# run that needs more has a node that rings faster than the model can
# follow, and fails.  The relative tolerance is the least the integrator
# takes, so the error is held in absolute terms.
TOLERANCE = 20e-6
RELATIVE = 1e-12
FIRST = 1e-12
LONGEST = 2e-9
EVALUATIONS = 600_000

# the error of the top mirror's current is weighed at 1 V per mA
WEIGHTS = (1.0, 1.0, 1.0, 1.0, 1.0, 1e3, 1.0)

# root finding of the rest state and the replica's drain, in volt
ROOT_XTOL = 1e-15
ROOT_ITERATIONS = 100


class StepError(ValueError):
    """A step model that cannot be built or integrated."""


def _positive(owner: str, values: dict[str, float]) -> None:
    for name, value in values.items():
        if not finite(value) or value <= 0:
            raise StepError(f"{owner}: {name} = {value!r} is not a positive number")


@dataclass(frozen=True)
class Drive:
    """The word-line driver's current against the voltage across it, from the kit's model."""

    volts: tuple[float, ...]
    amperes: tuple[float, ...]

    def __post_init__(self):
        if len(self.volts) < 2 or len(self.volts) != len(self.amperes):
            raise StepError("the driver table needs two or more points of volts and amperes")
        if any(b <= a for a, b in zip(self.volts, self.volts[1:])):
            raise StepError("the driver table's volts do not rise")
        for value in self.volts + self.amperes:
            if not finite(value):
                raise StepError(f"the driver table holds {value!r}")

    def current(self, volts: float) -> float:
        """Linear between points, odd about zero, flat past the last point."""
        sign = 1.0 if volts >= 0 else -1.0
        volts = min(abs(volts), self.volts[-1])
        for k in range(1, len(self.volts)):
            if volts <= self.volts[k]:
                low, high = self.volts[k - 1], self.volts[k]
                share = (volts - low) / (high - low)
                return sign * (self.amperes[k - 1] + share * (self.amperes[k] - self.amperes[k - 1]))
        return sign * self.amperes[-1]


@dataclass(frozen=True)
class Circuit:
    """Everything the step model integrates at one corner, load, CL and M13 width.

    Node A holds Cc to OUT and its own CA, node B its total CB with MP's
    gate-drain part to OUT, and OUT holds CL, Cc and MP's drain.  Vcn holds
    Cvcn and the gates on it, is coupled to nodes A and B through M13, and
    is pulled back by the conductance of its diode stack.  VBN holds the
    gates of the sink unit and is fed by the ideal bias and the replica,
    MPR a share of MP behind RREP; the sinks and the tail follow the sink
    reference MBN at once.  The input pair splits the tail by tanh of the
    feedback error, and the top mirror hands node B the current M14 takes
    from node A2 behind the single pole of node C.
    """

    name: str
    vin: float
    vref: float
    beta: float
    divider: float
    load: float
    cload: float
    word_line: float
    cc: float
    ca: float
    cb: float
    cgd: float
    cout: float
    cvcn: float
    gate_source: float
    gate_drain: float
    stack: float
    sink: float
    tail: float
    gm1: float
    vcn: float
    feed: float
    share: float
    rrep: float
    cbn: float
    lag: float
    mp: Ekv
    m13: Ekv
    mbn: Ekv
    drive: Drive

    def __post_init__(self):
        _positive(self.name, {k: getattr(self, k) for k in ("vin", "vref", "beta", "divider", "cload", "word_line",
                                                            "cc", "ca", "cb", "cout", "cvcn", "stack", "sink", "tail",
                                                            "gm1", "vcn", "feed", "share", "rrep", "cbn", "lag")})
        for name in ("load", "cgd", "gate_source", "gate_drain"):
            value = getattr(self, name)
            if not finite(value) or value < 0:
                raise StepError(f"{self.name}: {name} = {value!r} is not a number of zero or more")
        if self.beta >= 1:
            raise StepError(f"{self.name}: beta {self.beta} is not under one")
        if self.sink <= self.tail / 2:
            raise StepError(f"{self.name}: the sink {self.sink:g} A does not carry half the tail {self.tail:g} A")

    @cached_property
    def matrix(self) -> "_Matrix":
        return _capacitances(self)

    # currents of the nodes
    def _pair(self, vout: float, tail: float) -> tuple[float, float]:
        share = math.tanh(self.gm1 * (self.beta * vout - self.vref) / tail)
        return tail / 2 * (1 + share), tail / 2 * (1 - share)

    def replica(self, b: float, vbn: float) -> float:
        """MPR's current into RREP and the sink reference, its drain found by brentq."""
        def excess(drain: float) -> float:
            return self.share * self.mp.current(b, drain, self.vin, self.vin) - (drain - vbn) / self.rrep
        drain = _root(excess, vbn, self.vin, what=f"{self.name}: the replica's drain")
        return (drain - vbn) / self.rrep

    def reference(self, vbn: float) -> float:
        return self.mbn.current(vbn, vbn, 0.0, 0.0)

    def currents(self, state: list[float], scale: float) -> tuple[float, float, float, float]:
        """MP, M13, the input device M1 and the current the top mirror settles to, sinks and tail scaled."""
        a, b, out, vcn = state[:4]
        pass_current = self.mp.current(b, out, self.vin, self.vin)
        common_gate = self.m13.current(vcn, b, a, 0.0)
        one, two = self._pair(out, self.tail * scale)
        return pass_current, common_gate, one, self.sink * scale - two

    def rest(self) -> list[float]:
        """Nodes A, B, OUT, Vcn and VBN and the top mirror's current before the step, with FB at VREF."""
        out = self.vref / self.beta
        need = out / self.divider + self.load
        b = _root(lambda v: self.mp.current(v, out, self.vin, self.vin) - need, 0.0, self.vin,
                    what=f"{self.name}: node B for MP's {need:.3g} A")
        fold = self.sink - self.tail / 2
        a = _root(lambda v: self.m13.current(self.vcn, b, v, 0.0) - fold, 0.0, self.vcn,
                    what=f"{self.name}: node A for M13's {fold:.3g} A")
        vbn = _root(lambda v: self.feed + self.replica(b, v) - self.reference(v), 0.0, self.vin - 0.05,
                      what=f"{self.name}: VBN of the sink reference")
        return [a, b, out, self.vcn, vbn, fold]

    def slopes(self, state: list[float], selected: bool, rest: float) -> list[float]:
        """Time derivatives of every node; rest is the sink reference current before the step."""
        a, b, out, vcn, vbn, mirror, line = state
        reference = self.reference(vbn)
        scale = reference / rest
        pass_current, common_gate, one, settled = self.currents(state, scale)
        line_current = self.drive.current(out - line) if selected else 0.0
        into_a = one + common_gate - self.sink * scale
        into_b = mirror - common_gate
        into_out = pass_current - out / self.divider - self.load - line_current
        into_vcn = self.stack * (self.vcn - vcn)
        into_vbn = self.feed + self.replica(b, vbn) - reference
        return [*self.matrix.solve(into_a, into_b, into_out, into_vcn), into_vbn / self.cbn,
                (settled - mirror) / self.lag, line_current / self.word_line]


def _root(function, low: float, high: float, what: str) -> float:
    """The root of function between low and high, which must bracket it."""
    f_low, f_high = function(low), function(high)
    if (f_low > 0) == (f_high > 0):
        raise StepError(f"{what} has no solution between {low:g} and {high:g} V")
    root, result = brentq(function, low, high, xtol=ROOT_XTOL, maxiter=ROOT_ITERATIONS, full_output=True,
                          disp=False)
    if not result.converged:
        raise StepError(f"{what} did not converge in {ROOT_ITERATIONS} iterations ({result.flag})")
    return root


@dataclass(frozen=True)
class _Matrix:
    """The inverse of the capacitance matrix of nodes A, B, OUT and Vcn."""

    rows: np.ndarray

    def solve(self, *currents: float) -> list[float]:
        return list(self.rows @ np.array(currents))


def _capacitances(circuit: Circuit) -> _Matrix:
    c = circuit
    matrix = np.array([[c.cc + c.ca, 0.0, -c.cc, -c.gate_source],
                       [0.0, c.cb, -c.cgd, -c.gate_drain],
                       [-c.cc, -c.cgd, c.cout, 0.0],
                       [-c.gate_source, -c.gate_drain, 0.0, c.cvcn]])
    try:
        return _Matrix(np.linalg.solve(matrix, np.eye(4)))
    except np.linalg.LinAlgError as error:
        raise StepError(f"{c.name}: the capacitance matrix cannot be inverted ({error})") from None


# ------------------------------------------------------------------------------
# Integration and figures
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Recovery:
    """The figures of one step: VOUT's drop, overshoot and recovery, and the charge past the target."""

    drop: float
    overshoot: float
    t_recover: float
    excess: float
    b_low: float
    vcn_low: float
    vbn_high: float
    mp_peak: float
    steps: int


@dataclass(frozen=True)
class Trace:
    """Times and states of one step, the moments VOUT crossed the edge of the band, and the slopes' evaluations."""

    times: np.ndarray
    states: np.ndarray
    crossings: np.ndarray
    evaluations: int


class _Counted:
    """The step's slopes, counting their evaluations and failing past the bound."""

    def __init__(self, circuit: Circuit, reference: float, bound: int):
        self.circuit, self.reference, self.bound, self.calls = circuit, reference, bound, 0

    def __call__(self, _: float, state: np.ndarray) -> list[float]:
        self.calls += 1
        if self.calls > self.bound:
            raise StepError(f"{self.circuit.name}: the step needed more than {self.bound} evaluations")
        return self.circuit.slopes(list(state), True, self.reference)


def integrate(circuit: Circuit, window: float = WINDOW, evaluations: int = EVALUATIONS) -> Trace:
    """Times and states from the select edge at 0 s to the end of the window.

    scipy's solve_ivp with RK23 (Bogacki-Shampine, order three), the error held to
    TOLERANCE volt on every node and to TOLERANCE milliampere on the top
    mirror.  An event marks every crossing of the band around the rest
    VOUT.
    """
    state = circuit.rest() + [0.0]
    reference = circuit.reference(state[4])
    drift = circuit.slopes(state[:6] + [state[2]], False, reference)
    if max(abs(v) for v in drift[:5]) * REST > TOLERANCE:
        raise StepError(f"{circuit.name}: the rest state drifts by {max(abs(v) for v in drift[:5]):.3g} V/s")

    target = state[2]

    def band(_: float, values: np.ndarray) -> float:
        return (values[2] - target) ** 2 - BAND ** 2

    slopes = _Counted(circuit, reference, evaluations)
    run = solve_ivp(slopes, (0.0, window), state, method="RK23",
                    atol=TOLERANCE / np.array(WEIGHTS), rtol=RELATIVE, first_step=FIRST, max_step=LONGEST,
                    events=band)
    if run.status != 0:
        raise StepError(f"{circuit.name}: the step stopped at {run.t[-1] * 1e9:.3g} ns: {run.message}")
    return Trace(run.t, run.y.T, run.t_events[0], slopes.calls)


def figures(circuit: Circuit, window: float = WINDOW) -> Recovery:
    trace = integrate(circuit, window)
    states = trace.states
    target = states[0][2]
    outs = states[:, 2]
    low = int(np.argmin(outs))
    drop = target - outs[low]
    overshoot = max(0.0, float(np.max(outs[low:])) - target)
    settled = recovered(trace, target, window)
    total = circuit.cout - circuit.cc + circuit.word_line
    peak = max(circuit.mp.current(s[1], s[2], circuit.vin, circuit.vin) for s in states)
    return Recovery(drop=float(drop), overshoot=overshoot, t_recover=settled, excess=total * overshoot,
                    b_low=float(np.min(states[:, 1])), vcn_low=float(np.min(states[:, 3])) - circuit.vcn,
                    vbn_high=float(np.max(states[:, 4]) - states[0][4]),
                    mp_peak=peak, steps=len(trace.times) - 1)


def recovered(trace: Trace, target: float, window: float) -> float:
    """The last entry into the band, zero when VOUT never left it, the window when it ends outside."""
    if abs(trace.states[-1][2] - target) >= BAND:
        return window
    if len(trace.crossings) == 0:
        return 0.0
    return float(trace.crossings[-1])


def settle(times: list[float], values: list[float], target: float, band: float, window: float) -> float:
    """The time after which the values stay within the band of the target, or the window when they never do."""
    if len(times) != len(values) or not times:
        raise StepError("times and values differ in length or are empty")
    if abs(values[-1] - target) >= band:
        return window
    for k in range(len(values) - 1, 0, -1):
        if abs(values[k - 1] - target) >= band:
            before, after = abs(values[k - 1] - target) - band, abs(values[k] - target) - band
            return times[k - 1] + (times[k] - times[k - 1]) * before / (before - after)
    return times[0]


# ------------------------------------------------------------------------------
# The circuit from the sizing
# ------------------------------------------------------------------------------

def fitted(device: Sized, corner: Corner, operating: Operating) -> Ekv:
    """EKV figures of MP, M13 or MBN from the kit's model, named by corner and state when they fail."""
    try:
        return _fitted(device, corner, operating)
    except FitError as error:
        raise FitError(f"{corner.name} {operating.state} {device.name}: {error}") from None


def _fitted(device: Sized, corner: Corner, operating: Operating) -> Ekv:
    """EKV samples of MP, M13 and MBN over the swing of the step, at the corner.

    MP is sampled with its gate from just under VIN down to node A, at two
    drain voltages.  M13 is sampled with its source from 0.3 V under node A
    to 0.1 V over it, at three gate voltages 50 mV apart, with its drain at
    node B and 0.8 V under it but at least 0.25 V over node A.  The diode
    MBN is sampled from 0.15 V under VBN to 0.85 V over it.
    """
    n, vin, ut = operating.nodes, corner.vdd, thermal(corner.temp)
    op = operating[device.name]
    if device.name == "MP":
        span = vin - 0.25 - n["A"] + 0.1
        biases = [(vin - 0.25 - k * span / 30, drain, vin, vin) for k in range(31) for drain in (n["VOUT"], vin - 0.15)]
        return fit(samples(device, corner, biases), "p", ut, -op.vth)
    if device.name == "M13":
        drains = (n["B"], max(n["B"] - 0.8, n["A"] + 0.25))
        biases = [(n["VCN"] + gate, drain, n["A"] - 0.3 + k * 0.4 / 30, 0.0)
                  for k in range(31) for gate in (-0.05, 0.0, 0.05) for drain in drains]
        return fit(samples(device, corner, biases), "n", ut, op.vth - 0.3 * n["A"])
    if device.name == "MBN":
        rest = n["VBN"]
        biases = [(rest - 0.15 + k * 1.0 / 40, rest - 0.15 + k * 1.0 / 40, 0.0, 0.0) for k in range(41)]
        return fit(samples(device, corner, biases), "n", ut, op.vth)
    raise StepError(f"no EKV sampling is set for {device.name}")


def drive(pull_up: Sized, corner: Corner, vout: float) -> Drive:
    """The driver's current with its gate at VSS and its source on VOUT, for 0 to VOUT + 0.1 V across it."""
    volts = [k * (vout + 0.1) / 26 for k in range(1, 27)]
    found = samples(pull_up, corner, [(0.0, vout - v, vout, vout) for v in volts])
    return Drive((0.0, *volts), (0.0, *(s.current for s in found)))


def _node_b(operating: Operating, cb: float | None) -> float:
    """The total at node B, with an ideal Cb in place of cbyp when given."""
    parts = node_b(operating)
    if cb is not None:
        _positive("node B", {"Cb": cb})
        parts["Cb"] = cb
    return sum(parts.values())


def circuit(design: Design, operating: Operating, mp: Ekv, m13: Ekv, mbn: Ekv, drive_table: Drive, cload: float,
            name: str, cb: float | None = None) -> Circuit:
    op = operating
    mp_figures = op["MP"]
    gate_drain = mp_figures.cgdol + max(mp_figures.cgd, 0.0)
    ohms = sum(design.divider_units) * op.passives.unit_ohms
    common, other = op["M13"], op["M14"]
    ca = common.source + op["M11"].drain + op["M1"].drain
    upper, lower = op["MC1"], op["MC1B"]
    top, bottom = upper.gm + upper.gds, lower.gm + lower.gds
    stack = top * bottom / (top + upper.gmb + bottom)
    gates = op.passives.cvcn + common.gate + other.gate + upper.gate + upper.drain
    unit = ("M11", "M12", "MBN", "MT", "MFP")
    bias = sum(op[name].gate for name in unit) + op["MBN"].drain
    return Circuit(name=name, vin=op.corner.vdd, vref=design.vref.to("V").magnitude, beta=design.beta,
                   divider=ohms, load=op.load, cload=cload, word_line=design.word_line.to("F").magnitude,
                   cc=op.passives.cc, ca=ca, cb=_node_b(op, cb), cgd=gate_drain,
                   cout=cload + mp_figures.cjd + gate_drain + op.passives.cc, cvcn=gates,
                   gate_source=common.cgs + common.cgsol, gate_drain=common.cgdol + max(common.cgd, 0.0),
                   stack=stack,
                   sink=op.currents["M11"], tail=op.currents["M5"], gm1=op["M1"].gm, vcn=op.nodes["VCN"],
                   feed=op.currents["MFN"], share=design["MPR"].aspect / design["MP"].aspect,
                   rrep=design.replica_units * op.passives.unit_ohms, cbn=bias,
                   lag=1 / (2 * math.pi * node_c_pole(op)),
                   mp=mp, m13=m13, mbn=mbn, drive=drive_table)


def time_constant(design: Design, operating: Operating, cload: float, cb: float | None = None) -> float:
    """The small-signal recovery time constant (CL + CWL) CB / (gmp Cc) at one state."""
    op = operating
    total = cload + design.word_line.to("F").magnitude
    return total * _node_b(op, cb) / (op["MP"].gm * op.passives.cc)
