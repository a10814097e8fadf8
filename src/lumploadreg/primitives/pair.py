# ==============================================================================
# pair.py   Common-centroid hv pmos differential pair primitive
# ==============================================================================

from dataclasses import dataclass
from typing import Any

import klayout.db as db

from ..plan import Device, Pin, Plan, snap
from ..tech import Kit
from ..units import FieldError, count, plain, spice_length, to_dbu
from .draw import (GATE_PAD, ROW_GAP, TRACK, TRACK_SPACE, TRACK_TOP, drop, enclose, gate_contact, square, tie_gate,
                   track, via_pad)
from .fields import unit_size
from .row import DUMMY

MODEL = "sg13_hv_pmos"

# pitch of the Metal3 columns that join the tracks of the two rows, nm
COLUMN = TRACK + TRACK_SPACE


@dataclass(frozen=True)
class Half:
    """One input device of the pair: its name, drain net and gate net."""

    name: str
    drain: str
    gate: str


@dataclass(frozen=True)
class DiffPair:
    """hv pmos input pair, ABBA over BAAB in two rows, in its own n-well at the common source.

    Each device is repeated units of one size, so every row holds the same
    number of units of both and the second row mirrors the first.
    """

    name: str
    unit_width: Any
    unit_length: Any
    units: int
    first: Half
    second: Half
    source: str
    dummies: int = 1
    ring: str = ""
    kit: Kit | None = None

    def __post_init__(self):
        owner = f"DiffPair {self.name}"
        unit_size(self, owner, MODEL)
        count(owner, "units", self.units)
        if self.units % 4:
            raise FieldError(owner, "units", f"{self.units} is no multiple of 4, which ABBA over BAAB needs")
        count(owner, "dummies", self.dummies)
        for field in ("first", "second"):
            half = getattr(self, field)
            if not isinstance(half, Half):
                raise FieldError(owner, field, f"{half!r} is not a Half")
            for value in (half.name, half.drain, half.gate):
                if not plain(value) or value == DUMMY:
                    raise FieldError(owner, field, f"{value!r} is not a plain name")
        if not plain(self.source):
            raise FieldError(owner, "source", f"{self.source!r} is not a plain net name")
        nets = [("first", self.first.drain), ("second", self.second.drain), ("first", self.first.gate),
                ("second", self.second.gate), ("source", self.source)]
        for k, (field, net) in enumerate(nets):
            if net in [other for _, other in nets[:k]]:
                raise FieldError(owner, field, f"net {net} is used twice, the pair needs five different nets")
        if self.first.name == self.second.name:
            raise FieldError(owner, "second", f"both devices are named {self.first.name}")
        if not self.ring:
            object.__setattr__(self, "ring", f"ring_{self.name}")

    # --------------------------------------------------------------------------
    # Nets and arrangement
    # --------------------------------------------------------------------------

    @property
    def halves(self) -> tuple[Half, Half]:
        return self.first, self.second

    @property
    def ports(self) -> list[str]:
        return [self.first.drain, self.second.drain, self.first.gate, self.second.gate, self.source]

    def rows(self) -> list[list[str]]:
        """Unit order of both rows, bottom row first, dummies at both ends."""
        a, b = self.first.name, self.second.name
        quarter = self.units // 4
        ends = [DUMMY] * self.dummies
        return [ends + [a, b, b, a] * quarter + ends,
                ends + [b, a, a, b] * quarter + ends]

    def slots(self) -> list[str]:
        """Drawn devices in the order of the plan, row by row."""
        return [unit for row in self.rows() for unit in row]

    # --------------------------------------------------------------------------
    # SPICE
    # --------------------------------------------------------------------------

    def spice(self) -> str:
        size = f"w={spice_length(self.unit_width)} l={spice_length(self.unit_length)} ng=1"
        order = " / ".join(" ".join(row) for row in self.rows())
        lines = [f"* {self.name}: {MODEL} pair, unit {size}, rows {order}, n-well at {self.source}",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        halves = {half.name: half for half in self.halves}
        numbers: dict[str, int] = {}
        for unit in self.slots():
            numbers[unit] = numbers.get(unit, 0) + 1
            if unit == DUMMY:
                nets = [self.source] * 4
            else:
                nets = [halves[unit].drain, halves[unit].gate, self.source, self.source]
            lines.append(f"X{unit}_{numbers[unit]} {' '.join(nets)} {MODEL} {size}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def plan(self) -> Plan:
        return self._draw().normalised(self.kit)

    def _draw(self) -> Plan:
        kit = self.kit
        width, gate_length = spice_length(self.unit_width), spice_length(self.unit_length)
        outline = kit.outline(MODEL, width, gate_length)
        high = to_dbu(self.unit_width)
        pitch = snap(outline.active.width() + ROW_GAP, kit.grid_nm)
        via, pad = kit.rule("V1_a"), via_pad(kit)
        plan = Plan(self.name, ports=[(net, "SIGNAL") for net in self.ports])
        halves = {half.name: half for half in self.halves}

        # tracks of one row: source and drains below it, gates above it
        step = TRACK + TRACK_SPACE
        below = [self.source, self.first.drain, self.second.drain]
        above = [self.first.gate, self.second.gate]
        local = {net: -(TRACK_TOP + TRACK // 2 + k * step) for k, net in enumerate(below)}
        local |= {net: high + GATE_PAD[1] + TRACK_TOP + TRACK // 2 + k * step for k, net in enumerate(above)}
        height = max(local.values()) - min(local.values()) + step
        tracks = [{net: y + r * height for net, y in local.items()} for r in range(2)]

        # units, sources and dummy drains on the source track
        for r, row in enumerate(self.rows()):
            for index, unit in enumerate(row):
                at = db.Trans(index * pitch, r * height)
                plan.devices.append(Device(MODEL, width, gate_length, at))
                source_strip, drain_strip = (s.transformed(at) for s in outline.strips)
                drain = self.source if unit == DUMMY else halves[unit].drain
                drop(plan, kit, source_strip, tracks[r][self.source])
                drop(plan, kit, drain_strip, tracks[r][drain])
                gate = outline.gate.transformed(at)
                band = gate_contact(plan, kit, gate, high + r * height)
                if unit == DUMMY:
                    tie_gate(plan, gate, source_strip if index < self.dummies else drain_strip, high + r * height)
                    continue

                # gate band up to its own gate track
                x, y = band.center().x, tracks[r][halves[unit].gate]
                plan.add("Metal1.drawing", db.Box(x - pad // 2, band.bottom, x + pad // 2, y + pad // 2))
                square(plan, "Via1.drawing", x, y, via)

        # The kit's PCells draw oxide and implant per device with gaps under the
        # minimum space between them, so both are filled across both rows.
        first, last = plan.devices[0].at, plan.devices[-1].at
        plan.add("ThickGateOx.drawing", outline.oxide.transformed(first) + outline.oxide.transformed(last))
        plan.add("pSD.drawing", outline.implant.transformed(first) + outline.implant.transformed(last))

        # Metal3 columns east of the rows join the tracks of both rows
        east = max(box.right for layer, box in plan.shapes if layer == "Metal1.drawing") + TRACK
        joined = [self.first.drain, self.second.drain, self.first.gate, self.second.gate]
        column = {net: east + TRACK // 2 + k * COLUMN for k, net in enumerate(joined)}
        for net, x in column.items():
            low, top = tracks[0][net], tracks[1][net]
            plan.add("Metal3.drawing", db.Box(x - TRACK // 2, low - pad // 2, x + TRACK // 2, top + pad // 2))
            for y in (low, top):
                square(plan, "Via2.drawing", x, y, via)
        east = max(column.values()) + TRACK // 2

        # ring around the core, in the n-well that it ties to the source
        bottom = min(tracks[0].values()) - TRACK // 2
        top = max(tracks[1].values()) + TRACK // 2
        row = outline.extent.transformed(first)
        core = plan.boundary(kit) + db.Box(row.left, bottom, east, top)
        region, west, side_x = enclose(plan, kit, core, self.ring, "ntap", self.source)

        # source tracks cross the ring's west side, and they and the first row's tracks leave as pins
        for r in range(2):
            for net, y in tracks[r].items():
                end = column[net] + pad // 2 if net in column else east
                start = west if r == 0 or net == self.source else row.left
                track(plan, "Metal2.drawing", start, end, y)
                if net == self.source:
                    square(plan, "Via1.drawing", side_x, y, via)
                if r == 0 or net == self.source:
                    plan.pins.append(Pin(net, "Metal2.drawing",
                                         db.Box(west, y - TRACK // 2, region.left, y + TRACK // 2)))

        for layer in ("Metal1.drawing", "Metal2.drawing", "Metal3.drawing"):
            plan.obstructions.append((layer, region))
        return plan
