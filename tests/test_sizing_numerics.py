# ==============================================================================
# test_sizing_numerics.py   Root finding, integration and figures before and after
# ==============================================================================

import ast
import importlib.util
import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from lumploadreg import cells
from lumploadreg.design import wlreg
from lumploadreg.sizing import ekv, loop, operating, recovery
from lumploadreg.sizing.core import driver
from lumploadreg.sizing.ekv import Ekv, FitError, Sample, fit, thermal
from lumploadreg.sizing.loop import LoopError
from lumploadreg.sizing.prediction import ALLOWANCE_HIGH, ALLOWANCE_STEPS, predict
from lumploadreg.sizing.spice import corners
from lumploadreg.sizing.recovery import BAND, StepError, circuit, drive, fitted, integrate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
UT = thermal(27.0)

# The loops, the supply rejection, the offset and the time constant are the
# same formulas on an operating point that is solved to the same 1e-4 of
# every branch current as before, so they may move by that share (they moved
# by at most 2.3e-5).
OPERATING_SHARE = 1e-4

# The step model's voltages moved by at most 1.1 mV (the overshoot of M13 at
# W/4, 1 mA and 20 pF, where the new fit of M13 has a fifth of the old
# squared error).  2 mV is 8 % of the 25 mV band, so a swapped node or a
# factor of 2 in any drop or overshoot over 4 mV fails.
STEP_VOLTS = 2e-3

# Recovery times and MP's peak moved by at most 0.45 %: the band entry is an
# event on the integrator's own interpolant now, not a line between steps.
# 1 % of a 20 ns recovery is 0.2 ns.
STEP_SHARE = 0.01

# The allowance is searched to ALLOWANCE_HIGH / 2**ALLOWANCE_STEPS; two such
# steps hold the search's resolution on both sides.
ALLOWANCE_RESOLUTION = 2 * ALLOWANCE_HIGH / 2 ** ALLOWANCE_STEPS

# Figures that moved further, with their value after the change and the reason.
# The overshoot of M13 at W/4, 1 mA and 20 pF was 25.18 mV, just over the
# 25 mV band, with the old fit; with the new one it is 24.06 mV, under it, so
# VOUT no longer rings out of the band once more and recovers 3.6 ns sooner.
# The supply model gained Vcn as a node, which it first held still, so
# the rejection of VIN at 20 MHz is 4.7 dB worse at no load and 5.3 dB at 1 mA.
MOVED = {"step W/4 1 mA 20 pF t_recover": 5.2535e-9, "supply 0 mA decibels": -39.6217, "supply 1 mA decibels": -20.0301}


