# ==============================================================================
# make_regulating.py   Writes regulating.inc, the nodeset of the regulating state
# ==============================================================================

"""Usage: make_regulating.py

Writes benches/regulating.inc: a .nodeset line for every inner net of wlreg
and for VOUT, at the sizing's operating point at tt and no load.  The
benches that start from an operating point (wlstep) include it, so that
the operating point lands in the regulating state and not in the latched
one of the adaptive bias.  The same values lead the operating point at the
other corners, where the benches check VOUT before they measure."""

from pathlib import Path

from lumploadreg.design import wlreg
from lumploadreg.sizing.operating import solve
from lumploadreg.sizing.spice import corners

HERE = Path(__file__).parent
PORTS = ("VIN", "VSS", "VREF")


def main() -> None:
    tt = next(corner for corner in corners() if corner.name == "tt")
    nodes = solve(wlreg(), tt, 0.0).nodes
    lines = ["* written by benches/make_regulating.py from the sizing's operating point at tt and no load;",
             "* do not edit",
             f".nodeset v(vout)={nodes['VOUT']:.4f}"]
    lines += [f".nodeset v(xdut.{net.lower()})={value:.4f}" for net, value in sorted(nodes.items())
              if net not in PORTS + ("VOUT",)]
    (HERE / "regulating.inc").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
