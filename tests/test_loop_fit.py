# ==============================================================================
# test_loop_fit.py   Fit of a loop sweep and the hand crossover
# ==============================================================================

import math
from dataclasses import replace

import numpy as np
import pytest

from lumploadreg.sizing.loop import Network, margin
from lumploadreg.sizing.loopfit import (HIGHEST_HZ, MINIMUM_POINTS, OVER, REACH, UNDER, Fit, LoopFitError,
                                        crossing, fit, hand_crossover)

SHARE = 0.05

# gain, zero and poles in Hz: one dominant pole as the model is written, and
# the two low poles of OUT and node B as the probe at SENSE sees wlreg
CASES = {"dominant pole": (1000.0, 0.7e6, (2e3, 3e6, 30e6)),
         "two low poles": (6e4, 0.63e6, (1e3, 22e3, 24e6))}

# a pole far over every band, as the devices' own poles are to the model
LEFTOVER_HZ = 3e9

# the tt network at no load and 50 pF, as the sizing gives it
NO_LOAD = Network(gmp=1.928e-4, gout=1.079e-6, gdiv=4.044e-6, cl=50.03e-12, beta=0.48, gm1=2.169e-5,
                  gm13=2.634e-4, cc=2.413e-12, ca=9.405e-14, gb=2.53e-9, cb=4.697e-13)


def gain(hertz, a0: float, zero: float, poles) -> np.ndarray:
    s = 1j * np.asarray(hertz, dtype=float)
    value = a0 * (1 + s / zero)
    for pole in poles:
        value = value / (1 + s / pole)
    return value


def grid(start: float = 1.0, stop: float = 1e9, per_decade: int = 10) -> np.ndarray:
    return np.logspace(math.log10(start), math.log10(stop), int(round(math.log10(stop / start) * per_decade)) + 1)


# ------------------------------------------------------------------------------
# Recovery
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(CASES))
def test_known_poles_and_zero_come_back(name):
    a0, zero, poles = CASES[name]
    hertz = grid()
    found = fit(hertz, gain(hertz, a0, zero, poles) / (1 + 1j * hertz / LEFTOVER_HZ))
    print(f"{name}: gain {found.gain:.5g}, zero {found.zero:.5g} Hz, poles "
          f"{', '.join(f'{pole:.5g}' for pole in found.poles)} Hz, residual {found.residual:.2g}")
    assert found.band[1] * 10 < LEFTOVER_HZ
    assert abs(found.gain / a0 - 1) <= SHARE
    assert abs(found.zero / zero - 1) <= SHARE
    for pole, known in zip(found.poles, poles):
        assert abs(pole / known - 1) <= SHARE
    assert found.residual < 0.01


def test_poles_come_back_rising_whatever_their_order():
    a0, zero, poles = CASES["dominant pole"]
    hertz = grid()
    rising = fit(hertz, gain(hertz, a0, zero, poles))
    falling = fit(hertz, gain(hertz, a0, zero, poles[::-1]))
    assert rising.poles == pytest.approx(poles, rel=1e-6)
    assert falling.poles == pytest.approx(poles, rel=1e-6)


def test_the_fitted_ratio_follows_the_sweep():
    a0, zero, poles = CASES["two low poles"]
    hertz = grid()
    found = fit(hertz, gain(hertz, a0, zero, poles))
    assert np.allclose(found.ratio(hertz), gain(hertz, a0, zero, poles), rtol=1e-6)
    assert abs(found.ratio([found.crossover])[0]) == pytest.approx(1, rel=0.02)


def _model(a0: float, zero: float, poles) -> Fit:
    return Fit(a0, zero, tuple(poles), 1.0, (1.0, 1.0), MINIMUM_POINTS, 0.0)


def test_the_split_keeps_the_product_of_the_poles():
    # D(s) + gain s/wz keeps D's first and last coefficients
    found = _model(*CASES["two low poles"])
    assert math.prod(found.split) == pytest.approx(math.prod(found.poles), rel=1e-9)
    assert found.split[0] < found.split[1] < found.split[2]


def test_the_split_s_second_pole_is_the_fast_crossing_with_the_higher_pole_far():
    a0, zero, (low, out, _) = CASES["two low poles"]
    found = _model(a0, zero, (low, out, 1e11))
    assert found.fast == pytest.approx(a0 * low * out / zero, rel=1e-12)
    # the quadratic of the two low poles puts the upper root at fast + wp1 + wp2
    assert found.split[1] == pytest.approx(found.fast + low + out, rel=1e-3)


