# ==============================================================================
# crossings.py   Report of the corner-crossing runs of wlreg
# ==============================================================================

import csv
import math
import sys
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from .doc import heading, table
from .montecarlo import commit
from .sizing.spice import LIMITS, ROOT, Corner, SpiceError, configuration, corners

CONFIG = Path("signoff/crossings.toml")
BENCHES = ("dc", "iq", "dropout", "linestep", "startup", "vinramp", "vindip", "wlstep", "psrr", "loop")
COMMAND = "signoff sim signoff/crossings.toml " + " ".join(BENCHES) + " --schematic --samples 0 --corner CROSSINGS"

# rows of the table of every crossing, with their column headings
SUMMARY = (("iq", "IQ (uA)"), ("recovery", "Recovery (ns)"), ("recovery_load", "Recovery 1 mA (ns)"),
           ("phase_margin", "PM (deg)"), ("psrr", "PSRR (dB)"), ("dropout", "Dropout (mV)"),
           ("line_step", "Line step (mV)"), ("vout", "VOUT (V)"))

# decimals of a figure by its unit
DECIMALS = {"uA": 2, "ns": 1, "deg": 2, "dB": 2, "mV": 2, "V": 4}


class ReportError(ValueError):
    """The configuration or the values of the run are missing, garbled or incomplete."""


@dataclass(frozen=True)
class Row:
    """One row of the configuration: its figure and bounds."""

    name: str
    bench: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool = False

    def worst(self, values: list[float]) -> float:
        """The value nearest its bound or farthest past it: the greatest under a max, the least over a min."""
        if not values:
            raise ReportError(f"row {self.name}: no value to judge")
        if self.low is None:
            return max(values)
        if self.high is None:
            return min(values)
        return min(values, key=lambda value: min(value - self.low, self.high - value))

    def meets(self, value: float) -> bool:
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    @property
    def bounds(self) -> str:
        if self.low is None:
            return f"at most {self.high:g}"
        if self.high is None:
            return f"at least {self.low:g}"
        return f"{self.low:g} to {self.high:g}"


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def _configuration(path: Path, root: Path) -> list[dict]:
    try:
        return configuration(path, root)
    except SpiceError as error:
        raise ReportError(str(error)) from None


def rows(path: Path, root: Path = ROOT) -> dict[str, Row]:
    """Every row of the configuration and its includes, by name, less the mismatch rows that make crossings leaves out."""
    found = {}
    for table in _configuration(path, root):
        for entry in table.get("spec", []):
            if entry.get("samples"):
                continue
            low, high = entry.get("min"), entry.get("max")
            if "name" not in entry or (low is None and high is None):
                raise ReportError(f"{path}: a row without a name or a bound ({entry.get('name', '?')})")
            bench = str(entry.get("figure", "")).split(".")[0]
            found[entry["name"]] = Row(entry["name"], bench, entry.get("unit", ""), low, high,
                                       bool(entry.get("stretch")))
    if not found:
        raise ReportError(f"{path}: no row is given")
    return found


