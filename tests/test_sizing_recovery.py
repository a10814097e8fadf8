# ==============================================================================
# test_sizing_recovery.py   Step model, EKV fits and the core's word-line step
# ==============================================================================

import math
from dataclasses import replace

import pytest

from lumploadreg.sizing.comparison import SMALL_CB, SMALL_WORD_LINE, ComparisonError, decay
from lumploadreg.sizing.core import EDGE, EDGE_RISE, driver, step, table
from lumploadreg.sizing.ekv import Ekv, FitError, Sample, fit, thermal
from lumploadreg.sizing.prediction import PredictionError, allowance
from lumploadreg.sizing.recovery import (BAND, WINDOW, Drive, StepError, circuit, drive, figures, fitted,
                                         integrate, settle, time_constant)

UT = thermal(27.0)

# The model left out the body of M13 in Vcn's coupling and keeps the top
# mirror a single pole, and it recovered at tt within 15 % of the core at
# CL 50 pF (21.9 against 25.5 ns at no load, 7.5 against 8.0 ns at 1 mA).
# Within 40 %, as the proofs of the block ask, a factor of 2 either way fails.
RECOVERY_TOLERANCE = 0.4

# The hand time constant leaves out the main loop's zero and MP's curvature
# over the 6 mV drop; it was 126.8 ns against 106.2 ns on the core.  Within
# 35 % of the core a factor of 2 either way fails.
TIME_CONSTANT_TOLERANCE = 0.35


# ------------------------------------------------------------------------------
# EKV
# ------------------------------------------------------------------------------

def test_weak_inversion_falls_one_decade_per_slope_by_hand():
    model = Ekv("n", 1e-6, 0.5, 1.4, 0.0, 0.0, UT)
    low, high = model.current(0.2, 1.0, 0.0, 0.0), model.current(0.2 + 0.01, 1.0, 0.0, 0.0)
    assert math.log(high / low) == pytest.approx(0.01 / (1.4 * UT), rel=0.02)


def test_strong_inversion_is_the_square_law_by_hand():
    model = Ekv("n", 1e-6, 0.5, 1.25, 0.0, 0.0, UT)
    pinch = (1.5 - 0.5) / 1.25
    assert model.current(1.5, 2.0, 0.0, 0.0) == pytest.approx(1e-6 * (pinch / (2 * UT)) ** 2, rel=0.01)


def test_pmos_turns_the_signs():
    n, p = Ekv("n", 1e-6, 0.5, 1.3, 0.1, 0.01, UT), Ekv("p", 1e-6, 0.5, 1.3, 0.1, 0.01, UT)
    assert p.current(3.3 - 1.2, 3.3 - 2.0, 3.3, 3.3) == pytest.approx(n.current(1.2, 2.0, 0.0, 0.0), rel=1e-12)


def test_drain_and_source_swapped_turn_the_current():
    model = Ekv("n", 1e-6, 0.5, 1.3, 0.1, 0.0, UT)
    assert model.current(1.2, 0.1, 0.3, 0.0) == pytest.approx(-model.current(1.2, 0.3, 0.1, 0.0), rel=1e-12)


@pytest.mark.parametrize("channel", ["n", "p"])
def test_fit_finds_the_figures_it_was_made_from(channel):
    truth = Ekv(channel, 2e-6, 0.6, 1.35, 0.2, 0.02, UT)
    sign = 1.0 if channel == "n" else -1.0
    bulk = 0.0 if channel == "n" else 3.3
    points = [(bulk + sign * (0.4 + 0.04 * k), bulk + sign * drain, bulk, bulk) for k in range(25)
              for drain in (1.0, 2.0)]
    samples = [Sample(*point, truth.current(*point)) for point in points]
    found = fit(samples, channel, UT, 0.5)
    for point in points:
        assert found.current(*point) == pytest.approx(truth.current(*point), rel=1e-3)


def test_a_fit_that_misses_a_sample_fails():
    truth = Ekv("n", 2e-6, 0.6, 1.35, 0.2, 0.0, UT)
    points = [(0.4 + 0.04 * k, 2.0, 0.0, 0.0) for k in range(25)]
    samples = [Sample(*point, truth.current(*point)) for point in points]
    samples[12] = replace(samples[12], current=samples[12].current * 2)
    with pytest.raises(FitError, match="misses a sample"):
        fit(samples, "n", UT, 0.5)


