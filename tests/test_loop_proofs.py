# ==============================================================================
# test_loop_proofs.py   Hand P2, the main-loop zero and the three-node margin against loop
# ==============================================================================

import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lumploadreg.design import wlreg
from lumploadreg.sizing.loop import margin, network
from lumploadreg.sizing.operating import solve
from lumploadreg.sizing.spice import corners

ROOT = Path(__file__).resolve().parents[1]

# eq. (4) and the zero within 40 % of the bench, the three-node margin within 10 deg
SHARE = 0.40
DEGREES = 10.0

# the points of the proofs, at tt: (load in A, CL in F) and the bench's parameters
POINTS = {"no load, 50 pF": (0.0, 50e-12, {"cload": "50p", "iload": "0"}),
          "1 mA, 20 pF": (1e-3, 20e-12, {"cload": "20p", "iload": "1m"})}

# Eq. (4) puts the crossover at 3.0 MHz at no load and 50 pF, 43 % over the
# 2.1 MHz that the block crosses at; the sized core of the sizing crosses at
# 2.3 MHz, and the three-node model's own crossover is 3.2 MHz.  The term that
# lowers the crossing was not found (the node C pole, the replica's path and
# the coupling of node B to Vcn move the phase, not |T| at 3 MHz): a listed miss.
P2_MISS = "listed miss: eq. (4) lies 43 % over the block's crossover at tt, no load, 50 pF"


def may_fail() -> tuple[str, ...]:
    benches = tomllib.loads((ROOT / "signoff" / "wlreg.toml").read_text())["bench"]
    return tuple(next(bench for bench in benches if bench["name"] == "loop")["may_fail"])


@pytest.fixture(scope="module")
def points(bench_figures):
    """The bench and the three-node network at each point, gm from the sizing's operating point at tt."""
    tt = next(corner for corner in corners() if corner.name == "tt")
    design = wlreg()
    names = ["pm_deg", "ugf_mhz", "gain_db"]
    with ThreadPoolExecutor(max_workers=4) as pool:
        benches = {label: pool.submit(bench_figures, "loop", tt, params,
                                      names + (["fzero_mhz"] if load == 0 else []), may_fail())
                   for label, (load, _, params) in POINTS.items()}
        states = {load: pool.submit(solve, design, tt, load) for load in {0.0, 1e-3}}
        found = {}
        for label, (load, cload, _) in POINTS.items():
            model = network(design, states[load].result(), cload)
            found[label] = (model, margin(model), benches[label].result())
    for label, (model, loop, bench) in found.items():
        print(f"tt, {label}: P2 {model.p2 / 1e6:.3f} MHz against ugf {bench['ugf_mhz']:.3f} MHz, "
              f"zero {model.zero / 1e6:.3f} MHz against {bench.get('fzero_mhz', float('nan')):.3f} MHz, "
              f"margin {loop.phase_margin:.2f} deg against {bench['pm_deg']:.2f} deg")
    return found


@pytest.mark.xfail(strict=True, reason=P2_MISS)
def test_hand_p2_of_eq_4_against_the_bench_s_crossover(points):
    model, _, bench = points["no load, 50 pF"]
    assert abs(model.p2 / 1e6 / bench["ugf_mhz"] - 1) <= SHARE


def test_the_main_loop_zero_against_the_bench_s(points):
    model, _, bench = points["no load, 50 pF"]
    assert bench["fzero_mhz"] > 0
    assert abs(model.zero / 1e6 / bench["fzero_mhz"] - 1) <= SHARE


@pytest.mark.parametrize("label", list(POINTS))
def test_the_three_node_margin_against_the_bench_s(points, label):
    _, loop, bench = points[label]
    assert bench["pm_deg"] > 0
    assert abs(loop.phase_margin - bench["pm_deg"]) <= DEGREES