def crossings(path: Path, root: Path = ROOT, locked: Path = LIMITS) -> tuple[Corner, ...]:
    """The corners of the configuration and its includes that the locked specification does not name, in order."""
    try:
        named = {corner.name for corner in corners(locked)}
        result = tuple(corner for corner in corners(path, root) if corner.name not in named)
    except SpiceError as error:
        raise ReportError(str(error)) from None
    if not result:
        raise ReportError(f"{path}: no crossing is given")
    return result


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def values(path: Path, chosen: tuple[Corner, ...], known: dict[str, Row]) -> dict[tuple[str, str], list[float]]:
    """The values of every row at every crossing, from signoff's values.csv of the run."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise ReportError(f"{path}: the values cannot be read ({error})") from None
    if not lines or not {"row", "where", "value"} <= set(lines[0]):
        raise ReportError(f"{path}: no row, where and value columns")
    names = {corner.name for corner in chosen}
    found: dict[tuple[str, str], list[float]] = {}
    for number, line in enumerate(lines, start=2):
        words = (line["where"] or "").split()
        if not words or words[0] not in names:
            raise ReportError(f"{path}:{number}: {line['where']!r} names no crossing of the configuration")
        if line["row"] not in known:
            raise ReportError(f"{path}:{number}: {line['row']!r} is no row of the configuration")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise ReportError(f"{path}:{number}: {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: {line['value']!r} is not a finite number")
        found.setdefault((line["row"], words[0]), []).append(value)
    silent = [name for name, row in known.items() if row.bench in BENCHES and not any(r == name for r, _ in found)]
    if silent:
        raise ReportError(f"{path}: no value of {', '.join(silent)}, whose benches make crossings runs")
    for row in {row for row, _ in found}:
        missing = [corner.name for corner in chosen if (row, corner.name) not in found]
        if missing:
            raise ReportError(f"{path}: row {row} has no value at {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def _figure(row: Row, value: float) -> str:
    text = f"{value:.{DECIMALS.get(row.unit, 3)}f}"
    return text if row.meets(value) else f"**{text}**"


def document(chosen: tuple[Corner, ...], known: dict[str, Row], found: dict[tuple[str, str], list[float]],
             commit: str, day: str) -> str:
    run = sorted({row for row, _ in found})
    summary = [(name, title) for name, title in SUMMARY if name in run]
    if not summary:
        raise ReportError("the run holds none of the rows of the summary table")
    lines = heading("Corner Crossings", "=") + heading("1 Run", "-") + [
             f"Every bench of wlreg was run once at each crossing by ``make crossings``, which calls ``{COMMAND}``, "
             f"on the schematic of wlreg at {commit}, on {day}. The mismatch rows are left out. The crossings are "
             "the corners of signoff/crossings.toml and of signoff/wlreg.toml, which it includes, that the locked "
             "specification does not name. They are given below.", ""]
    lines += table(["Crossing", "MOS", "RES, CAP", "VIN (V)", "T (C)"], [28, 10, 14, 10, 10],
                   [[c.name, c.process, c.res if c.res == c.cap else f"{c.res}, {c.cap}", f"{c.vdd:g}",
                     f"{c.temp:g}"] for c in chosen])
    lines += heading("2 Figures at each Crossing", "-") + [
              "The worst figure of each row at every crossing is given below, over the row's loads, load "
              "capacitances and ramps. A figure outside its row is set in bold.", ""]
    lines += table(["Crossing"] + [h for _, h in summary], [24] + [10] * len(summary),
                   [[c.name] + [_figure(known[name], known[name].worst(found[(name, c.name)]))
                                for name, _ in summary] for c in chosen])
    lines += heading("3 Every Row", "-") + [
              "The worst figure of every row over all crossings is given below, with its place. A stretch row "
              "gates nothing.", ""]
    body, missed = [], []
    for name in run:
        row = known[name]
        worst = {c.name: row.worst(found[(name, c.name)]) for c in chosen}
        overall = row.worst(list(worst.values()))
        place = next(c.name for c in chosen if worst[c.name] == overall)
        value = worst[place]
        status = "met" if row.meets(value) else "missed"
        if status == "missed" and not row.stretch:
            missed.append(name)
        body.append([name, f"{row.bounds} {row.unit}".strip(), _figure(row, value), place,
                     status + " (stretch)" * row.stretch])
    lines += table(["Row", "Bound", "Worst", "Crossing", "Status"], [22, 20, 12, 28, 14], body)
    stretched = [name for name in run if known[name].stretch and not all(
        known[name].meets(value) for (row, _), found_values in found.items() if row == name for value in found_values)]
    lines += [("Every row that gates is met at every crossing." if not missed else
               f"The run misses {', '.join(missed)} at one crossing or more.")
              + (f" The stretch rows {', '.join(stretched)} are missed." if stretched else ""), ""]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    usage = ("usage: python -m lumploadreg.crossings corners CONFIG.toml\n"
             "       python -m lumploadreg.crossings report CONFIG.toml VALUES.csv OUTPUT.rst")
    argv = sys.argv[1:] if argv is None else argv
    if not (argv[:1] == ["corners"] and len(argv) == 2 or argv[:1] == ["report"] and len(argv) == 4):
        print(usage, file=sys.stderr)
        return 2
    if argv[0] == "corners":
        try:
            print(",".join(corner.name for corner in crossings(Path(argv[1]))))
        except ReportError as error:
            print(f"lumploadreg.crossings: {error}", file=sys.stderr)
            return 1
        return 0
    config, found, output = map(Path, argv[1:])
    try:
        chosen = crossings(config)
        known = rows(config)
        text = document(chosen, known, values(found, chosen, known), commit(), date.today().isoformat())
    except ReportError as error:
        print(f"lumploadreg.crossings: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"lumploadreg.crossings: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
