# ==============================================================================
# prediction.py   Predicted figures of the sized wlreg at every locked corner
# ==============================================================================

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq

from ..design import WINDUP, Design, quarter_m13, wlreg
from ..netlist import spice_number
from ..units import finite
from .allowance import Allowance
from .core import driver
from .figures import Point, deck, read
from .loop import Margin, Network, margin, network, node_b, node_c_pole
from .offset import Offset, Parameters, kit_parameters, offset
from .operating import Operating, Passives, passives, solve, surge
from .recovery import Drive, Recovery, circuit, drive, figures, fitted, time_constant
from .reference import drop
from .spice import LIMITS, Corner, corners, limit, run
from .supply import Supply, supply

# Devices left out of the saturation check: MP may reach triode at the lowest
# VIN under load, and the limited replica works in triode by design.  The
# start-up branch is solved apart and held by its own checks.
TRIODE = ("MP", "MPR")

# The floors MA1 and MA2 and the diodes MD1 and MD2 are off in the regulating
# state, so they are held by the floor_leak bound instead: the floors' current
# as a share of the folding current at node A.
FLOOR_LEAK = 0.01

# own bounds of the sizing
SATURATION_MARGIN = 0.0
STARTUP_X = 0.1
STARTUP_LEAK = 0.01
VCN_COUPLING = 0.25

# the wiring at node B that the layout is planned for, in fF
WIRING_TARGET = 40.0

# The wiring at node B that the recovery row allows is searched up to this
# much, to this resolution.
ALLOWANCE_HIGH = 1e-12
ALLOWANCE_STEPS = 12
ALLOWANCE_ITERATIONS = 60

# the dropout row's point: VOUT 25 mV under 2.5 V, VIN 300 mV above it
DROPOUT_VOUT = 2.475
DROPOUT_VOLTS = 0.3


class PredictionError(ValueError):
    """A specification row that the sizing needs is missing or unreadable."""


@dataclass(frozen=True)
class Check:
    """One bound of the sizing at one place, such as iq at a corner."""

    name: str
    value: float
    limit: float
    sense: str
    where: str
    unit: str

    def __post_init__(self):
        if self.sense not in ("max", "min"):
            raise PredictionError(f"check {self.name}: sense {self.sense!r} is neither max nor min")
        for name in ("value", "limit"):
            number = getattr(self, name)
            if not finite(number):
                raise PredictionError(f"check {self.name} at {self.where}: {name} {number!r} is not a number")

    @property
    def passed(self) -> bool:
        return self.value <= self.limit if self.sense == "max" else self.value >= self.limit


def worst(checks: list[Check]) -> Check:
    """The check nearest to failing, or furthest past its limit, of one kind."""
    if not checks:
        raise PredictionError("no check to pick the worst of")
    senses = {check.sense for check in checks}
    if len(senses) != 1:
        raise PredictionError(f"checks {checks[0].name} mix {' and '.join(sorted(senses))} bounds")
    if senses == {"max"}:
        return max(checks, key=lambda check: check.value - check.limit)
    return min(checks, key=lambda check: check.value - check.limit)


def nearest(checks: list[Check]) -> Check:
    """The check with the least room to its limit, or furthest past it, of bounds of either sense."""
    if not checks:
        raise PredictionError("no check to pick the nearest of")
    return min(checks, key=lambda check: check.limit - check.value if check.sense == "max"
               else check.value - check.limit)


# ------------------------------------------------------------------------------
# Figures of one corner
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Loop:
    """The loop at one load, one load capacitance and one M13 width."""

    variant: str
    load: float
    cload: float
    network: Network
    margin: Margin
    closed: Margin
    node_c: float


@dataclass(frozen=True)
class StepCase:
    """The word-line step at one load, one load capacitance and one M13 width."""

    variant: str
    load: float
    cload: float
    recovery: Recovery


