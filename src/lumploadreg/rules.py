# ==============================================================================
# rules.py   Substrate-tie distance and wide-metal spacing on GDS
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .gdsread import CheckError, centre, layer, read_drawn
from .tech import Kit, kit as default_kit

# corners of the polygon that stands in for the circle of the tie distance;
# a multiple of 4 keeps the axis points exact, and the chord error at 20 um
# is under 0.1 nm
CIRCLE_POINTS = 1024

# steps across each far N+ part at which its distance is sampled
SAMPLES = 40


@dataclass(frozen=True)
class Violation:
    """One place where a layout breaks an own rule, with the measured value in nm."""

    cell: str
    rule: str
    at: tuple[float, float]
    measured: float
    limit: int
    what: str

    def __str__(self) -> str:
        value = f"{self.measured / 1000:.3f} um"
        return (f"{self.cell}: {self.rule} at ({self.at[0] / 1000:.3f}, {self.at[1] / 1000:.3f}) um, "
                f"{self.what.format(value=value)}, limit {self.limit / 1000:.3f} um")


@dataclass(frozen=True)
class Spacing:
    """A wide-line spacing rule: space below `space` beside a line wider than `width` over a run above `run`."""

    rule: str
    layer: str
    space: str
    width: str
    run: str


SPACINGS = (
    Spacing("M1.e", "Metal1", "M1_e", "M1_e_w", "M1_e_cr"),
    Spacing("M1.f", "Metal1", "M1_f", "M1_f_w", "M1_f_cr"),
    *(Spacing(f"M{n}.e", f"Metal{n}", "Mn_e", "Mn_e_w", "Mn_e_cr") for n in range(2, 6)),
    *(Spacing(f"M{n}.f", f"Metal{n}", "Mn_f", "Mn_f_w", "Mn_f_cr") for n in range(2, 6)),
    Spacing("TM2.bR", "TopMetal2", "TM2_bR", "TM2_bR_w", "TM2_bR_cr"),
)


# ------------------------------------------------------------------------------
# Substrate-tie distance (LU.b)
# ------------------------------------------------------------------------------

def distance_to(point: db.Point, polygons: list[db.Polygon]) -> float:
    """Euclidean distance in nm from a point to the nearest polygon, 0 inside one."""
    best = math.inf
    for polygon in polygons:
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            best = min(best, _segment_distance(point, edge))
    return best


def _segment_distance(point: db.Point, edge: db.Edge) -> float:
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
    return math.hypot(point.x - edge.p1.x - t * dx, point.y - edge.p1.y - t * dy)


def tie_areas(layout: db.Layout, top: db.Cell, kit: Kit) -> tuple[db.Region, db.Region]:
    """N+ Activ outside every n-well, and the pSD substrate ties, as the kit's deck derives them."""
    activ = layer(layout, top, kit, "Activ.drawing")
    implant = layer(layout, top, kit, "pSD.drawing")
    outside = layer(layout, top, kit, "NWell.drawing") + layer(layout, top, kit, "PWell.block")
    nplus = (activ - implant - layer(layout, top, kit, "nSD.block")) - outside
    ties = (activ & implant) - outside
    return nplus, ties


def tie_problems(gds: Path, kit: Kit | None = None) -> list[Violation]:
    """Every part of an N+ area outside an n-well farther than LU_b from a substrate tie.

    The part left over is found exactly (the ties grown by a fine circle), and
    its distance is that of its farthest corner.
    """
    kit = kit or default_kit()
    layout, top = read_drawn(gds)
    limit = kit.deck_rule("LU_b")
    nplus, ties = tie_areas(layout, top, kit)
    if nplus.is_empty():
        return []
    if ties.is_empty():
        return [Violation(top.name, "LU.b", centre(piece.bbox()), math.inf, limit,
                          "N+ area with no substrate tie in the cell") for piece in nplus.each()]

    circle = db.Polygon([db.Point(round(limit * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(limit * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(db.Region(tie).minkowski_sum(circle))
    polygons = list(ties.each())
    problems = []
    for piece in (nplus - reach.merged()).each():
        distance, point = farthest(piece, polygons)
        problems.append(Violation(top.name, "LU.b", (point.x, point.y), distance, limit,
                                  "N+ area {value} from the nearest substrate tie"))
    return problems


def farthest(piece: db.Polygon, polygons: list[db.Polygon]) -> tuple[float, db.Point]:
    """The largest distance from the polygons over the corners of a piece and a grid across it.

    Between two ties the farthest point can lie inside the piece, and the
    grid finds it to within one step, a fortieth of the piece's longer side.
    """
    box = piece.bbox()
    step = max(1, max(box.width(), box.height()) // SAMPLES)
    points = list(piece.each_point_hull())
    points += [point for i in range(box.width() // step + 1) for j in range(box.height() // step + 1)
               if piece.inside(point := db.Point(box.left + i * step, box.bottom + j * step))]
    distances = [distance_to(point, polygons) for point in points]
    k = max(range(len(points)), key=lambda k: distances[k])
    return distances[k], points[k]


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def projection(edge: db.Edge, other: db.Edge) -> float:
    """Length of the part of other's span that edge covers when projected onto other, in nm."""
    dx, dy = other.p2.x - other.p1.x, other.p2.y - other.p1.y
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ends = sorted(((p.x - other.p1.x) * dx + (p.y - other.p1.y) * dy) / length for p in (edge.p1, edge.p2))
    return max(0.0, min(ends[1], length) - max(ends[0], 0.0))


def spacing_problems(gds: Path, kit: Kit | None = None) -> list[Violation]:
    """Every space under a wide-line rule beside a line wider than its width over a run above its run.

    Spaces are found between all edges of the layer (shielded, notches
    included), and a pair counts when the part of one edge that lies on a
    wide line covers more than the run of the other.
    """
    kit = kit or default_kit()
    layout, top = read_drawn(gds)
    problems = []
    for spacing in SPACINGS:
        metal = layer(layout, top, kit, f"{spacing.layer}.drawing")
        if metal.is_empty():
            continue
        space, width, run = (kit.deck_rule(name) for name in (spacing.space, spacing.width, spacing.run))
        if width % 2:
            raise CheckError(f"{gds}: {spacing.rule} width {width} nm is odd, so no sizing selects lines wider than it")
        half = width // 2
        wide_edges = metal.sized(-half).sized(half).edges()
        found = {}
        for pair in metal.space_check(space, False, db.Metrics.Projection, None, run + 1, None).each():
            sides = ((pair.first, pair.second), (pair.second, pair.first))
            if any(projection(part, other) > run
                   for edge, other in sides for part in (db.Edges([edge]) & wide_edges).each()):
                key = tuple(sorted((str(pair.first), str(pair.second))))
                found[key] = pair
        for pair in found.values():
            problems.append(Violation(top.name, spacing.rule, centre(pair.bbox()), pair.distance(), space,
                                      f"{spacing.layer} space beside a line wider than {width / 1000:g} um is {{value}}"))
    return problems


def worst(violations: list[Violation]) -> dict[str, Violation]:
    """The worst place of each rule: the farthest tie distance, the smallest space."""
    chosen: dict[str, Violation] = {}
    for violation in violations:
        held = chosen.get(violation.rule)
        if violation.rule == "LU.b":
            if held is None or violation.measured > held.measured:
                chosen[violation.rule] = violation
        elif held is None or violation.measured < held.measured:
            chosen[violation.rule] = violation
    return chosen
