# ==============================================================================
# test_step_proof.py   The sizing's large-signal step model against wlstep at tt
# ==============================================================================

from concurrent.futures import ThreadPoolExecutor

import pytest

from lumploadreg.sizing.prediction import predict
from lumploadreg.sizing.spice import corners

FIGURES = ["t_recover_ns", "drop_mv", "overshoot_mv"]

# The model's recovery within 40 % of the bench's, and its overshoot within
# 40 % or 3 mV, whichever is larger: at 1 mA the overshoot is a few mV.
SHARE = 0.40
OVERSHOOT_MV = 3.0
LOADS = {"0": 0.0, "1m": 1e-3}
CLOAD = 50e-12

# the bench's parameters at each load, as the rows recovery and recovery_load give them
POINTS = {"0": {}, "1m": {"iload": "1m"}}


@pytest.fixture(scope="module")
def pairs(bench_figures):
    tt = next(corner for corner in corners() if corner.name == "tt")
    with ThreadPoolExecutor(max_workers=3) as pool:
        benches = {label: pool.submit(bench_figures, "wlstep", tt, POINTS[label], FIGURES) for label in LOADS}
        cell = predict(locked=(tt,)).corners[0]
        found = {}
        for label, load in LOADS.items():
            model = cell.step("W", load, CLOAD)
            found[label] = ({"t_recover_ns": model.t_recover * 1e9, "drop_mv": model.drop * 1e3,
                             "overshoot_mv": model.overshoot * 1e3}, benches[label].result())
    for label, (model, bench) in found.items():
        print(f"tt, {label} load: " + ", ".join(f"{name} model {model[name]:.2f} bench {bench[name]:.2f}"
                                                  for name in FIGURES))
    return found


@pytest.mark.parametrize("label", list(LOADS))
def test_the_model_s_recovery_lies_within_40_percent_of_the_bench_s(pairs, label):
    model, bench = pairs[label]
    assert abs(model["t_recover_ns"] / bench["t_recover_ns"] - 1) <= SHARE


@pytest.mark.parametrize("label", list(LOADS))
def test_the_model_s_overshoot_lies_within_40_percent_or_3_mv(pairs, label):
    model, bench = pairs[label]
    bound = max(SHARE * bench["overshoot_mv"], OVERSHOOT_MV)
    assert abs(model["overshoot_mv"] - bench["overshoot_mv"]) <= bound


@pytest.mark.parametrize("label", list(LOADS))
def test_the_bench_ran_regulating_and_inside_its_window(pairs, label):
    """A failing bench figure would read the 500 ns window and pass no comparison by chance."""
    _, bench = pairs[label]
    assert 0 < bench["t_recover_ns"] < 500 and bench["drop_mv"] > 0