def test_a_higher_pole_near_the_fast_crossing_makes_a_complex_pair():
    found = _model(6435.0, 1.5e6, (27e3, 0.66e6, 160e6))
    assert found.split[1] == pytest.approx(found.split[2], rel=1e-9)
    assert found.split[1] == pytest.approx(math.sqrt(found.fast * found.poles[2]), rel=0.02)


def test_the_network_of_three_nodes_is_of_the_model_s_form():
    hertz = grid()
    found = fit(hertz, np.array([NO_LOAD.ratio(f) for f in hertz]))
    assert found.residual < 1e-6
    assert found.zero == pytest.approx(NO_LOAD.zero, rel=0.05)
    assert found.crossover == pytest.approx(margin(NO_LOAD).crossover, rel=0.01)


# ------------------------------------------------------------------------------
# Crossing of the sweep
# ------------------------------------------------------------------------------

def test_the_first_fall_through_one_is_the_crossing():
    hertz = np.array([1.0, 10.0, 100.0, 1e3, 1e4])
    values = np.array([4.0, 0.5, 2.0, 0.25, 0.1], dtype=complex)
    assert crossing(hertz, values) == pytest.approx(10 ** (math.log(4) / math.log(8)), rel=1e-12)
    values = np.array([4.0, 2.0, 0.5, 0.25, 0.1], dtype=complex)
    assert crossing(hertz, values) == pytest.approx(10 ** (1 + 1 / 2), rel=1e-12)


def test_a_sweep_that_starts_under_one_fails():
    with pytest.raises(LoopFitError, match="starts under one"):
        crossing(np.array([1.0, 10.0]), np.array([1.0, 0.5], dtype=complex))


def test_a_sweep_that_never_crosses_fails():
    hertz = grid()
    with pytest.raises(LoopFitError, match="does not cross"):
        fit(hertz, 1e3 * gain(hertz, 1.0, 1e12, (1e10, 1e11, 1e12)))


# ------------------------------------------------------------------------------
# Garbled sweeps
# ------------------------------------------------------------------------------

def _good():
    a0, zero, poles = CASES["dominant pole"]
    hertz = grid()
    return hertz, gain(hertz, a0, zero, poles)


@pytest.mark.parametrize("garble, message", [
    (lambda h, v: (h, np.where(np.arange(len(v)) == 40, np.nan, v)), "not finite"),
    (lambda h, v: (np.where(np.arange(len(h)) == 90, np.inf, h), v), "not finite"),
    (lambda h, v: (h, np.where(np.arange(len(v)) == 40, 0, v)), "is zero"),
    (lambda h, v: (h[:-1], v), "90 frequencies and 91 values"),
    (lambda h, v: (h[::-1], v), "positive and rising"),
    (lambda h, v: (np.concatenate([[0.0], h[1:]]), v), "positive and rising"),
    (lambda h, v: (h, ["T"] * len(v)), "not numbers"),
    (lambda h, v: (h.reshape(7, 13), v.reshape(7, 13)), "dimensions"),
    (lambda h, v: (h[:1], v[:1]), "two at least"),
])
def test_a_garbled_sweep_fails(garble, message):
    with pytest.raises(LoopFitError, match=message):
        fit(*garble(*_good()))


# ------------------------------------------------------------------------------
# Limits of the band
# ------------------------------------------------------------------------------

def _crossover() -> float:
    return crossing(*_good())


@pytest.mark.parametrize("share, passes", [(0.98, True), (1.02, False)])
def test_the_sweep_must_start_four_decades_under_its_crossover(share, passes):
    hertz, values = _good()
    start = _crossover() / UNDER * share
    kept = hertz > start
    hertz = np.concatenate([[start], hertz[kept]])
    values = np.concatenate([gain([start], *CASES["dominant pole"][:2], CASES["dominant pole"][2]), values[kept]])
    assert crossing(hertz, values) == _crossover()
    if passes:
        fit(hertz, values)
    else:
        with pytest.raises(LoopFitError, match="four decades under"):
            fit(hertz, values)


@pytest.mark.parametrize("share, passes", [(1.02, True), (0.98, False)])
def test_the_sweep_must_end_a_decade_over_its_crossover(share, passes):
    hertz, values = _good()
    stop = _crossover() * OVER * share
    kept = hertz < stop
    hertz = np.concatenate([hertz[kept], [stop]])
    values = np.concatenate([values[kept], gain([stop], *CASES["dominant pole"][:2], CASES["dominant pole"][2])])
    if passes:
        fit(hertz, values)
    else:
        with pytest.raises(LoopFitError, match="a decade over"):
            fit(hertz, values)


