# ==============================================================================
# gdsread.py   GDS reading shared by the own layout checks
# ==============================================================================

from pathlib import Path

import klayout.db as db

from .tech import RESISTORS, Kit


class CheckError(RuntimeError):
    """A check that cannot run: the file is missing, unreadable or empty."""


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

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


def read_drawn(gds: Path) -> tuple[db.Layout, db.Cell]:
    """The top cell of a GDS in 1 nm units, which must hold shapes."""
    layout, top = read_top(gds)
    if abs(layout.dbu - 0.001) > 1e-9:
        raise CheckError(f"{gds}: database unit {layout.dbu} um, expected 0.001")
    if top.bbox().empty():
        raise CheckError(f"{gds}: top cell {top.name} is empty")
    return layout, top


# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

def centre(box: db.Box) -> tuple[float, float]:
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def layer(layout: db.Layout, cell: db.Cell, kit: Kit, name: str) -> db.Region:
    """Merged shapes of a named kit layer in a cell and every cell below it."""
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# routing layers and the vias between them
METALS = ("Metal1", "Metal2", "Metal3")
VIAS = (("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3"))


class Nets:
    """Metal pieces of a top cell joined through vias, with the labels of each net."""

    def __init__(self, layout: db.Layout, top: db.Cell, kit: Kit):
        self.pieces = {metal: list(layer(layout, top, kit, f"{metal}.drawing").each()) for metal in METALS}
        self.parent = {(metal, k): (metal, k) for metal in METALS for k in range(len(self.pieces[metal]))}
        for via, lower, upper in VIAS:
            for cut in layer(layout, top, kit, f"{via}.drawing").each():
                below, above = self.piece(lower, cut.bbox().center()), self.piece(upper, cut.bbox().center())
                if below is not None and above is not None:
                    self.parent[self.root(below)] = self.root(above)
        self.labels: dict[tuple[str, int], set[str]] = {}
        for metal in METALS:
            index = layout.find_layer(*kit.layer(f"{metal}.text"))
            for shape in (top.shapes(index).each() if index is not None else []):
                piece = self.piece(metal, shape.text_pos) if shape.is_text() else None
                if piece is not None:
                    self.labels.setdefault(self.root(piece), set()).add(shape.text_string)

    def piece(self, metal: str, point: db.Point) -> tuple[str, int] | None:
        found = [k for k, polygon in enumerate(self.pieces[metal]) if polygon.inside(point)]
        return (metal, found[0]) if found else None

    def root(self, piece: tuple[str, int]) -> tuple[str, int]:
        while self.parent[piece] != piece:
            self.parent[piece] = self.parent[self.parent[piece]]
            piece = self.parent[piece]
        return piece

    def net(self, point: db.Point) -> tuple[str, int] | None:
        """The net of the Metal1 piece under a point."""
        piece = self.piece("Metal1", point)
        return None if piece is None else self.root(piece)

    def names(self, net: tuple[str, int]) -> set[str]:
        return self.labels.get(net, set())

    def alone(self, net: tuple[str, int]) -> bool:
        """A lone unlabelled Metal1 piece, such as the bridge inside a series stack."""
        members = sum(1 for piece in self.parent if self.root(piece) == net)
        return members == 1 and not self.names(net)


# ------------------------------------------------------------------------------
# Placed devices
# ------------------------------------------------------------------------------

def placed(layout: db.Layout, top: db.Cell, gds: Path, basics: dict[str, str], keys: tuple[str, ...],
           below: bool = False):
    """Upright kit PCell instances whose basic name is in basics, placed in the top cell or at any depth.

    Each member of an instance array comes on its own, with its place in the
    top cell.
    """
    walk = top.begin_instances_rec()
    if not below:
        walk.max_depth = 0
    while not walk.at_end():
        cell = walk.inst_cell()
        if cell.basic_name() in basics:
            trans = walk.trans() * walk.inst_trans()
            where = f"{gds}: {cell.basic_name()} at {trans.disp}"
            parameters = cell.pcell_parameters_by_name() if cell.is_pcell_variant() else {}
            if not all(key in parameters for key in keys):
                raise CheckError(f"{where} is not a kit PCell with {', '.join(keys)} "
                                 f"({parameters or 'no parameters'})")
            if trans.is_mirror() or trans.angle != 0 or trans.is_mag():
                raise CheckError(f"{where} is rotated, mirrored or scaled, not one upright device")
            yield basics[cell.basic_name()], parameters, trans, where
        walk.next()


def straight_units(layout: db.Layout, top: db.Cell, nets: Nets, kit: Kit, gds: Path,
                   below: bool = False) -> list[tuple[db.Box, tuple, str]]:
    """Body box and the nets of both heads of every straight rppd unit, in the top cell or at any depth."""
    found = []
    for model, parameters, trans, where in placed(layout, top, gds, dict(RESISTORS), ("w", "l", "b"), below):
        if str(parameters["b"]) != "0":
            raise CheckError(f"{where} is bent (b={parameters['b']}), not a straight unit")
        outline = kit.resistor_outline(model, str(parameters["w"]), str(parameters["l"]))
        ends = tuple(nets.net(head.transformed(trans).center()) for head in outline.heads)
        if None in ends:
            raise CheckError(f"{where}: a head lies on no Metal1")
        found.append((outline.body.transformed(trans), ends, where))
    return found
