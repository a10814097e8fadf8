# ==============================================================================
# checks.py   Own layout checks on built GDS
# ==============================================================================

import sys
from itertools import combinations
from pathlib import Path

import klayout.db as db

from .tech import DEVICES, Kit, kit as default_kit


class CheckError(RuntimeError):
    """A check that cannot run: the file is missing, unreadable or empty."""


def read_top(gds: Path) -> tuple[db.Layout, db.Cell]:
    if not Path(gds).is_file():
        raise CheckError(f"{gds}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except Exception as error:
        raise CheckError(f"{gds}: unreadable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{gds}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def _region(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

def ring_problems(gds: Path, net: str, kit: Kit | None = None) -> list[str]:
    """A guard ring cell holds one closed tap loop on Activ and on Metal1, labelled net.

    Returns one line for each problem; an empty list is a closed, labelled ring.
    """
    kit = kit or default_kit()
    layout, top = read_top(gds)
    problems = []
    metal = None
    for name in ("Activ.drawing", "Metal1.drawing"):
        region = _region(layout, top, kit.layer(name))
        if region.is_empty():
            raise CheckError(f"{gds}: no {name} shapes in {top.name}")
        polygons = list(region.each())
        holes = [polygon.holes() for polygon in polygons]
        if len(polygons) != 1 or holes[0] != 1:
            where = polygons[0].bbox() if polygons else None
            problems.append(f"{top.name}: {name} is {len(polygons)} pieces with {sum(holes)} holes, "
                            f"not one closed loop (near {where})")
        if name == "Metal1.drawing":
            metal = region

    # label of the ring's net on its metal
    index = layout.find_layer(*kit.layer("Metal1.text"))
    labels = []
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text_string, shape.text_pos))
    on_metal = [text for text, position in labels
                if text == net and metal.interacting(db.Region(db.Box(position, position).enlarged(1, 1))).count()]
    if not on_metal:
        problems.append(f"{top.name}: no label {net} on the ring's Metal1 (labels: {[t for t, _ in labels]})")
    return problems


# ------------------------------------------------------------------------------
# Mirror centroids
# ------------------------------------------------------------------------------

def _polygons(layout: db.Layout, cell: db.Cell, kit: Kit, name: str) -> list[db.Polygon]:
    return list(_region(layout, cell, kit.layer(name)).each())


def _holding(polygons: list[db.Polygon], point: db.Point) -> int | None:
    found = [k for k, polygon in enumerate(polygons) if polygon.inside(point)]
    return found[0] if found else None


