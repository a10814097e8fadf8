# ==============================================================================
# draw.py   Contacts, vias and track drops shared by the primitives
# ==============================================================================

import klayout.db as db

from ..plan import Pin, Plan, contact_row
from ..tech import Kit
from .ring import GuardRing

# drawing pitches of the primitives, nm
ROW_GAP = 600
TRACK = 300
TRACK_SPACE = 300
TRACK_TOP = 600
CLEARANCE = 1000
GATE_PAD = (400, 660)
POLY_TOP = 750


def square(plan: Plan, layer: str, x: int, y: int, size: int) -> db.Box:
    return plan.add(layer, db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))


def via_pad(kit: Kit) -> int:
    """Metal1 or Metal2 square that encloses one Via1 or Via2 at the end-cap rule."""
    return kit.rule("V1_a") + 2 * kit.rule("V1_c1")


def drop(plan: Plan, kit: Kit, strip: db.Box, y: int) -> None:
    """Metal1 from a strip or head to a track centred at y, with its Via1."""
    pad = via_pad(kit)
    if y < strip.bottom:
        plan.add("Metal1.drawing", db.Box(strip.left, y - pad // 2, strip.right, strip.bottom))
    else:
        plan.add("Metal1.drawing", db.Box(strip.left, strip.top, strip.right, y + pad // 2))
    x = strip.center().x
    square(plan, "Metal1.drawing", x, y, pad)
    square(plan, "Via1.drawing", x, y, kit.rule("V1_a"))


def track(plan: Plan, layer: str, left: int, right: int, y: int) -> db.Box:
    """A horizontal routing track of the standard width centred at y."""
    return plan.add(layer, db.Box(left, y - TRACK // 2, right, y + TRACK // 2))


def gate_contact(plan: Plan, kit: Kit, gate: db.Box, high: int) -> db.Box:
    """Poly extension above the channel with a contact row and its Metal1 band."""
    size, space = kit.rule("Cnt_a"), kit.rule("Cnt_b")
    plan.add("GatPoly.drawing", db.Box(gate.left, high, gate.right, high + POLY_TOP))
    band = db.Box(gate.left, high + GATE_PAD[0], gate.right, high + GATE_PAD[1])
    enclosure = kit.rule("Cnt_d")
    row = db.Box(gate.left, band.center().y - size // 2 - enclosure, gate.right,
                 band.center().y + size // 2 + enclosure)
    for box in contact_row(row, size, space, enclosure, kit.grid_nm, horizontal=True):
        plan.add("Cont.drawing", box)
    return plan.add("Metal1.drawing", band)


def tie_gate(plan: Plan, gate: db.Box, strip: db.Box, high: int) -> None:
    """Join a dummy's gate band to its outer strip, which lies on the rail."""
    plan.add("Metal1.drawing", db.Box(strip.left, high, strip.right, high + GATE_PAD[1]))
    left = strip.right < gate.left
    plan.add("Metal1.drawing", db.Box(strip.left if left else gate.left, high + GATE_PAD[0],
                                      gate.right if left else strip.right, high + GATE_PAD[1]))


def enclose(plan: Plan, kit: Kit, core: db.Box, name: str, tap: str, net: str) -> tuple[db.Box, int, int]:
    """Draw a guard ring on net around core, its sides as the net's first pins.

    Returns the region inside the ring, the cell's west edge and the x of
    the ring's west side, where tracks of the net drop onto it.
    """
    region = core.enlarged(CLEARANCE, CLEARANCE)
    ring = GuardRing(name, tap, f"{region.width()} nm", f"{region.height()} nm", net=net, kit=kit)
    origin = db.Trans(region.left, region.bottom)
    plan.children.append((ring.draw(), origin))
    for box in ring.sides():
        plan.pins.append(Pin(net, "Metal1.drawing", box.transformed(origin)))
    return region, plan.boundary(kit).left, ring.sides()[0].transformed(origin).center().x