def quiescent(op: Operating) -> dict[str, float]:
    """Every VIN branch of an operating point, in ampere, as the quiescent budget names them."""
    c = op.currents
    return {
        "Beta multiplier, MB3 and MB4": c["MB3"] + c["MB4"],
        "Start-up pull-up MS1": c["MS1"],
        "Vcn stack through MFC": c["MFC"],
        "Sink reference feed MFN": c["MFN"],
        "Load replica MPR": c["MPR"],
        "Tail reference M5D through MT": c["M5D"],
        "Vcp stack MC2 through MFP": c["MC2"],
        "Sinks M11 and M12 (tail, M9 and M10 inside)": c["M11"] + c["M12"],
        "Divider through MP": c["MP"],
    }


@dataclass(frozen=True)
class CornerPrediction:
    """Every predicted figure of one locked corner."""

    corner: Corner
    passives: Passives
    states: dict[str, Operating]
    quarter: dict[str, Operating]
    loops: tuple[Loop, ...]
    dropout_current: float
    steps: tuple[StepCase, ...]
    time_constant: float
    allowance: float
    supplies: dict[str, Supply]
    offsets: dict[str, Offset]

    def step(self, variant: str, load: float, cload: float) -> Recovery:
        for case in self.steps:
            if case.variant == variant and case.load == load and abs(case.cload - cload) < 1e-18:
                return case.recovery
        raise PredictionError(f"{self.corner.name}: no step at {variant}, {load * 1e3:g} mA, {cload * 1e12:g} pF")

    @property
    def idle(self) -> Operating:
        return self.states["0 mA"]

    def iq(self) -> dict[str, float]:
        """Every VIN branch at no load, in ampere."""
        return quiescent(self.idle)

    def node_b(self, state: str = "0 mA") -> dict[str, float]:
        return node_b(self.states[state])

    def coupling(self) -> float:
        """Share of an equal step at nodes A and B that reaches Vcn through M13.

        Node B swings further than node A in the fast path's passband, so an
        equal step on both understates the gate-drain share, and the recovery
        model of the next sizing step judges it in the time domain.
        """
        op = self.idle
        m13 = op["M13"]
        coupled = m13.cgs + m13.cgsol + m13.cgdol + max(m13.cgd, 0.0)
        gates = m13.gate + op["M14"].gate + op["MC1"].gate
        return coupled / (self.passives.cvcn + gates)


def _loops(design: Design, states: dict[str, Operating], variant: str, cloads: list[float]) -> list[Loop]:
    loops = []
    for state in ("0 mA", "1 mA"):
        op = states[state]
        for cload in cloads:
            net = network(design, op, cload)
            loops.append(Loop(variant, op.load, cload, net, margin(net), margin(net, closed=True),
                              node_c_pole(op)))
    return loops


def dropout_current(design: Design, corner: Corner, floor: float) -> float:
    """MP's current at 300 mV across it with its gate at node B's floor, VOUT 25 mV low."""
    mp = design["MP"]
    vin = DROPOUT_VOUT + DROPOUT_VOLTS
    point = Point("mp", mp, floor, DROPOUT_VOUT, vin, vin)
    values = run(deck(f"wlreg sizing {corner.name} dropout", corner, point.lines(), point.lets(), point.names()),
                 point.names())
    return read(point, values).current


# ------------------------------------------------------------------------------
# Every corner
# ------------------------------------------------------------------------------

def _loads(design: Design) -> list[float]:
    return [spice_number(load) for load in design.loads]


def _steps(design: Design, op: Operating, fits: tuple, table: Drive, variant: str,
           cloads: list[float]) -> list[StepCase]:
    mp, m13, mbn = fits
    return [StepCase(variant, op.load, cload,
                     figures(circuit(design, op, mp, m13, mbn, table, cload, f"{op.corner.name} {op.state}")))
            for cload in cloads]


