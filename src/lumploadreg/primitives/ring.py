# ==============================================================================
# ring.py   Closed ptap or ntap guard ring primitive
# ==============================================================================

from dataclasses import dataclass
from typing import Any

import klayout.db as db

from ..plan import Pin, Plan, contact_row
from ..tech import Kit
from ..units import FieldError, length, plain, to_dbu

TAPS = {"ptap": "VSS", "ntap": "VIN"}


@dataclass(frozen=True)
class GuardRing:
    """A closed substrate (ptap) or n-well (ntap) tap ring around a region.

    An ntap ring ties its n-well to VIN unless another net is named, such as
    the common source of a pair in its own well.
    """

    name: str
    tap: str
    width: Any
    height: Any
    ring_width: Any = "1 um"
    kit: Kit | None = None
    net: str = ""

    def __post_init__(self):
        from ..tech import kit as default_kit

        owner = f"GuardRing {self.name}"
        if self.kit is None:
            object.__setattr__(self, "kit", default_kit())
        if self.tap not in TAPS:
            raise FieldError(owner, "tap", f"{self.tap!r} is neither 'ptap' nor 'ntap'")
        if self.net == "":
            object.__setattr__(self, "net", TAPS[self.tap])
        if self.tap == "ptap" and self.net != TAPS["ptap"]:
            raise FieldError(owner, "net", f"a ptap ring ties the substrate, which is {TAPS['ptap']}, not {self.net!r}")
        if not plain(self.net):
            raise FieldError(owner, "net", f"{self.net!r} is not a plain net name")
        grid = self.kit.grid_nm
        tap_minimum = self.kit.rule("Cnt_a") + 2 * self.kit.rule("Cnt_c")
        for name in ("width", "height"):
            object.__setattr__(self, name, length(owner, name, getattr(self, name), grid, tap_minimum / 1000))
        object.__setattr__(self, "ring_width", length(owner, "ring_width", self.ring_width, grid, tap_minimum / 1000))

    # --------------------------------------------------------------------------
    # Geometry
    # --------------------------------------------------------------------------

    def sides(self) -> list[db.Box]:
        """The four sides, left, right, bottom and top, around (0, 0) to (width, height)."""
        w, h, r = to_dbu(self.width), to_dbu(self.height), to_dbu(self.ring_width)
        return [
            db.Box(-r, -r, 0, h + r),
            db.Box(w, -r, w + r, h + r),
            db.Box(0, -r, w, 0),
            db.Box(0, h, w, h + r),
        ]

    def draw(self) -> Plan:
        """Ring around the region (0, 0) to (width, height), not moved to the origin."""
        kit = self.kit
        plan = Plan(self.name, ports=[(self.net, "GROUND" if self.tap == "ptap" else "POWER")])
        sides = self.sides()
        for box in sides:
            plan.add("Activ.drawing", box)
            plan.add("Metal1.drawing", box)
            plan.pins.append(Pin(self.net, "Metal1.drawing", box))
        for box in self._contacts(sides):
            plan.add("Cont.drawing", box)
        outer = sides[0] + sides[1]
        if self.tap == "ptap":
            implant = kit.rule("pSD_c")
            for box in sides:
                plan.add("pSD.drawing", box.enlarged(implant, implant))
        else:
            well = kit.rule("NW_e1")
            plan.add("NWell.drawing", outer.enlarged(well, well))
        return plan

    def plan(self) -> Plan:
        return self.draw().normalised(self.kit)

    def _contacts(self, sides: list[db.Box]) -> list[db.Box]:
        kit = self.kit
        size, space, margin = kit.rule("Cnt_a"), kit.rule("Cnt_b"), kit.rule("Cnt_c")
        boxes = []
        left, right, bottom, top = sides
        corner = size + space

        # bottom and top rows span the corners, left and right columns stop short of them
        for box in (bottom, top):
            run = db.Box(left.left, box.bottom, right.right, box.top)
            boxes += contact_row(run, size, space, margin, kit.grid_nm, horizontal=True)
        for box in (left, right):
            run = db.Box(box.left, bottom.top + corner - margin, box.right, top.bottom - corner + margin)
            boxes += contact_row(run, size, space, margin, kit.grid_nm, horizontal=False)
        return boxes

    # --------------------------------------------------------------------------
    # Views
    # --------------------------------------------------------------------------

    def spice(self) -> str:
        return (f"* {self.name}: {self.tap} guard ring to {self.net}\n"
                f".subckt {self.name} {self.net}\n"
                f".ends {self.name}\n")

