# ==============================================================================
# montecarlo.py   Report of the 300-sample mismatch run of VOUT
# ==============================================================================

import csv
import re
import subprocess
import sys
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from .sizing.spice import ROOT, SpiceError, limit

COMMAND = "signoff sim signoff/wlreg.toml dc --schematic --samples 300"
ROW = "vout_mismatch"

# where signoff puts a row's statistic: 'tt iload=0, 3sigma of 300 samples'
WHERE = re.compile(r"^(\S+) iload=(\S+), 3sigma of ([0-9]+) samples$")


class ReportError(ValueError):
    """The values of the run are missing, garbled or incomplete."""


@dataclass(frozen=True)
class Spread:
    """Mean and three sigma of VOUT at one corner and load, from the bounds that signoff printed."""

    corner: str
    load: str
    samples: int
    low: float
    high: float

    @property
    def mean(self) -> float:
        return (self.low + self.high) / 2

    @property
    def three_sigma(self) -> float:
        return (self.high - self.low) / 2


def spreads(path: Path) -> list[Spread]:
    """The mean less and plus three sigma of every corner and load, as signoff's values.csv gives them."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ReportError(f"{path}: the values cannot be read ({error})") from None
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise ReportError(f"{path}: no row, where and value columns")
    bounds: dict[tuple[str, str, int], list[float]] = {}
    for number, row in enumerate(rows, start=2):
        if row["row"] != ROW:
            continue
        found = WHERE.match(row["where"] or "")
        if not found:
            raise ReportError(f"{path}:{number}: {row['where']!r} names no corner, load and sample count")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise ReportError(f"{path}:{number}: {row['value']!r} is not a number") from None
        bounds.setdefault((found.group(1), found.group(2), int(found.group(3))), []).append(value)
    if not bounds:
        raise ReportError(f"{path}: no {ROW} row")
    result = []
    for (corner, load, samples), values in bounds.items():
        if len(values) != 2:
            raise ReportError(f"{path}: {corner} at {load} has {len(values)} bounds, expected the low and the high")
        result.append(Spread(corner, load, samples, min(values), max(values)))
    return result


def worst(found: list[Spread]) -> tuple[Spread, Spread]:
    """The spread that reaches lowest and the one that reaches highest."""
    if not found:
        raise ReportError("no spread to judge")
    return min(found, key=lambda s: s.low), max(found, key=lambda s: s.high)


def commit() -> str:
    """The commit of the tree that a report names, and whether its views, benches or signoff differ."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "views", "benches", "signoff"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {head}" + (" with changes to views, benches or signoff" if dirty else "")


def load_text(load: str) -> str:
    """A load as the bench's parameter gives it, 0 or 1m, in words."""
    return "no load" if load == "0" else load.replace("m", " mA")


def document(found: list[Spread], commit: str, day: str) -> str:
    low_bound, high_bound = limit(ROW, "min"), limit(ROW, "max")
    lowest, highest = worst(found)
    counts = sorted({s.samples for s in found})
    lines = ["Monte Carlo of VOUT", "===================", "",
             "1 Run", "-----", "",
             f"The dc bench was run by ``make mc``, which calls ``{COMMAND}``, on the schematic of wlreg at "
             f"{commit}, on {day}. Each sample powers up from the VIN ramp with the kit's mismatch sections for "
             f"transistors and resistors, on the fixed seeds that signoff gives, at every locked corner and at no "
             f"load and 1 mA. The run gave {' and '.join(map(str, counts))} samples at each point.", "",
             "2 VOUT over Mismatch", "--------------------", "",
             "The mean and three sample standard deviations of VOUT at the end of the ramp are given below, as "
             "signoff printed them for the vout_mismatch row.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 18 8 8 12 12 12 12", "",
             "   * - Corner", "     - Load", "     - Samples", "     - Mean (V)", "     - 3 sigma (mV)",
             "     - Low (V)", "     - High (V)"]
    for s in found:
        lines += [f"   * - {s.corner}", f"     - {load_text(s.load)}", f"     - {s.samples}", f"     - {s.mean:.4f}",
                  f"     - {s.three_sigma * 1e3:.1f}", f"     - {s.low:.4f}", f"     - {s.high:.4f}"]
    held = low_bound <= lowest.low and highest.high <= high_bound
    lines += ["", f"The lowest reach is {lowest.low:.4f} V at {lowest.corner} and {load_text(lowest.load)}, "
                  f"the highest {highest.high:.4f} V at {highest.corner} and {load_text(highest.load)}, against "
                  f"the row's {low_bound:g} to {high_bound:g} V, which the run {'meets' if held else 'misses'}.", ""]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    usage = "usage: python -m lumploadreg.montecarlo VALUES.csv OUTPUT.rst"
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or any(arg.startswith("-") for arg in argv):
        print(usage, file=sys.stderr)
        return 2
    try:
        text = document(spreads(Path(argv[0])), commit(), date.today().isoformat())
    except (ReportError, SpiceError) as error:
        print(f"lumploadreg.montecarlo: {error}", file=sys.stderr)
        return 1
    output = Path(argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"lumploadreg.montecarlo: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
