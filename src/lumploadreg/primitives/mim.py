# ==============================================================================
# mim.py   Grid of equal cmim units primitive
# ==============================================================================

from dataclasses import dataclass
from typing import Any

import klayout.db as db

from ..plan import Device, Pin, Plan, snap
from ..tech import Kit
from ..units import FieldError, count, plain, spice_length
from .fields import unit_size

MODEL = "cap_cmim"

# LEF use of the supply nets, every other net is a signal
USES = {"VSS": "GROUND", "VIN": "POWER"}

# drawing sizes of the array, nm
PLATE_GAP = 1000
STRAP = 2000
STUB = 2000


def up(value: int, grid: int) -> int:
    """Round up onto the manufacturing grid."""
    return -(-value // grid) * grid


@dataclass(frozen=True)
class MimArray:
    """Equal cap_cmim units in columns and rows, all in parallel from the top net to the bottom net.

    The top plates (TopMetal1) are joined row by row to a spine on the west,
    the bottom plates (Metal5) column by column to a spine on the south, so
    the two plates' straps never cross each other.
    """

    name: str
    unit_width: Any
    unit_length: Any
    columns: int
    rows: int
    top: str
    bottom: str
    kit: Kit | None = None

    def __post_init__(self):
        owner = f"MimArray {self.name}"
        if not plain(self.name):
            raise FieldError(owner, "name", f"{self.name!r} is not a plain cell name")
        unit_size(self, owner, MODEL)
        count(owner, "columns", self.columns)
        count(owner, "rows", self.rows)
        for field in ("top", "bottom"):
            net = getattr(self, field)
            if not plain(net):
                raise FieldError(owner, field, f"{net!r} is not a plain net name")
        if self.top == self.bottom:
            raise FieldError(owner, "bottom", f"both plates are on {self.top}")

        # MIM.f and MIM.g bound the area of one device as well as its sides
        width, length = self.width_um, self.length_um
        area = width * length
        smallest, largest = self.kit.number("Mim_f"), self.kit.number("Mim_g")
        if area < smallest - 1e-9 or area > largest + 1e-9:
            raise FieldError(owner, "unit_length", f"a unit of {width:g} x {length:g} um has {area:.4f} um^2, "
                                                   f"outside the kit's MIM area of {smallest:g} to {largest:g} um^2")
        span = self.kit.capacitance_range(MODEL)
        farad = self.unit_capacitance()
        if not span.minimum <= farad <= span.maximum:
            raise FieldError(owner, "unit_length", f"a unit of {width:g} x {length:g} um has {farad * 1e15:.1f} fF, "
                                                   f"outside the kit's {span.minimum * 1e15:g} to "
                                                   f"{span.maximum * 1e15:g} fF")

    # --------------------------------------------------------------------------
    # Sizes
    # --------------------------------------------------------------------------

    @property
    def width_um(self) -> float:
        return round(self.unit_width.to("um").magnitude, 4)

    @property
    def length_um(self) -> float:
        return round(self.unit_length.to("um").magnitude, 4)

    @property
    def units(self) -> int:
        return self.columns * self.rows

    @property
    def ports(self) -> list[str]:
        return [self.top, self.bottom]

    def unit_capacitance(self) -> float:
        """Nominal C of one unit in farad, by the kit's PCell formula."""
        return self.kit.capacitance(MODEL, self.width_um, self.length_um)

    def capacitance(self) -> float:
        """Nominal C of the whole array in farad."""
        return self.units * self.unit_capacitance()

    # --------------------------------------------------------------------------
    # SPICE
    # --------------------------------------------------------------------------

    def spice(self) -> str:
        size = f"w={spice_length(self.unit_width)} l={spice_length(self.unit_length)}"
        lines = [f"* {self.name}: {MODEL} array of {self.columns} x {self.rows} units {size}, "
                 f"top plate {self.top}, bottom plate {self.bottom}",
                 f".subckt {self.name} {self.top} {self.bottom}"]
        for k in range(self.units):
            lines.append(f"XC{k + 1} {self.top} {self.bottom} {MODEL} {size}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def plan(self) -> Plan:
        return self._draw().normalised(self.kit)

    def _draw(self) -> Plan:
        kit = self.kit
        grid = kit.grid_nm
        width, unit_length = spice_length(self.unit_width), spice_length(self.unit_length)
        outline = kit.capacitor_outline(MODEL, width, unit_length)
        plate, top, body = outline.bottom, outline.top, outline.body
        top_width, top_space, mim_space = kit.rule("TM1_a"), kit.rule("TM1_b"), kit.rule("Mim_e")
        plan = Plan(self.name, ports=[(net, USES.get(net, "SIGNAL")) for net in self.ports])

        # Pitches keep PLATE_GAP between Metal5 plates and straps, which clears
        # the 0.6 um wide-metal space, and the TopMetal1 space between plates.
        strap = max(STRAP, top_width)
        middle = db.Point(snap(body.center().x, grid), snap(body.center().y, grid))
        row_top = top + db.Box(top.left, middle.y - strap // 2, top.right, middle.y + strap // 2)
        column_bottom = plate + db.Box(middle.x - STRAP // 2, plate.bottom, middle.x + STRAP // 2, plate.top)
        pitch_x = up(max(column_bottom.width() + PLATE_GAP, top.width() + top_space), grid)
        pitch_y = up(max(plate.height() + PLATE_GAP, row_top.height() + top_space), grid)

        # units, row by row
        for r in range(self.rows):
            for c in range(self.columns):
                plan.devices.append(Device(MODEL, width, unit_length, db.Trans(c * pitch_x, r * pitch_y)))
        last_x, last_y = (self.columns - 1) * pitch_x, (self.rows - 1) * pitch_y

        # top plates, a TopMetal1 strap along every row into the west spine
        spine_right = min(plate.left - PLATE_GAP, top.left - top_space, body.left - mim_space)
        spine_left = spine_right - strap
        for r in range(self.rows):
            y = middle.y + r * pitch_y
            plan.add("TopMetal1.drawing", db.Box(spine_left, y - strap // 2, last_x + top.right, y + strap // 2))
        plan.add("TopMetal1.drawing", db.Box(spine_left, middle.y - strap // 2, spine_right,
                                             middle.y + last_y + strap // 2))

        # bottom plates, a Metal5 strap along every column into the south spine
        spine_top = plate.bottom - PLATE_GAP
        spine_bottom = spine_top - STRAP
        for c in range(self.columns):
            x = middle.x + c * pitch_x
            plan.add("Metal5.drawing", db.Box(x - STRAP // 2, spine_bottom, x + STRAP // 2, last_y + plate.top))
        plan.add("Metal5.drawing", db.Box(plate.left, spine_bottom, last_x + plate.right, spine_top))

        # pin stubs out of the core, west on TopMetal1 and south on Metal5
        core = plan.boundary(kit)
        plan.pins.append(Pin(self.top, "TopMetal1.drawing",
                             db.Box(core.left - STUB, middle.y - strap // 2, core.left, middle.y + strap // 2)))
        plan.pins.append(Pin(self.bottom, "Metal5.drawing",
                             db.Box(middle.x - STRAP // 2, core.bottom - STUB, middle.x + STRAP // 2, core.bottom)))
        for pin in plan.pins:
            plan.add(pin.layer, pin.box)

        for layer in ("Metal5.drawing", "TopMetal1.drawing"):
            plan.obstructions.append((layer, core))
        return plan