def allowance(design: Design, op: Operating, fits: tuple, table: Drive, cload: float, bound: float) -> float:
    """The capacitance that node B may gain before the recovery at this state reaches the bound, in farad.

    Zero when the sized node B already misses the bound, ALLOWANCE_HIGH when
    even that much more still meets it.
    """
    mp, m13, mbn = fits

    def recovered(extra: float) -> float:
        net = circuit(design, op, mp, m13, mbn, table, cload, f"{op.corner.name} allowance",
                      cb=op.passives.cb + extra)
        return figures(net).t_recover

    if recovered(0.0) > bound:
        return 0.0
    if recovered(ALLOWANCE_HIGH) <= bound:
        return ALLOWANCE_HIGH

    # The recovery time jumps where a ring of VOUT stops leaving the band, so
    # the root is a step; it is taken from the side that still meets the bound.
    resolution = ALLOWANCE_HIGH / 2 ** ALLOWANCE_STEPS
    root, result = brentq(lambda extra: recovered(extra) - bound, 0.0, ALLOWANCE_HIGH, xtol=resolution,
                          maxiter=ALLOWANCE_ITERATIONS, full_output=True, disp=False)
    if not result.converged:
        raise PredictionError(f"{op.corner.name}: the allowance at node B did not converge in "
                              f"{ALLOWANCE_ITERATIONS} iterations")
    return max(0.0, root - resolution)


def predict(design: Design | None = None, locked: tuple[Corner, ...] | None = None,
            workers: int | None = None, parameters: Parameters | None = None,
            path: Path = LIMITS) -> "Prediction":
    """Operating points, loops, steps, supply rejection and offset at every locked corner, M13 at W and W/4."""
    design = design or wlreg()
    locked = locked or corners()
    parameters = parameters or kit_parameters()
    quarter = quarter_m13(design)
    loads = _loads(design)
    if len(loads) != 2 or loads[0] != 0:
        raise PredictionError(f"the loads {design.loads} are not no load and one loaded state")
    cloads = [spice_number(value) for value in design.cloads]
    cload = design.cload.to("F").magnitude
    if not any(abs(c - cload) < 1e-18 for c in cloads):
        raise PredictionError(f"the row's CL {cload:g} F is not one of the loop's {design.cloads}")
    bound = limit("recovery", "max", path) * 1e-9
    workers = workers or os.cpu_count() or 1
    pull_up, _ = driver()
    vout = design.vout.to("V").magnitude

    with ThreadPoolExecutor(max_workers=workers) as pool:
        passive = dict(zip(locked, pool.map(lambda c: passives(design, c), locked)))
        jobs = [(variant, c, load) for c in locked for variant in (design, quarter) for load in loads]
        solved = list(pool.map(lambda job: solve(job[0], job[1], job[2], passive[job[1]]), jobs))
        states = {(id(variant), c, load): op for (variant, c, load), op in zip(jobs, solved)}
        loaded = [states[(id(design), c, loads[1])] for c in locked]
        surges = list(pool.map(lambda op: surge(design, op.corner, op), loaded))
        currents = list(pool.map(lambda op: dropout_current(design, op.corner, op.nodes["A"]), loaded))

        # EKV fits of MP, M13 and MBN in every state, and the driver's table at every corner
        fit_jobs = [(variant, states[(id(variant), c, load)], name) for variant, c, load in jobs
                    for name in ("MP", "M13", "MBN")]
        fitted_all = list(pool.map(lambda job: fitted(job[0][job[2]], job[1].corner, job[1]), fit_jobs))
        fits = {}
        for (variant, op, name), model in zip(fit_jobs, fitted_all):
            fits.setdefault((id(variant), op.corner, op.load), []).append(model)
        tables = dict(zip(locked, pool.map(lambda c: drive(pull_up, c, vout), locked)))

    results = []
    for c, rise, dropout in zip(locked, surges, currents):
        own = {op.state: op for (key, corner, _), op in states.items() if key == id(design) and corner == c}
        own["surge"] = rise
        fault = {op.state: op for (key, corner, _), op in states.items() if key == id(quarter) and corner == c}
        loops = tuple(_loops(design, own, "W", cloads) + _loops(quarter, fault, "W/4", cloads))
        steps = []
        for variant, label, found in ((design, "W", own), (quarter, "W/4", fault)):
            for load in loads:
                op = found[f"{load * 1e3:g} mA"]
                steps += _steps(variant, op, tuple(fits[(id(variant), c, load)]), tables[c], label, cloads)
        idle = own["0 mA"]
        room = allowance(design, idle, tuple(fits[(id(design), c, 0.0)]), tables[c], cload, bound)
        supplies = {state: supply(design, own[state], cload) for state in ("0 mA", "1 mA")}
        offsets = {state: offset(design, own[state], parameters) for state in ("0 mA", "1 mA")}
        results.append(CornerPrediction(c, passive[c], own, fault, loops, dropout, tuple(steps),
                                        time_constant(design, idle, cload), room, supplies, offsets))
    return Prediction(design, tuple(results))


