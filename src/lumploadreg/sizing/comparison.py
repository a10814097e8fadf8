# ==============================================================================
# comparison.py   The sized core in ngspice against the predictions
# ==============================================================================

import math
import os
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ..design import quarter_m13, without_windup
from ..units import finite
from .core import (EDGE, EDGE_RISE, PROFILES, LineStep, Probe, Ramp, Startup, Step, linestep, mismatch, psrr, ramp,
                   settle_band, startup, step, table, tian)
from .prediction import Check, CornerPrediction, Prediction
from .recovery import time_constant
from .spice import LIMITS, limit

# 40 fixed seeds of the kit's mismatch sections, as the vout_mismatch row
SEEDS = tuple(range(1, 41))

# the start-up row's loaded case, 1 mA at 2.5 V
STARTUP_OHMS = (None, 2500.0)

# The change proposed for the start-up overshoot and run beside the design:
# Cff of 12 cmim units of the ccomp unit in series with 26 rppd units, from
# SENSE to FB.  It is not part of the sized design.
PROPOSAL = (12, 26)

# the case where M13's width acts on the loop, at every corner
WIDTH_LOAD, WIDTH_CLOAD = 1e-3, 20e-12

# The small-signal recovery is taken with a word line of 0.1 pF, whose
# 6 mV drop keeps MP near its rest current, and Cb of 1 pF.
SMALL_WORD_LINE = "0.1 pF"
SMALL_CB = 1e-12


class ComparisonError(ValueError):
    """A waveform that gives no time constant, or core figures that cannot be compared."""


def decay(times: list[float], values: list[float], target: float) -> float:
    """The time from the lowest value until the error to the target falls to 1/e of the drop.

    The crossing is interpolated between samples.
    """
    if len(times) != len(values) or len(times) < 2:
        raise ComparisonError("times and values differ in length or hold under two points")
    for value in (*times, *values, target):
        if not finite(value):
            raise ComparisonError(f"{value!r} is not a number")
    low = min(range(len(values)), key=lambda k: values[k])
    drop = target - values[low]
    if drop <= 0:
        raise ComparisonError("the values never fall below the target")
    level = drop / math.e
    for k in range(low + 1, len(values)):
        error, before = target - values[k], target - values[k - 1]
        if error <= level:
            share = (before - level) / (before - error)
            return times[k - 1] + share * (times[k] - times[k - 1]) - times[low]
    raise ComparisonError(f"the error never falls to 1/e of the {drop * 1e3:.2f} mV drop")


@dataclass(frozen=True)
class Comparison:
    """The core's runs: ramps, start-ups and line steps at every corner, the rest at tt."""

    ramps: dict[tuple[str, float], Ramp]
    startups: dict[tuple[str, float | None], Startup]
    linesteps: dict[tuple[str, float], LineStep]
    probes: dict[tuple[float, float], Probe]
    steps: dict[tuple[float, float], Step]
    small_tau: float
    small_hand: float
    supplies: dict[float, float]
    samples: dict[float, tuple[float, ...]]
    bare_startups: dict[tuple[str, float | None], Startup]
    bare_probes: dict[tuple[float, float], Probe]
    proposal_startups: dict[tuple[str, float | None], Startup]
    proposal_ramps: dict[float, Ramp]
    proposal_probes: dict[tuple[float, float], Probe]
    width_probes: dict[tuple[str, str], Probe]
    profiles: dict[tuple[str, str, float | None], Startup] = field(default_factory=dict)
    bare_profiles: dict[tuple[str, str, float | None], Startup] = field(default_factory=dict)

    def spread(self, load: float) -> tuple[float, float]:
        """Mean and three sample standard deviations of VOUT over the seeds."""
        values = self.samples[load]
        return float(np.mean(values)), 3 * float(np.std(values, ddof=1))


