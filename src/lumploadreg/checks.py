# ==============================================================================
# checks.py   Own layout checks on built GDS
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as db

from .tech import Kit, kit as default_kit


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