def _figures_of():
    spec = importlib.util.spec_from_file_location("make_tt", CASES / "make_tt.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.figures


# ------------------------------------------------------------------------------
# Figures at tt before and after
# ------------------------------------------------------------------------------

def _tolerance(name: str, value: float) -> float:
    if name == "allowance":
        return ALLOWANCE_RESOLUTION
    if name.startswith("step ") and name.endswith(("t_recover", "mp_peak")):
        return STEP_SHARE * abs(value)
    if name.startswith("step "):
        return STEP_VOLTS
    return OPERATING_SHARE * abs(value)


# tt.json holds the figures of the design of that commit, which the design
# kept until RB took 12 units, the Vcn diodes 5.5 um and the Vcp diode 2.4 um,
# and Cvcn 2 pF on a Vcn stack of two units, so the numerics are held on that
# design, the cvcn cell of two units included.
def _design_then():
    return (replace(wlreg(), bias_units=10, cvcn="1 pF")
            .with_device("MC1", width="1 um", fingers=1, length="4 um")
            .with_device("MC1B", width="1 um", fingers=1, length="4 um")
            .with_device("MC2", length="2 um").with_device("MFC", width="2 um", fingers=1))


@pytest.fixture(scope="module")
def typical_then():
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(operating, "cvcn", lambda: replace(cells.cvcn(), columns=1))
        return predict(_design_then(), locked=tuple(corner for corner in corners() if corner.name == "tt"))


def test_figures_at_tt_before_and_after(typical_then):
    before = json.loads((CASES / "tt.json").read_text())
    after = _figures_of()(typical_then.corners[0])
    assert sorted(after) == sorted(before)

    moved = {name: (before[name], after[name]) for name in before
             if abs(after[name] - before[name]) > _tolerance(name, before[name])}
    assert sorted(moved) == sorted(MOVED), moved
    for name, value in MOVED.items():
        assert after[name] == pytest.approx(value, rel=STEP_SHARE)

    # the recovery that moved is the one whose overshoot crossed the band edge
    overshoot = "step W/4 1 mA 20 pF overshoot"
    assert before[overshoot] > BAND > after[overshoot]


# ------------------------------------------------------------------------------
# Brackets, counts and bounds
# ------------------------------------------------------------------------------

def test_a_root_without_a_sign_change_fails():
    with pytest.raises(StepError, match="node X has no solution between 0 and 1 V"):
        recovery._root(lambda v: v + 1.0, 0.0, 1.0, "node X")


def test_a_root_inside_its_bracket_is_found():
    assert recovery._root(lambda v: v * v - 2.0, 0.0, 2.0, "node X") == pytest.approx(math.sqrt(2), abs=1e-14)


def test_a_root_that_needs_more_iterations_fails(monkeypatch):
    monkeypatch.setattr(recovery, "ROOT_ITERATIONS", 2)
    with pytest.raises(StepError, match="did not converge in 2 iterations"):
        recovery._root(lambda v: math.exp(v) - 1.5, -30.0, 30.0, "node X")


def test_a_crossing_without_a_sign_change_fails():
    with pytest.raises(LoopError, match="no unity crossing"):
        loop._crossing(lambda hertz: complex(2.0, 0.0), 1e3, 1e4)


def test_a_crossing_is_where_a_single_pole_falls_to_one():
    # 100 / (1 + j f / 1 kHz) is one at 1 kHz times sqrt(100^2 - 1)
    at = loop._crossing(lambda hertz: 100 / complex(1, hertz / 1e3), 1e4, 1e6)
    assert at == pytest.approx(1e3 * math.sqrt(100 ** 2 - 1), rel=1e-10)


@pytest.fixture(scope="module")
def tt_circuit(typical):
    op = typical.corners[0].idle
    design = typical.design
    fits = tuple(fitted(design[name], op.corner, op) for name in ("MP", "M13", "MBN"))
    table_ = drive(driver()[0], op.corner, design.vout.to("V").magnitude)
    return circuit(design, op, *fits, table_, 50e-12, "tt")


def test_an_integration_past_its_count_fails_and_at_its_count_passes(tt_circuit):
    needed = integrate(tt_circuit, 20e-9).evaluations
    assert integrate(tt_circuit, 20e-9, evaluations=needed).evaluations == needed
    with pytest.raises(StepError, match=f"more than {needed - 1} evaluations"):
        integrate(tt_circuit, 20e-9, evaluations=needed - 1)


def test_the_band_events_bracket_the_drop(tt_circuit):
    trace = integrate(tt_circuit, 100e-9)
    target = trace.states[0][2]
    low = trace.times[trace.states[:, 2].argmin()]
    assert len(trace.crossings) >= 2
    assert trace.crossings[0] < low < trace.crossings[-1]
    for moment in trace.crossings:
        k = min(range(len(trace.times)), key=lambda i: abs(trace.times[i] - moment))
        assert abs(abs(trace.states[k][2] - target) - BAND) < 5e-3


# ------------------------------------------------------------------------------
# The fit's bound
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def one_sample_off():
    truth = Ekv("n", 2e-6, 0.6, 1.35, 0.2, 0.0, UT)
    points = [(0.4 + 0.04 * k, 2.0, 0.0, 0.0) for k in range(25)]
    found = [Sample(*point, truth.current(*point)) for point in points]
    point = points[12]
    found[12] = Sample(*point, truth.current(*point) * math.exp(0.3))
    model = fit(found, "n", UT, 0.5)
    worst = max(abs(math.log(model.current(s.gate, s.drain, s.source, s.bulk) / s.current)) for s in found)
    return found, worst


def test_a_fit_just_inside_its_bound_passes(monkeypatch, one_sample_off):
    found, worst = one_sample_off
    monkeypatch.setattr(ekv, "FIT_LIMIT", worst * 1.001)
    fit(found, "n", UT, 0.5)


def test_a_fit_just_past_its_bound_fails(monkeypatch, one_sample_off):
    found, worst = one_sample_off
    monkeypatch.setattr(ekv, "FIT_LIMIT", worst * 0.999)
    with pytest.raises(FitError, match="misses a sample"):
        fit(found, "n", UT, 0.5)


def test_a_fit_out_of_evaluations_is_still_held_to_its_bound(monkeypatch, one_sample_off):
    found, _ = one_sample_off
    monkeypatch.setattr(ekv, "FIT_EVALUATIONS", 1)
    with pytest.raises(FitError, match="misses a sample"):
        fit(found, "n", UT, 0.5)


# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

# modules above the sizing, which read its corners, runs and tables
ABOVE_SIZING = {"crossings.py", "measure.py", "montecarlo.py", "oplog.py", "powerup.py"}


def sizing_imports(source: str) -> list[str]:
    """The imports of one module that reach into the sizing package."""
    found = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.ImportFrom):
            name = "." * node.level + (node.module or "")
            if name.lstrip(".").split(".")[0] == "sizing" or "lumploadreg.sizing" in name:
                found.append(name)
            elif node.module is None and any(alias.name == "sizing" for alias in node.names):
                found.append(name + "sizing")
        elif isinstance(node, ast.Import):
            found += [alias.name for alias in node.names if alias.name.startswith("lumploadreg.sizing")]
    return found


def test_no_cell_reaches_into_the_sizing():
    package = ROOT / "src" / "lumploadreg"
    modules = [p for p in package.rglob("*.py") if "sizing" not in p.relative_to(package).parts
               and p.name not in ABOVE_SIZING]
    assert (package / "cells.py") in modules and (package / "design.py") in modules
    assert {p.name: sizing_imports(p.read_text()) for p in modules if sizing_imports(p.read_text())} == {}


@pytest.mark.parametrize("line", ["from .sizing.design import wlreg", "from . import sizing",
                                  "import lumploadreg.sizing.core", "from ..sizing import spice"])
def test_an_import_into_the_sizing_is_seen(line):
    assert sizing_imports(line + "\n")