@pytest.mark.parametrize("count, passes", [(MINIMUM_POINTS, True), (MINIMUM_POINTS - 1, False)])
def test_the_band_must_hold_the_least_points(count, passes):
    a0, zero, poles = CASES["dominant pole"]
    known = _crossover()
    # points evenly in log frequency inside the band, and one outside each edge
    inside = np.logspace(math.log10(known / UNDER * 1.05), math.log10(known * OVER / 1.05), count)
    hertz = np.concatenate([[known / UNDER / 2], inside, [known * OVER * 2]])
    values = gain(hertz, a0, zero, poles)
    found = crossing(hertz, values)
    assert np.count_nonzero((hertz >= found / UNDER) & (hertz <= found * OVER)) == count
    if passes:
        assert fit(hertz, values).points == count
    else:
        with pytest.raises(LoopFitError, match=f"{count} points"):
            fit(hertz, values)


@pytest.mark.parametrize("share, passes", [(1.02, True), (0.98, False)])
def test_a_dominant_pole_a_decade_under_the_band_is_not_fitted(share, passes):
    # the product of gain and dominant pole holds the crossover in place
    hertz = grid(start=1e-3)
    known = _crossover()
    pole = known / UNDER / REACH * share
    a0 = 1000.0 * 2e3 / pole
    values = gain(hertz, a0, 0.7e6, (pole, 3e6, 30e6))
    assert crossing(hertz, values) == pytest.approx(known, rel=1e-6)
    if passes:
        assert fit(hertz, values).poles[0] == pytest.approx(pole, rel=1e-3)
    else:
        with pytest.raises(LoopFitError, match="pole 1 at .* a decade outside the band"):
            fit(hertz, values)


@pytest.mark.parametrize("share, passes", [(0.98, True), (1.02, False)])
def test_a_higher_pole_a_decade_over_the_band_is_not_fitted(share, passes):
    # the higher pole moves the crossover a little, so it is placed again
    # against the crossover that it gives
    hertz = grid(stop=1e11)
    a0, zero, (low, out, _) = CASES["dominant pole"]
    pole = 1e9
    for _ in range(6):
        values = gain(hertz, a0, zero, (low, out, pole))
        pole = crossing(hertz, values) * OVER * REACH * share
    values = gain(hertz, a0, zero, (low, out, pole))
    assert crossing(hertz, values) * OVER * REACH * share == pytest.approx(pole, rel=1e-6)
    if passes:
        assert fit(hertz, values).poles[2] == pytest.approx(pole, rel=1e-3)
    else:
        with pytest.raises(LoopFitError, match="pole 3 at .* a decade outside the band"):
            fit(hertz, values)


# ------------------------------------------------------------------------------
# Hand crossover
# ------------------------------------------------------------------------------

def test_the_hand_crossover_with_node_a_far_is_the_biquadratic_root():
    network = replace(NO_LOAD, gm13=1e6)
    pole = network.gmp * network.cc / (network.cb * (network.cl + network.cc))
    zero = network.beta * network.gm1 / network.cc
    known = math.sqrt(pole ** 2 / 2 + math.sqrt(pole ** 4 / 4 + pole ** 2 * zero ** 2)) / (2 * math.pi)
    assert hand_crossover(network) == pytest.approx(known, rel=1e-9)


def test_the_hand_crossover_against_the_network_s_own():
    assert hand_crossover(NO_LOAD) == pytest.approx(margin(NO_LOAD).crossover, rel=0.05)


def test_node_a_s_pole_lowers_the_hand_crossover():
    slow = replace(NO_LOAD, gm13=NO_LOAD.gm13 / 10)
    assert hand_crossover(slow) < hand_crossover(NO_LOAD) < hand_crossover(replace(NO_LOAD, gm13=1e6))


@pytest.mark.parametrize("share, passes", [(0.98, True), (1.02, False)])
def test_the_hand_crossover_must_lie_in_its_search(share, passes):
    # with node A far, the crossing sits at gmp Cc / (CB CL') well over the zero
    far = replace(NO_LOAD, gm13=1e40)
    gmp = HIGHEST_HZ * share * 2 * math.pi * far.cb * (far.cl + far.cc) / far.cc
    network = replace(far, gmp=gmp)
    if passes:
        assert hand_crossover(network) == pytest.approx(HIGHEST_HZ * share, rel=1e-6)
    else:
        with pytest.raises(LoopFitError, match="does not fall through one"):
            hand_crossover(network)