def _small(prediction: Prediction, typical: CornerPrediction, folder: Path) -> float:
    design = replace(prediction.design, word_line=SMALL_WORD_LINE)
    op = typical.idle
    trace = folder / "small.txt"
    step(design, typical.corner, 0.0, typical.passives, op.nodes, cb=SMALL_CB, trace=trace)
    data = table(trace)
    times = [t for t in data.scale if t >= EDGE + EDGE_RISE / 2]
    values = data["v(vout)"][len(data.scale) - len(times):]
    before = max(k for k, t in enumerate(data.scale) if t <= EDGE)
    return decay(times, values, data["v(vout)"][before])


def compare(prediction: Prediction, workers: int | None = None) -> Comparison:
    """Every core run that the sizing document sets beside the predictions."""
    design = prediction.design
    typical = next((c for c in prediction.corners if c.corner.name == "tt"), None)
    if typical is None:
        raise ComparisonError("the prediction has no tt corner")
    loads = sorted({op.load for c in prediction.corners for op in c.states.values()})
    cloads = sorted({loop.cload for loop in typical.loops})
    cload = design.cload.to("F").magnitude
    workers = workers or os.cpu_count() or 1

    def state(cell, load):
        return cell.states[f"{load * 1e3:g} mA"]

    # ramps, line steps and start-ups at every corner
    jobs = {}
    for cell in prediction.corners:
        c, p = cell.corner, cell.passives
        for load in loads:
            jobs[("ramp", c.name, load)] = lambda c=c, p=p, load=load: ramp(design, c, load, p)
            jobs[("line", c.name, load)] = (lambda c=c, p=p, load=load, cell=cell:
                                            linestep(design, c, load, p, state(cell, load).nodes))
        for ohms in STARTUP_OHMS:
            jobs[("startup", c.name, ohms)] = lambda c=c, p=p, ohms=ohms: startup(design, c, ohms, p)
    # loop gain, word-line steps and rejection of VIN at tt
    c, p = typical.corner, typical.passives
    for load in loads:
        nodes = state(typical, load).nodes
        for value in cloads:
            jobs[("tian", load, value)] = (lambda load=load, value=value, nodes=nodes:
                                           tian(design, c, load, value, p, nodes))
        jobs[("step", load, cload)] = lambda load=load, nodes=nodes: step(design, c, load, p, nodes, cload=cload)
        jobs[("psrr", load)] = lambda load=load, nodes=nodes: psrr(design, c, load, p, nodes)
    for value in cloads:
        if value != cload:
            jobs[("step", 0.0, value)] = lambda value=value: step(design, c, 0.0, p, typical.idle.nodes,
                                                                   cload=value)
    # M13 at W and W/4 at every corner
    quarter = quarter_m13(design)
    for cell in prediction.corners:
        for label, variant, states in (("W", design, cell.states), ("W/4", quarter, cell.quarter)):
            nodes = states[f"{WIDTH_LOAD * 1e3:g} mA"].nodes
            jobs[("width", cell.corner.name, label)] = (
                lambda c=cell.corner, p=cell.passives, variant=variant, nodes=nodes:
                tian(variant, c, WIDTH_LOAD, WIDTH_CLOAD, p, nodes))

    # the design without the windup change, and with the earlier attempt instead
    bare = without_windup(design)
    proposal = replace(bare, feedforward=PROPOSAL)
    for cell in prediction.corners:
        for ohms in STARTUP_OHMS:
            jobs[("bare startup", cell.corner.name, ohms)] = (
                lambda c=cell.corner, p=cell.passives, ohms=ohms: startup(bare, c, ohms, p))
            jobs[("proposal startup", cell.corner.name, ohms)] = (
                lambda c=cell.corner, p=cell.passives, ohms=ohms: startup(proposal, c, ohms, p))
    # the slower ramps and the VIN dip, with and without the change
    for cell in prediction.corners:
        for profile in PROFILES:
            for ohms in STARTUP_OHMS:
                for label, variant in (("profile", design), ("bare profile", bare)):
                    jobs[(label, cell.corner.name, profile.name, ohms)] = (
                        lambda c=cell.corner, p=cell.passives, ohms=ohms, variant=variant, profile=profile:
                        startup(variant, c, ohms, p, profile=profile))
    for load in loads:
        for value in cloads:
            jobs[("bare tian", load, value)] = (
                lambda load=load, value=value, nodes=state(typical, load).nodes:
                tian(bare, c, load, value, p, nodes))
    for load in loads:
        jobs[("proposal ramp", load)] = lambda load=load: ramp(proposal, c, load, p)
        for value in cloads:
            jobs[("proposal tian", load, value)] = (
                lambda load=load, value=value, nodes=state(typical, load).nodes:
                tian(proposal, c, load, value, p, nodes))
    folder = Path(tempfile.mkdtemp(prefix="lumploadreg-compare-"))
    try:
        jobs[("small",)] = lambda: _small(prediction, typical, folder)
        with ThreadPoolExecutor(max_workers=workers) as pool:
            keys = list(jobs)
            found = dict(zip(keys, pool.map(lambda key: jobs[key](), keys)))
            samples = {load: tuple(mismatch(design, c, load, p, list(SEEDS), workers)) for load in loads}
    finally:
        shutil.rmtree(folder, ignore_errors=True)

    return Comparison(
        ramps={(k[1], k[2]): v for k, v in found.items() if k[0] == "ramp"},
        startups={(k[1], k[2]): v for k, v in found.items() if k[0] == "startup"},
        linesteps={(k[1], k[2]): v for k, v in found.items() if k[0] == "line"},
        probes={(k[1], k[2]): v for k, v in found.items() if k[0] == "tian"},
        steps={(k[1], k[2]): v for k, v in found.items() if k[0] == "step"},
        small_tau=found[("small",)],
        small_hand=time_constant(replace(design, word_line=SMALL_WORD_LINE), typical.idle, cload, SMALL_CB),
        supplies={k[1]: v for k, v in found.items() if k[0] == "psrr"},
        samples=samples,
        bare_startups={(k[1], k[2]): v for k, v in found.items() if k[0] == "bare startup"},
        bare_probes={(k[1], k[2]): v for k, v in found.items() if k[0] == "bare tian"},
        proposal_startups={(k[1], k[2]): v for k, v in found.items() if k[0] == "proposal startup"},
        proposal_ramps={k[1]: v for k, v in found.items() if k[0] == "proposal ramp"},
        proposal_probes={(k[1], k[2]): v for k, v in found.items() if k[0] == "proposal tian"},
        width_probes={(k[1], k[2]): v for k, v in found.items() if k[0] == "width"},
        profiles={k[1:]: v for k, v in found.items() if k[0] == "profile"},
        bare_profiles={k[1:]: v for k, v in found.items() if k[0] == "bare profile"})