def test_too_few_samples_fail():
    with pytest.raises(FitError, match="too few"):
        fit([Sample(1.0, 1.0, 0.0, 0.0, 1e-6)] * 9, "n", UT, 0.5)


@pytest.mark.parametrize("current", [0.0, -1e-6, float("nan"), "1e-6"])
def test_a_garbled_sample_fails(current):
    with pytest.raises(FitError):
        Sample(1.0, 1.0, 0.0, 0.0, current)


def test_a_fit_that_cannot_reach_its_bound_fails():
    # currents that fall and rise again with the gate, which no EKV curve follows
    points = [(0.4 + 0.04 * k, 2.0, 0.0, 0.0) for k in range(25)]
    samples = [Sample(*point, 1e-6 * (1.0 + 50.0 * (k - 12) ** 2 / 144)) for k, point in enumerate(points)]
    with pytest.raises(FitError, match="misses a sample by .* over 0.25"):
        fit(samples, "n", UT, 0.5)


# ------------------------------------------------------------------------------
# Driver table and settling
# ------------------------------------------------------------------------------

def test_driver_table_interpolates_and_turns():
    table_ = Drive((0.0, 1.0, 2.0), (0.0, 1e-3, 1.5e-3))
    assert table_.current(0.5) == pytest.approx(0.5e-3)
    assert table_.current(-1.5) == pytest.approx(-1.25e-3)
    assert table_.current(3.0) == pytest.approx(1.5e-3)


@pytest.mark.parametrize("volts, amperes", [((0.0,), (0.0,)), ((0.0, 1.0), (0.0,)), ((1.0, 0.5), (0.0, 1.0)),
                                            ((0.0, float("inf")), (0.0, 1.0))])
def test_a_bad_driver_table_fails(volts, amperes):
    with pytest.raises(StepError):
        Drive(volts, amperes)


def test_settling_just_inside_and_just_outside_the_band():
    times = [0.0, 10e-9, 20e-9, 30e-9]
    inside = settle(times, [2.4, 2.5 - BAND * 1.01, 2.5 - BAND * 0.99, 2.5], 2.5, BAND, WINDOW)
    assert 10e-9 < inside < 20e-9
    assert settle(times, [2.4, 2.45, 2.47, 2.5 - BAND * 1.001], 2.5, BAND, WINDOW) == WINDOW


def test_settling_takes_an_overshoot_as_well():
    times = [0.0, 10e-9, 20e-9, 30e-9, 40e-9]
    assert settle(times, [2.4, 2.5, 2.5 + BAND * 1.5, 2.51, 2.5], 2.5, BAND, WINDOW) > 20e-9


def test_settling_of_unequal_lists_fails():
    with pytest.raises(StepError):
        settle([0.0, 1.0], [2.5], 2.5, BAND, WINDOW)


def test_decay_of_an_exponential_is_its_time_constant():
    tau = 40e-9
    times = [k * 1e-9 for k in range(300)]
    values = [2.5 - 0.01 * math.exp(-t / tau) for t in times]
    assert decay(times, values, 2.5) == pytest.approx(tau, rel=1e-3)


@pytest.mark.parametrize("values", [[2.5, 2.5, 2.5], [2.49, 2.49, 2.49], [2.4, float("nan"), 2.5]])
def test_a_decay_that_never_happens_fails(values):
    with pytest.raises(ComparisonError):
        decay([0.0, 1e-9, 2e-9], values, 2.5)


# ------------------------------------------------------------------------------
# The model at tt
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def idle(typical):
    return typical.corners[0].idle


@pytest.fixture(scope="module")
def models(typical, idle):
    design = typical.design
    return (tuple(fitted(design[name], idle.corner, idle) for name in ("MP", "M13", "MBN")),
            drive(driver()[0], idle.corner, design.vout.to("V").magnitude))


