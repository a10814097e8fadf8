# ==============================================================================
# crossings.py   Report of the corner-crossing runs of wlreg
# ==============================================================================

import csv
import math
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from .sizing.spice import LIMITS, ROOT, Corner, SpiceError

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

def _table(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: the configuration cannot be read ({error})") from None


def _chain(path: Path, root: Path) -> list[dict]:
    """The tables of a configuration and of every file it includes, the included first."""
    table = _table(path)
    included = table.get("include", [])
    included = [included] if isinstance(included, str) else included
    return [one for name in included for one in _chain(root / name, root)] + [table]


def rows(path: Path, root: Path = ROOT) -> dict[str, Row]:
    """Every row of the configuration and its includes, by name, less the mismatch rows that make crossings leaves out."""
    found = {}
    for table in _chain(path, root):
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
    named = {entry.get("name") for entry in _table(locked).get("corner", [])}
    result = []
    for entry in (entry for table in _chain(path, root) for entry in table.get("corner", [])):
        if entry.get("name") in named:
            continue
        try:
            result.append(Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"],
                                 entry.get("res", "typ"), entry.get("cap", "typ")))
        except (KeyError, TypeError) as error:
            raise ReportError(f"{path}: a crossing lacks {error}") from None
        except SpiceError as error:
            raise ReportError(f"{path}: {error}") from None
    if not result:
        raise ReportError(f"{path}: no crossing is given")
    if len({corner.name for corner in result}) != len(result):
        raise ReportError(f"{path}: a crossing is named twice")
    return tuple(result)


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def values(path: Path, corners: tuple[Corner, ...], known: dict[str, Row]) -> dict[tuple[str, str], list[float]]:
    """The values of every row at every crossing, from signoff's values.csv of the run."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise ReportError(f"{path}: the values cannot be read ({error})") from None
    if not lines or not {"row", "where", "value"} <= set(lines[0]):
        raise ReportError(f"{path}: no row, where and value columns")
    names = {corner.name for corner in corners}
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
        missing = [corner.name for corner in corners if (row, corner.name) not in found]
        if missing:
            raise ReportError(f"{path}: row {row} has no value at {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def _commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "views", "benches", "signoff"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {head}" + (" with changes to views, benches or signoff" if dirty else "")


def _list_table(widths: str, header: list[str], body: list[list[str]]) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for cells in [header, *body]:
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def _figure(row: Row, value: float) -> str:
    text = f"{value:.{DECIMALS.get(row.unit, 3)}f}"
    return text if row.meets(value) else f"**{text}**"


def document(corners: tuple[Corner, ...], known: dict[str, Row], found: dict[tuple[str, str], list[float]],
             commit: str, day: str) -> str:
    run = sorted({row for row, _ in found})
    summary = [(name, heading) for name, heading in SUMMARY if name in run]
    if not summary:
        raise ReportError("the run holds none of the rows of the summary table")
    lines = ["Corner Crossings", "================", "",
             "1 Run", "-----", "",
             f"Every bench of wlreg was run once at each crossing by ``make crossings``, which calls ``{COMMAND}``, "
             f"on the schematic of wlreg at {commit}, on {day}. The mismatch rows are left out. The crossings are "
             "the corners of signoff/crossings.toml and of signoff/wlreg.toml, which it includes, that the locked "
             "specification does not name. They are given below.", ""]
    lines += _list_table("28 10 14 10 10", ["Crossing", "MOS", "RES, CAP", "VIN (V)", "T (C)"],
                         [[c.name, c.process, c.res if c.res == c.cap else f"{c.res}, {c.cap}", f"{c.vdd:g}",
                           f"{c.temp:g}"] for c in corners])
    lines += ["2 Figures at each Crossing", "--------------------------", "",
              "The worst figure of each row at every crossing is given below, over the row's loads, load "
              "capacitances and ramps. A figure outside its row is set in bold.", ""]
    lines += _list_table(" ".join(["24"] + ["10"] * len(summary)), ["Crossing"] + [h for _, h in summary],
                         [[c.name] + [_figure(known[name], known[name].worst(found[(name, c.name)]))
                                      for name, _ in summary] for c in corners])
    lines += ["3 Every Row", "-----------", "",
              "The worst figure of every row over all crossings is given below, with its place. A stretch row "
              "gates nothing.", ""]
    body, missed = [], []
    for name in run:
        row = known[name]
        worst = {c.name: row.worst(found[(name, c.name)]) for c in corners}
        overall = row.worst(list(worst.values()))
        place = next(c.name for c in corners if worst[c.name] == overall)
        value = worst[place]
        status = "met" if row.meets(value) else "missed"
        if status == "missed" and not row.stretch:
            missed.append(name)
        body.append([name, f"{row.bounds} {row.unit}".strip(), _figure(row, value), place,
                     status + " (stretch)" * row.stretch])
    lines += _list_table("22 20 12 28 14", ["Row", "Bound", "Worst", "Crossing", "Status"], body)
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
    config, table, output = map(Path, argv[1:])
    try:
        corners = crossings(config)
        known = rows(config)
        text = document(corners, known, values(table, corners, known), _commit(), date.today().isoformat())
    except ReportError as error:
        print(f"lumploadreg.crossings: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"lumploadreg.crossings: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
