# ==============================================================================
# make_tt.py   Writes the sizing's figures at tt to tt.json
# ==============================================================================

"""The committed tt.json was written by this script on the sizing of commit
e5348cc, before its numerics moved to numpy and scipy."""

import json
import sys
from pathlib import Path

from lumploadreg.sizing.prediction import CornerPrediction, predict
from lumploadreg.sizing.spice import corners

HERE = Path(__file__).parent


def figures(cell: CornerPrediction) -> dict[str, float]:
    """Every predicted figure of one corner that the fits, solves, integrations and crossings make."""
    found = {}
    for loop in cell.loops:
        where = f"{loop.variant} {loop.load * 1e3:g} mA {loop.cload * 1e12:g} pF"
        found[f"loop {where} phase margin"] = loop.margin.phase_margin
        found[f"loop {where} crossover"] = loop.margin.crossover
        found[f"loop {where} closed phase margin"] = loop.closed.phase_margin
    for case in cell.steps:
        where = f"{case.variant} {case.load * 1e3:g} mA {case.cload * 1e12:g} pF"
        for name in ("drop", "overshoot", "t_recover", "b_low", "vcn_low", "vbn_high", "mp_peak"):
            found[f"step {where} {name}"] = getattr(case.recovery, name)
    for state, supply in cell.supplies.items():
        found[f"supply {state} decibels"] = supply.decibels
    for state, spread in cell.offsets.items():
        found[f"offset {state} total"] = spread.total
    found["time constant"] = cell.time_constant
    found["allowance"] = cell.allowance
    return found


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE / "tt.json"
    typical = predict(locked=tuple(c for c in corners() if c.name == "tt")).corners[0]
    target.write_text(json.dumps(figures(typical), indent=1, sort_keys=True) + "\n")
