# ==============================================================================
# structure.py   Closed guard rings and resistor row dummies
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .gdsread import Nets, centre, layer, read_drawn, straight_units
from .tech import Kit, kit as default_kit

# A gap between two units of one row wider than this many times the row's
# smallest gap starts a new row, so arrays placed side by side stay apart.
ROW_BREAK = 3


@dataclass(frozen=True)
class Fault:
    """One structural fault of a layout, with its place in nm."""

    cell: str
    at: tuple[float, float]
    what: str

    def __str__(self) -> str:
        return f"{self.cell}: {self.what} at ({self.at[0] / 1000:.3f}, {self.at[1] / 1000:.3f}) um"


@dataclass(frozen=True)
class Ring:
    """A closed tap loop, its kind and the region inside it."""

    tap: str
    loop: db.Polygon
    inside: db.Region



# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

def rings(layout: db.Layout, top: db.Cell, kit: Kit) -> tuple[list[Ring], list[Fault]]:
    """Closed tap loops of a cell, and a fault for every tap that is bent but not closed.

    A tap is an Activ piece that no gate crosses, ptap where pSD reaches it
    (and then it must cover it whole) and ntap inside an n-well. A closed
    ring is one such piece with exactly one hole, and the Metal1 over it must
    be one closed loop as well.
    """
    activ = layer(layout, top, kit, "Activ.drawing")
    gates = layer(layout, top, kit, "GatPoly.drawing")
    implant = layer(layout, top, kit, "pSD.drawing")
    well = layer(layout, top, kit, "NWell.drawing")
    metal = layer(layout, top, kit, "Metal1.drawing")
    found, faults = [], []
    for piece in activ.not_interacting(gates).each():
        alone = db.Region(piece)
        if not (alone & implant).is_empty():
            tap = "ptap"
        elif (alone - well).is_empty():
            tap = "ntap"
        else:
            continue
        where = centre(piece.bbox())
        if tap == "ptap" and not (alone - implant).is_empty():
            faults.append(Fault(top.name, where, "ring implant: part of a ptap ring lacks pSD, so it is N+ there"))
            continue
        holes = piece.holes()
        if holes == 0:
            if not piece.is_box():
                faults.append(Fault(top.name, where, f"ring open: {tap} Activ is bent but encloses nothing"))
            continue
        if holes > 1:
            faults.append(Fault(top.name, where, f"ring open: {tap} Activ has {holes} holes, not one loop"))
            continue
        cover = (metal & alone).merged()
        loops = list(cover.each())
        if len(loops) != 1 or loops[0].holes() != 1:
            faults.append(Fault(top.name, where, f"ring open: Metal1 over the {tap} ring is {len(loops)} pieces "
                                                 f"with {sum(p.holes() for p in loops)} holes, not one loop"))
            continue
        hole = db.Polygon([point for point in piece.each_point_hole(0)])
        found.append(Ring(tap, piece, db.Region(hole)))
    return found, faults


def devices(layout: db.Layout, top: db.Cell, kit: Kit) -> list[tuple[str, str, db.Region]]:
    """Every nmos and pmos channel and rppd body, with the tap its ring needs."""
    activ = layer(layout, top, kit, "Activ.drawing")
    well = layer(layout, top, kit, "NWell.drawing")
    found = []
    for channel in (activ & layer(layout, top, kit, "GatPoly.drawing")).each():
        alone = db.Region(channel)
        found.append(("pmos channel", "ntap", alone) if (alone - well).is_empty() else ("nmos channel", "ptap", alone))
    for body in layer(layout, top, kit, "PolyRes.drawing").each():
        found.append(("rppd body", "ptap", db.Region(body)))
    return found


def ring_faults(gds: Path, kit: Kit | None = None) -> list[Fault]:
    """Every open ring, and every device that lies in no closed ring of the tap it needs."""
    kit = kit or default_kit()
    layout, top = read_drawn(gds)
    closed, faults = rings(layout, top, kit)
    for kind, tap, device in devices(layout, top, kit):
        if not any(ring.tap == tap and (device - ring.inside).is_empty() for ring in closed):
            faults.append(Fault(top.name, centre(device.bbox()),
                                f"ring open or missing: {kind} lies in no closed {tap} ring"))
    return faults


# ------------------------------------------------------------------------------
# Resistor rows
# ------------------------------------------------------------------------------

def resistor_units(layout: db.Layout, top: db.Cell, kit: Kit, gds: Path) -> list[tuple[db.Box, tuple, tuple]]:
    """Body box, the nets of both heads and their labels of every straight rppd unit, at any depth."""
    nets = Nets(layout, top, kit)
    return [(body, ends, tuple("/".join(sorted(nets.names(end))) or "an unlabelled net" for end in ends))
            for body, ends, _ in straight_units(layout, top, nets, kit, gds, below=True)]


def rows(units: list) -> list[list]:
    """Units grouped into rows: the same body height span, split at wide gaps, west to east."""
    lines: dict[tuple[int, int], list] = {}
    for unit in units:
        lines.setdefault((unit[0].bottom, unit[0].top), []).append(unit)
    found = []
    for line in lines.values():
        line.sort(key=lambda unit: unit[0].left)
        gaps = [b[0].left - a[0].right for a, b in zip(line, line[1:])]
        smallest = min(gaps) if gaps else 0
        row = [line[0]]
        for gap, unit in zip(gaps, line[1:]):
            if gap > ROW_BREAK * max(smallest, 1):
                found.append(row)
                row = []
            row.append(unit)
        found.append(row)
    return found


def dummy_faults(gds: Path, kit: Kit | None = None) -> list[Fault]:
    """Every resistor row whose west or east end unit is not a dummy with both heads on one net."""
    kit = kit or default_kit()
    kit.library()
    layout, top = read_drawn(gds)
    faults = []
    for row in rows(resistor_units(layout, top, kit, gds)):
        for end, unit in (("west", row[0]), ("east", row[-1])):
            body, ends, labels = unit
            if ends[0] != ends[1]:
                faults.append(Fault(top.name, centre(body),
                                    f"dummy missing: the {end} end of a row of {len(row)} rppd units is a unit "
                                    f"from {labels[0]} to {labels[1]}"))
    return faults


def structure_faults(gds: Path, kit: Kit | None = None) -> list[Fault]:
    """Every open ring and every resistor row end without a dummy."""
    kit = kit or default_kit()
    return ring_faults(gds, kit) + dummy_faults(gds, kit)
