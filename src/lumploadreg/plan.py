# ==============================================================================
# plan.py   Cell geometry and its GDS and LEF writers
# ==============================================================================

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .tech import CAPACITORS, RESISTORS, Kit

# LEF metal names by drawing layer
LEF_LAYERS = {
    "Metal1.drawing": "Metal1",
    "Metal2.drawing": "Metal2",
    "Metal3.drawing": "Metal3",
    "Metal4.drawing": "Metal4",
    "Metal5.drawing": "Metal5",
    "TopMetal1.drawing": "TopMetal1",
}


def snap(value: int, grid: int) -> int:
    """Round down onto the manufacturing grid."""
    return (value // grid) * grid


@dataclass
class Device:
    """One kit device PCell placed in a plan."""

    model: str
    width: str
    length: str
    at: db.Trans

    def extent(self, kit: Kit) -> db.Box:
        if self.model in RESISTORS:
            return kit.resistor_outline(self.model, self.width, self.length).extent.transformed(self.at)
        if self.model in CAPACITORS:
            return kit.capacitor_outline(self.model, self.width, self.length).extent.transformed(self.at)
        return kit.outline(self.model, self.width, self.length).extent.transformed(self.at)


@dataclass
class Pin:
    """A port shape on metal; the first shape of a net carries its label."""

    net: str
    layer: str
    box: db.Box


@dataclass
class Plan:
    """Everything drawn in one cell, in nm."""

    name: str
    shapes: list[tuple[str, db.Box]] = field(default_factory=list)
    devices: list[Device] = field(default_factory=list)
    children: list[tuple["Plan", db.Trans]] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    obstructions: list[tuple[str, db.Box]] = field(default_factory=list)
    ports: list[tuple[str, str]] = field(default_factory=list)

    def add(self, layer: str, box: db.Box) -> db.Box:
        self.shapes.append((layer, box))
        return box

    def normalised(self, kit: Kit) -> "Plan":
        """The same plan moved so that its boundary starts at the origin."""
        start = self.boundary(kit)
        move = db.Trans(-start.left, -start.bottom)
        return Plan(
            self.name,
            [(layer, box.transformed(move)) for layer, box in self.shapes],
            [Device(d.model, d.width, d.length, move * d.at) for d in self.devices],
            [(child, move * at) for child, at in self.children],
            [Pin(p.net, p.layer, p.box.transformed(move)) for p in self.pins],
            [(layer, box.transformed(move)) for layer, box in self.obstructions],
            list(self.ports),
        )

    def boundary(self, kit: Kit) -> db.Box:
        """Bounding box of every shape and device, children included."""
        box = db.Box()
        for _, shape in self.shapes:
            box += shape
        for device in self.devices:
            box += device.extent(kit)
        for child, at in self.children:
            box += child.boundary(kit).transformed(at)
        return box


def contact_row(run: db.Box, size: int, space: int, margin: int, grid: int, horizontal: bool) -> list[db.Box]:
    """Contacts centred in a strip, as many as fit at the minimum pitch."""
    along = (run.width() if horizontal else run.height()) - 2 * margin
    across = run.height() if horizontal else run.width()
    number = max(0, (along - size) // (size + space) + 1)
    if number == 0 or across < size + 2 * margin:
        return []
    used = number * size + (number - 1) * space
    start = snap((run.left if horizontal else run.bottom) + margin + (along - used) // 2, grid)
    middle = snap((run.center().y if horizontal else run.center().x) - size // 2, grid)
    boxes = []
    for index in range(number):
        offset = start + index * (size + space)
        if horizontal:
            boxes.append(db.Box(offset, middle, offset + size, middle + size))
        else:
            boxes.append(db.Box(middle, offset, middle + size, offset + size))
    return boxes


# ------------------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------------------

def _draw(plan: Plan, kit: Kit, layout: db.Layout, top: bool) -> db.Cell:
    existing = layout.cell(plan.name)
    if existing is not None:
        return existing
    cell = layout.create_cell(plan.name)
    for layer, box in plan.shapes:
        cell.shapes(layout.layer(*kit.layer(layer))).insert(box)
    for device in plan.devices:
        if device.model in RESISTORS:
            pcell = kit.resistor_cell(layout, device.model, device.width, device.length)
        elif device.model in CAPACITORS:
            pcell = kit.capacitor_cell(layout, device.model, device.width, device.length)
        else:
            pcell = kit.device_cell(layout, device.model, device.width, device.length)
        cell.insert(db.CellInstArray(pcell.cell_index(), device.at))
    for child, at in plan.children:
        sub = _draw(child, kit, layout, top=False)
        cell.insert(db.CellInstArray(sub.cell_index(), at))
    if top:
        labelled = set()
        for pin in plan.pins:
            if pin.net in labelled:
                continue
            labelled.add(pin.net)
            text_layer = pin.layer.replace(".drawing", ".text")
            centre = pin.box.center()
            cell.shapes(layout.layer(*kit.layer(text_layer))).insert(db.Text(pin.net, db.Trans(centre)))
    return cell


def write_gds(plan: Plan, kit: Kit, path: Path) -> None:
    layout = kit.layout()
    cell = _draw(plan, kit, layout, top=True)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    # no time stamps, so that the same plan always writes the same bytes
    options.gds2_write_timestamps = False
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)


# ------------------------------------------------------------------------------
# LEF
# ------------------------------------------------------------------------------

def _rect(layer: str, box: db.Box) -> str:
    return (f"        LAYER {LEF_LAYERS[layer]} ;\n"
            f"          RECT {box.left / 1000:.3f} {box.bottom / 1000:.3f} "
            f"{box.right / 1000:.3f} {box.top / 1000:.3f} ;\n")


def lef_text(plan: Plan, kit: Kit) -> str:
    """LEF macro of a plan whose boundary starts at the origin."""
    boundary = plan.boundary(kit)
    if boundary.left != 0 or boundary.bottom != 0:
        raise ValueError(f"{plan.name}: boundary {boundary} does not start at the origin")
    shift = db.Trans()
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {plan.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {plan.name} 0 0 ;",
        f"  SIZE {boundary.width() / 1000:.3f} BY {boundary.height() / 1000:.3f} ;",
        "  SYMMETRY X Y ;",
    ]
    for net, use in plan.ports:
        shapes = [pin for pin in plan.pins if pin.net == net]
        lines.append(f"  PIN {net}")
        lines.append("    DIRECTION INOUT ;")
        lines.append(f"    USE {use} ;")
        lines.append("    PORT")
        for pin in shapes:
            lines.append(_rect(pin.layer, pin.box.transformed(shift)).rstrip("\n"))
        lines.append("    END")
        lines.append(f"  END {net}")
    lines.append("  OBS")
    for layer, box in plan.obstructions:
        lines.append(_rect(layer, box.transformed(shift)).rstrip("\n"))
    lines.append("  END")
    lines.append(f"END {plan.name}")
    lines.append("")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"
