# ==============================================================================
# test_sizing_compare.py   Supply rejection, offset and core checks against ngspice
# ==============================================================================

import math
import statistics

import pytest

from lumploadreg.sizing.comparison import SEEDS, Comparison, checks
from lumploadreg.sizing.core import LineStep, Ramp, Startup, mismatch, psrr
from lumploadreg.sizing.supply import supply

# The closed loop of three nodes leaves out node C, Vcn and the replica's
# path; at no load it gave -44.3 dB at tt against -41.3 dB on the core.
# Within 4 dB a factor of 2 (6 dB) either way fails.
PSRR_TOLERANCE_DB = 4.0

# Forty samples give three sample standard deviations to about 11 % (one
# sigma of the estimate, 1/sqrt(2 x 39)), and the offset model takes the
# current factor as 1/L where the kit's pmos moves 15 % more.  Within 35 %
# the model stays inside three sigma of the estimate plus that error, and a
# factor of 2 either way fails.
OFFSET_TOLERANCE = 0.35


# ------------------------------------------------------------------------------
# Against the core at tt
# ------------------------------------------------------------------------------

def _psrr(typical, state):
    cell = typical.corners[0]
    op = cell.states[state]
    model = supply(typical.design, op, 50e-12).decibels
    core = psrr(typical.design, cell.corner, op.load, cell.passives, op.nodes)
    return model, core


def test_supply_rejection_matches_the_core_at_no_load(typical):
    model, core = _psrr(typical, "0 mA")
    assert abs(model - core) < PSRR_TOLERANCE_DB


def test_supply_rejection_matches_the_core_at_one_milliampere(typical):
    # With Vcn held still, as the model first had it, it lay 5.3 dB over the core here.
    model, core = _psrr(typical, "1 mA")
    assert abs(model - core) < PSRR_TOLERANCE_DB


def test_a_tied_node_b_passes_vin_through_mp_and_its_drain(typical):
    op = typical.corners[0].idle
    found = supply(typical.design, op, 50e-12)
    assert 0.8 < found.share < 0.95
    assert found.decibels < -35
    with pytest.raises(ValueError):
        supply(typical.design, op, 50e-12, hertz=0.0)
    with pytest.raises(ValueError):
        supply(typical.design, op, float("nan"))


@pytest.mark.parametrize("state", ["0 mA", "1 mA"])
def test_offset_matches_forty_seeds_at_tt(typical, state):
    cell = typical.corners[0]
    op = cell.states[state]
    samples = mismatch(typical.design, cell.corner, op.load, cell.passives, list(SEEDS))
    measured = 3 * statistics.stdev(samples)
    assert cell.offsets[state].total == pytest.approx(measured, rel=OFFSET_TOLERANCE)
    assert abs(statistics.mean(samples) - 2.5) < measured / math.sqrt(len(samples)) + 2e-3


# ------------------------------------------------------------------------------
# Checks on the core's figures
# ------------------------------------------------------------------------------

def _ramp(vout, state="regulating"):
    return Ramp("tt", 0.0, state, vout, 3.3, {"B": 2.7}, 45e-6, 0.0, vout, {})


def _startup(peak, end=2.5):
    return Startup("tt", None, peak, 2.7, end, 3.3, 8.0, "regulating")


def _line(deviation):
    return LineStep("tt", 0.0, 2.5, deviation, deviation, deviation, (2.5, 2.5, 2.5))


def _comparison(vout=2.5, state="regulating", peak=2.5, end=2.5, deviation=5.0):
    return Comparison(ramps={("tt", 0.0): _ramp(vout, state)}, startups={("tt", None): _startup(peak, end)},
                      linesteps={("tt", 0.0): _line(deviation)}, probes={}, steps={}, small_tau=1e-7,
                      small_hand=1e-7, supplies={}, samples={0.0: (2.49, 2.5, 2.51)}, bare_startups={},
                      bare_probes={}, proposal_startups={},
                      proposal_ramps={}, proposal_probes={}, width_probes={})


def _failed(comparison):
    return sorted(check.name for check in checks(comparison) if not check.passed)


def test_a_sound_core_meets_every_check():
    assert _failed(_comparison()) == []


@pytest.mark.parametrize("changes, name", [
    ({"vout": 2.4249}, "vout_low"), ({"vout": 2.5751}, "vout_high"),
    ({"state": "latched"}, "regulating"), ({"peak": 2.5751}, "startup_peak"),
    ({"end": 2.4249}, "startup_settled_low"), ({"end": 2.5751, "peak": 2.5751}, "startup_settled_high"),
    ({"deviation": 75.01}, "line_step")])
def test_just_past_each_bound_fails(changes, name):
    assert name in _failed(_comparison(**changes))


@pytest.mark.parametrize("changes", [{"vout": 2.4251}, {"vout": 2.5749}, {"peak": 2.5749}, {"deviation": 74.99}])
def test_just_inside_each_bound_passes(changes):
    assert _failed(_comparison(**changes)) == []


def test_spread_is_three_sample_deviations():
    mean, spread = _comparison().spread(0.0)
    assert mean == pytest.approx(2.5)
    assert spread == pytest.approx(3 * 0.01)