@dataclass(frozen=True)
class Prediction:
    """The sized design and its figures at every locked corner."""

    design: Design
    corners: tuple[CornerPrediction, ...]
    wiring: Allowance | None = None

    def checks(self, path: Path = LIMITS) -> list[Check]:
        """Every bound the sizing is held to, at every corner and state."""
        iq_max = limit("iq", "max", path) * 1e-6
        recovery_max = limit("recovery", "max", path)
        psrr_max = limit("psrr", "max", path)
        vout_min, vout_max = limit("vout_mismatch", "min", path), limit("vout_mismatch", "max", path)
        cload = self.design.cload.to("F").magnitude
        vout = self.design.vout.to("V").magnitude
        pm_min = limit("phase_margin", "min", path)
        dropout_max = limit("dropout", "max", path) * 1e-3
        if DROPOUT_VOLTS > dropout_max + 1e-12:
            raise PredictionError(f"the dropout point {DROPOUT_VOLTS} V lies past the row's {dropout_max} V")
        found = []
        for c in self.corners:
            name = c.corner.name
            found.append(Check("iq", sum(c.iq().values()) * 1e6, iq_max * 1e6, "max", name, "uA"))
            for loop in c.loops:
                if loop.variant == "W":
                    where = f"{name}, {loop.load * 1e3:g} mA, {loop.cload * 1e12:g} pF"
                    found.append(Check("phase_margin", loop.margin.phase_margin, pm_min, "min", where, "deg"))

            # the dropout row holds when MP carries the load at 300 mV
            need = max(_loads(self.design)) + c.idle.currents["MP"]
            found.append(Check("dropout_current", c.dropout_current * 1e3, need * 1e3, "min", name, "mA"))

            for state, op in c.states.items():
                for device, figures in op.devices.items():
                    if device not in TRIODE and device not in WINDUP:
                        found.append(Check("saturation", figures.margin, SATURATION_MARGIN, "min",
                                           f"{name}, {state}, {device}", "V"))
            for load in _loads(self.design):
                where = f"{name}, {load * 1e3:g} mA"
                found.append(Check("recovery", c.step("W", load, cload).t_recover * 1e9, recovery_max, "max", where,
                                   "ns"))
            found.append(Check("psrr", c.supplies["0 mA"].decibels, psrr_max, "max", name, "dB"))
            for state, spread in c.offsets.items():
                found.append(Check("vout_mismatch_low", vout - spread.total, vout_min, "min", f"{name}, {state}", "V"))
                found.append(Check("vout_mismatch_high", vout + spread.total, vout_max, "max", f"{name}, {state}",
                                   "V"))

            found.append(Check("startup_x", c.idle.startup_x, STARTUP_X, "max", name, "V"))
            found.append(Check("startup_leak", c.idle.startup_leak / c.idle.currents["MB1"], STARTUP_LEAK,
                               "max", name, ""))
            found.append(Check("vcn_coupling", c.coupling(), VCN_COUPLING, "max", name, ""))
            for state, op in c.states.items():
                for device in ("MA1", "MA2"):
                    if device in op.devices:
                        share = abs(op.devices[device].current) / op.currents["M11"]
                        found.append(Check("floor_leak", share, FLOOR_LEAK, "max", f"{name}, {state}, {device}", ""))
        if self.wiring is not None:
            bound = self.wiring.binding
            found.append(Check("node_b_wiring", self.wiring.femtofarads, WIRING_TARGET, "min",
                               f"{bound.row}, {bound.corner}, {bound.where}", "fF"))
        return found

    def eq1(self) -> float:
        """The word-line drop of eq. (1) at the sized load, exact form, in volt."""
        d = self.design
        return drop(d.word_line.to("F").magnitude, d.cload.to("F").magnitude, d.vout.to("V").magnitude)