def test_rest_state_is_still(typical, idle, models):
    fits, table_ = models
    net = circuit(typical.design, idle, *fits, table_, 50e-12, "tt")
    state = net.rest()
    assert state[2] == pytest.approx(typical.design.vref.to("V").magnitude / typical.design.beta)
    trace = integrate(net, 20e-9)
    assert min(trace.states[:, 2]) < state[2] - 0.05
    assert net.slopes(state + [state[2]], False, net.reference(state[4]))[:5] == pytest.approx([0.0] * 5, abs=1.0)


def test_a_fit_at_tt_follows_the_kit_at_the_rest_current(typical, idle, models):
    (mp, m13, _), _ = models
    n = idle.nodes
    assert mp.current(n["B"], n["VOUT"], n["VIN"], n["VIN"]) == pytest.approx(idle.currents["MP"], rel=0.15)
    assert m13.current(n["VCN"], n["B"], n["A"], 0.0) == pytest.approx(idle.currents["M13"], rel=0.15)


def test_a_small_word_line_drops_vout_as_eq_1_does(typical, idle, models):
    fits, table_ = models
    net = circuit(replace(typical.design, word_line="0.1 pF"), idle, *fits, table_, 50e-12, "tt")
    assert figures(net).drop == pytest.approx(0.1 / 50.1 * 2.5, rel=0.2)


def test_allowance_is_where_the_recovery_meets_the_row(typical, idle, models):
    fits, table_ = models
    room = allowance(typical.design, idle, fits, table_, 50e-12, 50e-9)
    assert 0 < room < 1e-12

    def recovered(extra):
        net = circuit(typical.design, idle, *fits, table_, 50e-12, "tt", cb=idle.passives.cb + extra)
        return figures(net).t_recover

    assert recovered(room) <= 50e-9 < recovered(room + 2e-15)


def test_allowance_is_zero_when_the_row_is_already_missed(typical, idle, models):
    fits, table_ = models
    assert allowance(typical.design, idle, fits, table_, 50e-12, 5e-9) == 0.0


def test_a_step_that_was_not_run_is_refused(typical):
    with pytest.raises(PredictionError, match="no step"):
        typical.corners[0].step("W", 0.0, 33e-12)


def test_a_step_with_no_room_to_settle_gives_the_window(typical, idle, models):
    fits, table_ = models
    net = circuit(typical.design, idle, *fits, table_, 50e-12, "tt")
    assert figures(net, window=2e-9).t_recover == 2e-9


# ------------------------------------------------------------------------------
# The model and the hand time constant against the core
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("state", ["0 mA", "1 mA"])
def test_recovery_matches_the_core_at_tt(typical, state):
    cell = typical.corners[0]
    op = cell.states[state]
    core = step(typical.design, cell.corner, op.load, cell.passives, op.nodes)
    model = cell.step("W", op.load, 50e-12)
    assert core.steady
    assert model.t_recover * 1e9 == pytest.approx(core.t_recover_ns, rel=RECOVERY_TOLERANCE)
    assert model.drop * 1e3 == pytest.approx(core.drop_mv, rel=0.1)


def test_hand_time_constant_matches_the_core_at_one_picofarad(typical, tmp_path):
    cell = typical.corners[0]
    design = replace(typical.design, word_line=SMALL_WORD_LINE)
    trace = tmp_path / "small.txt"
    step(design, cell.corner, 0.0, cell.passives, cell.idle.nodes, cb=SMALL_CB, trace=trace)
    data = table(trace)
    start = next(k for k, t in enumerate(data.scale) if t >= EDGE + EDGE_RISE / 2)
    before = max(k for k, t in enumerate(data.scale) if t <= EDGE)
    measured = decay(data.scale[start:], data["v(vout)"][start:], data["v(vout)"][before])
    hand = time_constant(design, cell.idle, 50e-12, SMALL_CB)
    assert hand == pytest.approx(measured, rel=TIME_CONSTANT_TOLERANCE)


def test_time_constant_by_hand(typical):
    cell = typical.corners[0]
    op = cell.idle
    total = sum(cell.node_b().values())
    expected = (50e-12 + 2e-12) * total / (op["MP"].gm * op.passives.cc)
    assert time_constant(typical.design, op, 50e-12) == pytest.approx(expected, rel=1e-12)
    assert time_constant(typical.design, op, 50e-12, 1e-12) > 2 * time_constant(typical.design, op, 50e-12)
