# ==============================================================================
# make_regulating.py   Writes regulating.inc, the nodeset of the regulating state
# ==============================================================================

"""Usage: make_regulating.py

Writes benches/regulating.inc, which the benches that start from an
operating point (loop, psrr, wlstep) include.  Every net of wlreg but its
ports, and VOUT, is read at the end of the dc bench's VIN ramp at each
corner of the configuration, at no load and at 1 mA, and its nodeset is the plane through
those values in vdd and iload that least squares gives.  A deck sees neither
the corner's process nor its temperature, so the plane is the nearest a
plain deck can follow each corner."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lumploadreg.design import wlreg
from lumploadreg.powerup import NODES, powerup
from lumploadreg.sizing.spice import corners

HERE  = Path(__file__).parent
LOADS = (0.0, 1e-3)

# NFF has no path to any other net but the diodes MD1 and MD2, which carry
# far under a picoampere at zero bias at -40 C.  ngspice's Newton cannot
# place such a node and falls back on a transient.  rshunt puts 1 TOhm from
# every net to ground, which stands for the junction leakage of the diodes'
# NFF diffusions, so NFF settles where MD2 passes it, a few tenths of a volt
# under FB.
SHUNT = ".option rshunt=1e12"


def plane(points: list[tuple[float, float, dict[str, float]]]) -> dict[str, tuple[float, float, float, float]]:
    """Each net as a + b vdd + c iload, by least squares, with the largest misfit in volts."""
    inputs = np.array([[1.0, vdd, load] for vdd, load, _ in points])
    fitted = {}
    for net in NODES:
        values = np.array([nodes[net] for _, _, nodes in points])
        solution, *_ = np.linalg.lstsq(inputs, values, rcond=None)
        misfit = float(np.max(np.abs(inputs @ solution - values)))
        fitted[net] = (*(float(term) for term in solution), misfit)
    return fitted


def nodeset(net: str, a: float, b: float, c: float) -> str:
    node = "vout" if net == "VOUT" else f"xdut.{net.lower()}"
    terms = f"{a:.4f} {'-' if b < 0 else '+'} {abs(b):.4f}*vdd {'-' if c < 0 else '+'} {abs(c):.2f}*iload"
    return f".nodeset v({node})={{{terms}}}"


def main() -> None:
    design = wlreg()
    jobs = [(corner, load) for corner in corners() for load in LOADS]
    with ThreadPoolExecutor() as pool:
        ends = list(pool.map(lambda job: powerup(design, *job), jobs))
    points = [(corner.vdd, load, end.nodes) for (corner, load), end in zip(jobs, ends)]
    fitted = plane(points)
    lines = ["* written by benches/make_regulating.py from the end of the dc ramp at every corner",
             "* of the configuration, no load and 1 mA, each net fitted in vdd and iload; do not edit", SHUNT]
    lines += [nodeset(net, a, b, c) for net, (a, b, c, _) in fitted.items()]
    (HERE / "regulating.inc").write_text("\n".join(lines) + "\n")
    worst = max(fitted, key=lambda net: fitted[net][3])
    print(f"regulating.inc: {len(fitted)} nets, largest misfit {fitted[worst][3] * 1e3:.1f} mV at {worst}",
          file=sys.stderr)


if __name__ == "__main__":
    main()