def checks(comparison: Comparison, path: Path = LIMITS) -> list[Check]:
    """The rows that only the core predicts: VOUT and its state, the start-up and the line step."""
    vout_min, vout_max = limit("vout", "min", path), limit("vout", "max", path)
    settle_min, settle_max = settle_band()
    peak_max = limit("startup_peak", "max", path)
    line_max = limit("line_step", "max", path)
    found = []
    for (corner, load), run in comparison.ramps.items():
        where = f"{corner}, {load * 1e3:g} mA"
        found.append(Check("regulating", 1.0 if run.state == "regulating" else 0.0, 1.0, "min", where, ""))
        found.append(Check("vout_low", run.vout, vout_min, "min", where, "V"))
        found.append(Check("vout_high", run.vout, vout_max, "max", where, "V"))
    for (corner, ohms), run in comparison.startups.items():
        where = f"{corner}, {'no load' if ohms is None else f'{ohms / 1e3:g} kOhm'}"
        found.append(Check("startup_peak", run.vout_peak, peak_max, "max", where, "V"))
        found.append(Check("startup_settled_low", run.vout_end, settle_min, "min", where, "V"))
        found.append(Check("startup_settled_high", run.vout_end, settle_max, "max", where, "V"))
    for (corner, load), run in comparison.linesteps.items():
        found.append(Check("line_step", run.dev_mv, line_max, "max", f"{corner}, {load * 1e3:g} mA", "mV"))
    return found