def branch_centroids(gds: Path, kit: Kit | None = None) -> dict[str, float]:
    """Mean x of the gate centres of every device stack draining to each net, in nm.

    A stack is a run of devices joined right strip to left strip in Metal1
    without a via. Its far strip must reach exactly one Metal2 track with a
    Metal2 label, which names its drain. A stack whose far strip reaches the
    same track as its near strip is tied off (a dummy) and left out.
    """
    kit = kit or default_kit()

    # The PCell library must be registered before reading, so that device
    # cells come back as PCell variants with their width and length.
    kit.library()
    layout, top = read_top(gds)
    if abs(layout.dbu - 0.001) > 1e-9:
        raise CheckError(f"{gds}: database unit {layout.dbu} um, expected 0.001")
    models = {basic: model for model, basic in DEVICES.items()}

    # devices along the row
    devices = []
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        if cell.basic_name() not in models:
            continue
        where = f"{gds}: {cell.basic_name()} at {instance.trans.disp}"
        parameters = cell.pcell_parameters_by_name() if cell.is_pcell_variant() else {}
        if not all(key in parameters for key in ("w", "l", "ng")) or str(parameters["ng"]) != "1":
            raise CheckError(f"{where} is not a single-finger kit PCell ({parameters or 'no parameters'})")
        if instance.is_complex() or instance.trans.rot != 0 or instance.is_regular_array():
            raise CheckError(f"{where} is rotated, mirrored, scaled or arrayed, not one upright device")
        outline = kit.outline(models[cell.basic_name()], str(parameters["w"]), str(parameters["l"]))
        gate = outline.gate.transformed(instance.trans)
        strips = tuple(strip.transformed(instance.trans) for strip in outline.strips)
        devices.append(((gate.left + gate.right) / 2, strips, where))
    if not devices:
        raise CheckError(f"{gds}: no nmosHV or pmosHV device in {top.name}")
    devices.sort(key=lambda device: device[0])

    # Metal1 pieces and the Metal2 tracks each reaches through Via1
    metal1 = _polygons(layout, top, kit, "Metal1.drawing")
    metal2 = _polygons(layout, top, kit, "Metal2.drawing")
    tracks: dict[int, set[int]] = {}
    for via in _polygons(layout, top, kit, "Via1.drawing"):
        lower, upper = _holding(metal1, via.bbox().center()), _holding(metal2, via.bbox().center())
        if lower is not None and upper is not None:
            tracks.setdefault(lower, set()).add(upper)
    labels: dict[int, set[str]] = {}
    index = layout.find_layer(*kit.layer("Metal2.text"))
    for shape in (top.shapes(index).each() if index is not None else []):
        if shape.is_text():
            track = _holding(metal2, shape.text_pos)
            if track is not None:
                labels.setdefault(track, set()).add(shape.text_string)

    # near and far piece of every device
    near = [_holding(metal1, strips[0].center()) for _, strips, _ in devices]
    far = [_holding(metal1, strips[1].center()) for _, strips, _ in devices]
    if None in near + far:
        raise CheckError(f"{devices[(near + far).index(None) % len(devices)][2]}: a strip lies on no Metal1")

    # stacks followed from the near strip on a track to the far strip on a track
    gates: dict[str, list[float]] = {}
    visited = set()
    for start in range(len(devices)):
        if not tracks.get(near[start]):
            continue
        stack = [start]
        while not tracks.get(far[stack[-1]]):
            following = [k for k in range(len(devices)) if k != stack[-1] and near[k] == far[stack[-1]]]
            if len(following) != 1 or following[0] in stack:
                raise CheckError(f"{devices[stack[-1]][2]}: drain strip reaches no Metal2 track")
            stack.append(following[0])
        visited.update(stack)
        source, drain = tracks[near[start]], tracks[far[stack[-1]]]
        if drain == source:
            continue
        names = set().union(*(labels.get(track, set()) for track in drain))
        if len(drain) != 1 or len(names) != 1:
            raise CheckError(f"{devices[stack[-1]][2]}: drain reaches {len(drain)} Metal2 tracks "
                             f"labelled {sorted(names)}, expected one labelled track")
        gates.setdefault(names.pop(), []).extend(devices[k][0] for k in stack)
    lost = [devices[k][2] for k in range(len(devices)) if k not in visited]
    if lost:
        raise CheckError(f"{lost[0]}: in no stack that starts on a Metal2 track ({len(lost)} such devices)")
    if not gates:
        raise CheckError(f"{gds}: every device in {top.name} is tied off, no branch drains to a track")
    return {net: sum(centres) / len(centres) for net, centres in gates.items()}


def centroid_problems(gds: Path, kit: Kit | None = None) -> list[str]:
    """One line for each pair of branches whose centroids differ by more than one grid step."""
    kit = kit or default_kit()
    centroids = branch_centroids(gds, kit)
    problems = []
    for (first, left), (second, right) in combinations(centroids.items(), 2):
        offset = right - left
        if abs(offset) > kit.grid_nm:
            problems.append(f"{Path(gds).stem}: {first} centroid at {left / 1000:.4f} um, {second} at "
                            f"{right / 1000:.4f} um, offset {offset / 1000:+.4f} um "
                            f"over the {kit.grid_nm} nm grid step")
    return problems


def main(argv: list[str] | None = None) -> int:
    """python -m lumploadreg.checks NET GDS ... prints every ring problem."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m lumploadreg.checks NET GDS ...", file=sys.stderr)
        return 2
    net, files = argv[0], argv[1:]
    failed = False
    for gds in files:
        try:
            problems = ring_problems(Path(gds), net)
        except CheckError as error:
            print(f"error {error}")
            failed = True
            continue
        for line in problems:
            print(f"fail {line}")
        failed = failed or bool(problems)
        if not problems:
            print(f"pass {gds}: one closed ring labelled {net}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
