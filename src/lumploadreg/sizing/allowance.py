# ==============================================================================
# allowance.py   Node-B wiring allowance of the layout
# ==============================================================================

import itertools
import math
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..measure import at_corner
from .spice import CONFIG, LIMITS, ROOT, Corner, SpiceError, configuration, corners, run

# rows that node B sets, with the reserve kept for the rest of the extraction
RESERVES = {"recovery": 3.0, "phase_margin": 2.0, "psrr": 1.0}

# the capacitor drawn at node B for the sensitivities
PROBE_FARADS = 40e-15

# where the probe capacitor's other plate goes; coupling to A, C, Vcn, FB and
# VOUT counts as to VSS, because those nets hold still at 20 MHz
SIDES = ("VSS", "VIN")

# the subcircuits that the benches include, each closed by its own .ends line
TOPS = ("wlreg", "wlreg_probe")


class AllowanceError(ValueError):
    """A row, bench or figure of the allowance is missing or garbled, or a sensitivity cannot be read."""


@dataclass(frozen=True)
class Row:
    """One row that node B moves: its bench, figure, bound and the points it is judged at."""

    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    points: tuple[dict[str, str], ...]
    reserve: float

    def margin(self, value: float) -> float:
        """How far the value lies inside the bound, in the row's unit; negative past it."""
        return value - self.low if self.high is None else self.high - value

    def spoil(self, base: float, wired: float) -> float:
        """How far the wired value moved toward the bound."""
        return self.margin(base) - self.margin(wired)


@dataclass(frozen=True)
class Point:
    """The row's figure at one corner and point, without and with the probe capacitor to each side."""

    row: str
    corner: str
    where: str
    base: float
    wired: dict[str, float]


@dataclass(frozen=True)
class Bound:
    """The wiring at node B that one row allows, at the place that binds it."""

    row: str
    corner: str
    where: str
    value: float
    margin: float
    reserve: float
    per_ff: dict[str, float]

    @property
    def femtofarads(self) -> float:
        """Wiring to VSS that spends the margin less the reserve; infinite where VSS wiring does not spoil it."""
        slope = self.per_ff["VSS"]
        spare = self.margin - self.reserve
        if slope <= 0:
            return math.inf if spare >= 0 else 0.0
        return max(spare, 0.0) / slope


@dataclass(frozen=True)
class Allowance:
    """The node-B wiring budget of the layout from the margins of the schematic."""

    probe: float
    points: tuple[Point, ...]
    bounds: tuple[Bound, ...]

    @property
    def binding(self) -> Bound:
        return min(self.bounds, key=lambda bound: bound.femtofarads)

    @property
    def femtofarads(self) -> float:
        """The wiring to VSS-like nets that node B may gain before one row's reserve is spent."""
        return self.binding.femtofarads

    def holds(self, to_vss: float, to_vin: float) -> bool:
        """Whether extracted wiring in fF, split by the other plate, keeps every reserve at every bound."""
        return all(bound.per_ff["VSS"] * to_vss + bound.per_ff["VIN"] * to_vin <= bound.margin - bound.reserve
                   for bound in self.bounds)


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def rows(path: Path = LIMITS) -> tuple[Row, ...]:
    """The rows of RESERVES as the specification gives them, each at every point of its own grid."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AllowanceError(f"{path}: the specification cannot be read ({error})") from None
    found = []
    for name, reserve in RESERVES.items():
        entries = [entry for entry in table.get("spec", []) if entry.get("name") == name]
        if len(entries) != 1:
            raise AllowanceError(f"{path}: {len(entries)} rows named {name}, expected one")
        entry = entries[0]
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if not bench or not figure:
            raise AllowanceError(f"{path}: row {name} has no figure of the form bench.name")
        low, high = entry.get("min"), entry.get("max")
        if (low is None) == (high is None):
            raise AllowanceError(f"{path}: row {name} needs exactly one of min and max")
        grid = entry.get("at", {})
        names = sorted(grid)
        points = tuple(dict(zip(names, values)) for values in itertools.product(*(grid[key] for key in names)))
        found.append(Row(name, bench, figure, low, high, points or ({},), reserve))
    return tuple(found)


def benches(path: Path = CONFIG) -> dict[str, tuple[Path, tuple[str, ...]]]:
    """Deck and may_fail of every bench of the configuration and the files it includes."""
    try:
        found = [bench for table in configuration(path) for bench in table.get("bench", [])]
    except SpiceError as error:
        raise AllowanceError(str(error)) from None
    if not found or any("name" not in bench or "deck" not in bench for bench in found):
        raise AllowanceError(f"{path}: no bench, or a bench without a name or a deck")
    return {bench["name"]: (ROOT / bench["deck"], tuple(bench.get("may_fail", ()))) for bench in found}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def wired(deck: str, farads: float, side: str) -> str:
    """The deck with a capacitor from node B to the side drawn into every wlreg subcircuit it holds."""
    if side not in SIDES:
        raise AllowanceError(f"side {side!r} is not one of {', '.join(SIDES)}")
    if not (math.isfinite(farads) and farads > 0):
        raise AllowanceError(f"capacitance {farads!r} F is not positive")
    lines, drawn = deck.splitlines(), 0
    out = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".ends" and words[1] in TOPS:
            out.append(f"CWIRE B {side} {farads:.6g}")
            drawn += 1
        out.append(line)
    if not drawn:
        raise AllowanceError("the deck holds no wlreg subcircuit to draw the capacitor into")
    return "\n".join(out) + "\n"


def figure(row: Row, corner: Corner, point: dict[str, str], farads: float = 0.0, side: str = "VSS",
           decks: dict | None = None) -> float:
    """The row's figure at the corner and point, with a capacitor at node B where farads is given."""
    decks = decks or benches()
    if row.bench not in decks:
        raise AllowanceError(f"no bench {row.bench} in the configuration")
    path, may_fail = decks[row.bench]
    text = single(at_corner(path, corner, dict(point, vdd=f"{corner.vdd:g}")))
    if farads:
        text = wired(text, farads, side)
    return run(text, [row.figure], may_fail=may_fail)[row.figure]


