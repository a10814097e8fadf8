# ==============================================================================
# test_loop_proofs.py   Hand and fitted loop figures against the loop bench
# ==============================================================================

import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from lumploadreg.design import wlreg
from lumploadreg.measure import at_corner
from lumploadreg.sizing.loop import margin, network, node_b
from lumploadreg.sizing.loopfit import fit, hand_crossover
from lumploadreg.sizing.operating import solve
from lumploadreg.sizing.spice import corners, run

ROOT = Path(__file__).resolve().parents[1]

# eq. (4) and the zero within 40 % of the bench, the three-node margin within 10 deg
SHARE = 0.40
DEGREES = 10.0

# the points of the proofs, at tt: (load in A, CL in F) and the bench's parameters
POINTS = {"no load, 50 pF": (0.0, 50e-12, {"cload": "50p", "iload": "0"}),
          "1 mA, 20 pF": (1e-3, 20e-12, {"cload": "20p", "iload": "1m"})}

# Eq. (4) puts P2 at 3.0 MHz at no load and 50 pF.  With Cvcn of 1 pF the
# block crossed at 2.1 MHz and eq. (4) lay 42 % over it, a listed miss; Vcn's
# ripple through M13 lowered the crossing, and with Cvcn of 2 pF the block
# crosses at 2.3 MHz, 32 % under eq. (4).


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


# ------------------------------------------------------------------------------
# Fitted P2 and the hand crossover
# ------------------------------------------------------------------------------
# The probe at SENSE opens the fast path through Cc and M13 together with the
# main loop, so the fitted poles of T are those of node B, OUT and node A.
# Eq. (4) is the second pole of the main loop once the fast path is closed,
# gain / (D(s) + gain s/wz), which the fit's split gives.
#
# Above the poles of node B and OUT, T(s) = gmp (beta gm1 + s Cc / (1 + s/wA))
# / (s^2 CB CL'), with CL' = CL + Cc + MP's drain and wA node A's pole, so the
# hand crossover is where gmp sqrt((beta gm1)^2 + (w Cc)^2 / (1 + (w/wA)^2))
# = w^2 CB CL'.  Node A's pole, 115 MHz at 1 mA, lowers it by a fifth there.

# the sweep's own crossing against the bench's, and the fit's residual
CROSSING_SHARE = 0.02
RESIDUAL = 0.15

SWEEP = "loop.txt"


def swept(params: dict[str, str], folder: Path, corner) -> tuple[dict[str, float], np.ndarray, np.ndarray]:
    """The loop deck at the corner with T written out once Tian's ratio is formed, its figures and T."""
    lines = at_corner(ROOT / "benches" / "loop.sp", corner, dict(params, vdd=f"{corner.vdd:g}")).splitlines()
    formed = [k for k, line in enumerate(lines) if re.match(r"\s*let\s+tt\s*=", line, re.I)]
    control = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    assert len(formed) == 1 and len(control) == 1, "the loop deck forms tt once in one control block"
    lines.insert(formed[0] + 1, f"wrdata {SWEEP} tt")
    lines.insert(control[0] + 1, "set num_threads=1")
    figures = run("\n".join(lines) + "\n", ["pm_deg", "ugf_mhz", "gain_db"], folder, may_fail())
    values = np.loadtxt(folder / SWEEP, ndmin=2)
    assert values.shape[1] == 3, f"{folder / SWEEP}: {values.shape[1]} columns, expected frequency, real and imaginary"
    return figures, values[:, 0], values[:, 1] + 1j * values[:, 2]


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    """The fit of each point's swept T, eq. (4) from node B's total and the hand crossover, at tt."""
    tt = next(corner for corner in corners() if corner.name == "tt")
    design = wlreg()
    base = tmp_path_factory.mktemp("loopfit")
    with ThreadPoolExecutor(max_workers=2) as pool:
        sweeps = {label: pool.submit(swept, params, base / f"point{k}", tt)
                  for k, (label, (_, _, params)) in enumerate(POINTS.items())}
        states = {load: pool.submit(solve, design, tt, load) for load in {0.0, 1e-3}}
        found = {}
        for label, (load, cload, _) in POINTS.items():
            state = states[load].result()
            figures, hertz, values = sweeps[label].result()
            cb = sum(node_b(state).values())
            gmp, cc = state["MP"].gm, state.passives.cc
            eq4 = gmp * cc / (cb * (cc + cload)) / (2 * math.pi)
            found[label] = (fit(hertz, values), eq4, hand_crossover(network(design, state, cload)), figures)
    for label, (loop, eq4, hand, figures) in found.items():
        print(f"tt, {label}: fit poles {', '.join(f'{pole / 1e6:.4g}' for pole in loop.poles)} MHz, "
              f"zero {loop.zero / 1e6:.3f} MHz, residual {loop.residual:.3f} over {loop.points} points; "
              f"P2 {loop.split[1] / 1e6:.3f} MHz (fast path {loop.fast / 1e6:.3f} MHz) against eq. (4) "
              f"{eq4 / 1e6:.3f} MHz; hand crossover {hand / 1e6:.3f} MHz against ugf {figures['ugf_mhz']:.3f} MHz")
    return found


@pytest.mark.parametrize("label", list(POINTS))
def test_the_fit_follows_the_swept_gain(fitted, label):
    loop, _, _, figures = fitted[label]
    assert figures["ugf_mhz"] > 0
    assert abs(loop.crossover / 1e6 / figures["ugf_mhz"] - 1) <= CROSSING_SHARE
    assert loop.residual <= RESIDUAL


@pytest.mark.parametrize("label", list(POINTS))
def test_eq_4_against_the_fitted_secondary_pole(fitted, label):
    loop, eq4, _, _ = fitted[label]
    assert abs(eq4 / loop.split[1] - 1) <= SHARE


@pytest.mark.parametrize("label", list(POINTS))
def test_the_hand_crossover_against_the_bench_s(fitted, label):
    _, _, hand, figures = fitted[label]
    assert abs(hand / 1e6 / figures["ugf_mhz"] - 1) <= SHARE