def single(deck: str) -> str:
    """The deck with ngspice held to one thread, which the kit's .spiceinit would otherwise raise."""
    lines = deck.splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise AllowanceError(f"the deck holds {len(starts)} .control blocks, expected one")
    lines.insert(starts[0] + 1, "set num_threads=1")
    return "\n".join(lines) + "\n"


def _where(point: dict[str, str]) -> str:
    return " ".join(f"{key}={value}" for key, value in point.items()) or "default"


def measure(config: Path = CONFIG, limits: Path = LIMITS, probe: float = PROBE_FARADS,
            workers: int | None = None) -> Allowance:
    """Every row of RESERVES at every corner and point, bare and with the probe to each side, and the budget."""
    decks = benches(config)
    chosen = rows(limits)
    places = [(row, corner, point) for row in chosen for corner in corners(config) for point in row.points]
    cases = [(place, farads, side) for place in places for farads, side in ((0.0, "VSS"),) +
             tuple((probe, side) for side in SIDES)]
    with ThreadPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        values = list(pool.map(lambda case: figure(case[0][0], case[0][1], case[0][2], case[1], case[2], decks),
                               cases))
    points = []
    for k, (row, corner, point) in enumerate(places):
        base, *sides = values[3 * k: 3 * k + 3]
        points.append(Point(row.name, corner.name, _where(point), base, dict(zip(SIDES, sides))))
    return budget(chosen, tuple(points), probe)


def budget(chosen: tuple[Row, ...], points: tuple[Point, ...], probe: float) -> Allowance:
    """Each row's bound at the place where its margin less the reserve buys the least VSS wiring."""
    if not (math.isfinite(probe) and probe > 0):
        raise AllowanceError(f"probe {probe!r} F is not positive")
    femto = probe * 1e15
    bounds = []
    for row in chosen:
        own = [point for point in points if point.row == row.name]
        if not own:
            raise AllowanceError(f"row {row.name} has no point")
        found = []
        for point in own:
            values = [point.base, *(point.wired.get(side, math.nan) for side in SIDES)]
            if not all(math.isfinite(value) for value in values):
                raise AllowanceError(f"row {row.name} at {point.corner} {point.where}: a figure is missing or not "
                                     "a number")
            slopes = {side: row.spoil(point.base, point.wired[side]) / femto for side in SIDES}
            found.append(Bound(row.name, point.corner, point.where, point.base, row.margin(point.base),
                               row.reserve, slopes))
        bounds.append(min(found, key=lambda bound: (bound.femtofarads, bound.margin)))
    return Allowance(probe, points, tuple(bounds))
