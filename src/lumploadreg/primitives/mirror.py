# ==============================================================================
# mirror.py   Ratioed hv current mirror primitive
# ==============================================================================

from dataclasses import dataclass
from typing import Any

import klayout.db as db

from ..plan import Device, Pin, Plan, snap
from ..tech import DEVICES, Kit
from ..units import FieldError, count, plain, spice_length, to_dbu
from .draw import (CLEARANCE, GATE_PAD, ROW_GAP, TRACK, TRACK_SPACE, TRACK_TOP, drop, gate_contact, square,
                   tie_gate, via_pad)
from .fields import unit_size
from .ring import GuardRing

DUMMY = "DUMMY"

# drawing pitches of the mirror, nm
GATE_VIA = 400
STRAP = 700


@dataclass(frozen=True)
class Branch:
    """One side of a mirror: a named device of repeated units and its drain net."""

    name: str
    units: int
    drain: str


@dataclass(frozen=True)
class HvMirror:
    """Ratioed mirror of one repeated hv unit device, interdigitated, in its guard ring.

    A unit is a stack of series devices of unit_length each, so a channel
    longer than the kit allows for one device is drawn inside its range.
    """

    name: str
    model: str
    unit_width: Any
    unit_length: Any
    branches: tuple[Branch, ...]
    gate: str
    diode: str | None = None
    dummies: int = 1
    series: int = 1
    ring: str = ""
    kit: Kit | None = None

    def __post_init__(self):
        owner = f"HvMirror {self.name}"
        if self.model not in DEVICES:
            raise FieldError(owner, "model", f"{self.model!r} is not one of {', '.join(DEVICES)}")
        unit_size(self, owner, self.model)
        count(owner, "dummies", self.dummies)
        count(owner, "series", self.series)
        if not isinstance(self.branches, tuple) or not self.branches:
            raise FieldError(owner, "branches", "needs a tuple of at least one Branch")
        names = set()
        for branch in self.branches:
            if not isinstance(branch, Branch):
                raise FieldError(owner, "branches", f"{branch!r} is not a Branch")
            count(owner, f"branches[{branch.name}].units", branch.units)
            if not plain(branch.name) or branch.name in names or branch.name == DUMMY:
                raise FieldError(owner, "branches", f"branch name {branch.name!r} is not a new plain name")
            names.add(branch.name)
            if not plain(branch.drain) or branch.drain in (self.rail, self.gate):
                if not (branch.drain == self.gate and branch.name == self.diode):
                    raise FieldError(owner, "branches", f"drain {branch.drain!r} of {branch.name} is not a free net")
        if not plain(self.gate) or self.gate == self.rail:
            raise FieldError(owner, "gate", f"{self.gate!r} is not a plain net name other than {self.rail}")
        if self.diode is not None:
            diode = [b for b in self.branches if b.name == self.diode]
            if not diode:
                raise FieldError(owner, "diode", f"{self.diode!r} names no branch")
            if diode[0].drain != self.gate:
                raise FieldError(owner, "diode", f"{self.diode} drains to {diode[0].drain}, not to the gate {self.gate}")
        if not self.ring:
            object.__setattr__(self, "ring", "ring_p" if self.tap == "ptap" else "ring_n")

    # --------------------------------------------------------------------------
    # Nets
    # --------------------------------------------------------------------------

    @property
    def tap(self) -> str:
        return "ptap" if self.model == "sg13_hv_nmos" else "ntap"

    @property
    def rail(self) -> str:
        return "VSS" if self.model == "sg13_hv_nmos" else "VIN"

    @property
    def drains(self) -> list[str]:
        nets = []
        for branch in self.branches:
            if branch.drain not in nets:
                nets.append(branch.drain)
        return nets

    @property
    def ports(self) -> list[str]:
        nets = list(self.drains)
        if self.diode is None:
            nets.append(self.gate)
        return nets + [self.rail]

    def pattern(self) -> list[str]:
        """Unit order along the row, dummies at both ends."""
        units = interleave({b.name: b.units for b in self.branches})
        return [DUMMY] * self.dummies + units + [DUMMY] * self.dummies

    def slots(self) -> list[tuple[str, int, int]]:
        """Drawn devices along the row as (unit, place in its stack, stack height).

        A dummy is one device, however many a unit stacks.
        """
        return [(unit, 1, 1) if unit == DUMMY else (unit, place, self.series)
                for unit in self.pattern()
                for place in range(1, (1 if unit == DUMMY else self.series) + 1)]

    # --------------------------------------------------------------------------
    # SPICE
    # --------------------------------------------------------------------------

    def spice(self) -> str:
        size = f"w={spice_length(self.unit_width)} l={spice_length(self.unit_length)} ng=1"
        stack = f" in stacks of {self.series}" if self.series > 1 else ""
        drain = {b.name: b.drain for b in self.branches}
        lines = [f"* {self.name}: {self.model} mirror, unit {size}{stack}, order {' '.join(self.pattern())}",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        numbers: dict[str, int] = {}
        for unit, place, height in self.slots():
            if place == 1:
                numbers[unit] = numbers.get(unit, 0) + 1
            name = f"{unit}_{numbers[unit]}"
            if unit == DUMMY:
                nets = [self.rail] * 4
            else:
                # stack nodes counted from the rail
                source = self.rail if place == 1 else f"{name}_n{place - 1}"
                top = drain[unit] if place == height else f"{name}_n{place}"
                nets = [top, self.gate, source, self.rail]
            if height > 1:
                name = f"{name}_{place}"
            lines.append(f"X{name} {' '.join(nets)} {self.model} {size}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def plan(self) -> Plan:
        return self._draw()[0].normalised(self.kit)

    def _draw(self) -> tuple[Plan, GuardRing]:
        kit = self.kit
        width, gate_length = spice_length(self.unit_width), spice_length(self.unit_length)
        outline = kit.outline(self.model, width, gate_length)
        high = to_dbu(self.unit_width)
        pitch = snap(outline.active.width() + ROW_GAP, kit.grid_nm)
        slots = self.slots()
        plan = Plan(self.name)
        ports = {net: "SIGNAL" for net in self.ports}
        ports[self.rail] = "GROUND" if self.rail == "VSS" else "POWER"
        plan.ports = [(net, ports[net]) for net in self.ports]

        # tracks below the row, rail first
        nets = [self.rail] + self.drains
        track_y = {net: -(TRACK_TOP + TRACK // 2 + k * (TRACK + TRACK_SPACE)) for k, net in enumerate(nets)}
        via, pad = kit.rule("V1_a"), via_pad(kit)

        # units, each stack joined strip to strip in Metal1 and only its ends on tracks
        drain = {b.name: b.drain for b in self.branches}
        gates = []
        for index, (unit, place, height) in enumerate(slots):
            at = db.Trans(index * pitch, 0)
            plan.devices.append(Device(self.model, width, gate_length, at))
            source_strip, drain_strip = (s.transformed(at) for s in outline.strips)
            strip_nets = [self.rail if place == 1 else None,
                          (self.rail if unit == DUMMY else drain[unit]) if place == height else None]
            for strip, net in zip((source_strip, drain_strip), strip_nets):
                if net is not None:
                    drop(plan, kit, strip, track_y[net])
            if place < height:
                following = outline.strips[0].transformed(db.Trans((index + 1) * pitch, 0))
                plan.add("Metal1.drawing", db.Box(drain_strip.left, drain_strip.bottom,
                                                  following.right, drain_strip.top))
            gate = outline.gate.transformed(at)
            gates.append(gate)
            gate_contact(plan, kit, gate, high)
            if unit == DUMMY:
                tie_gate(plan, gate, source_strip if index < self.dummies else drain_strip, high)

        # gate bus over the real units
        real = [gates[i] for i, (unit, _, _) in enumerate(slots) if unit != DUMMY]
        bus = plan.add("Metal1.drawing", db.Box(real[0].left, high + GATE_PAD[0], real[-1].right, high + GATE_PAD[1]))
        gate_y = bus.center().y
        via_x = bus.left + snap(min(GATE_VIA, bus.width() // 2), kit.grid_nm)
        square(plan, "Via1.drawing", via_x, gate_y, via)

        # The kit's PCells draw oxide and implant per device with gaps under the
        # minimum space between them, so both are filled across the whole row.
        first, last = plan.devices[0].at, plan.devices[-1].at
        row = outline.extent.transformed(first) + outline.extent.transformed(last)
        plan.add("ThickGateOx.drawing", outline.oxide.transformed(first) + outline.oxide.transformed(last))
        if outline.implant is not None:
            plan.add("pSD.drawing", outline.implant.transformed(first) + outline.implant.transformed(last))

        # ring around the core, tracks and gate run out to the west edge
        east = max(box.right for layer, box in plan.shapes if layer == "Metal1.drawing") + TRACK
        bottom = min(track_y.values()) - TRACK // 2
        core = plan.boundary(kit) + db.Box(row.left, bottom, east, bottom)
        region = core.enlarged(CLEARANCE, CLEARANCE)
        ring = self._ring(region)
        ring_plan = ring.draw()
        plan.children.append((ring_plan, db.Trans(region.left, region.bottom)))
        outer = plan.boundary(kit)
        west = outer.left

        for net in nets:
            y = track_y[net]
            plan.add("Metal2.drawing", db.Box(west, y - TRACK // 2, east, y + TRACK // 2))
            if net != self.rail:
                plan.pins.append(Pin(net, "Metal2.drawing", db.Box(west, y - TRACK // 2, region.left, y + TRACK // 2)))
        stub_low, stub_high = gate_y - TRACK // 2, gate_y + TRACK // 2
        if self.diode is None:
            plan.add("Metal2.drawing", db.Box(west, stub_low, via_x + pad // 2, stub_high))
            plan.pins.append(Pin(self.gate, "Metal2.drawing", db.Box(west, stub_low, region.left, stub_high)))
        else:
            strap_x = via_x + STRAP
            diode_y = track_y[self.gate]
            plan.add("Metal2.drawing", db.Box(via_x - pad // 2, stub_low, strap_x + TRACK // 2, stub_high))
            for y in (gate_y, diode_y):
                square(plan, "Via2.drawing", strap_x, y, via)
            plan.add("Metal3.drawing", db.Box(strap_x - TRACK // 2, diode_y - pad // 2,
                                              strap_x + TRACK // 2, stub_high))

        # rail track to the ring's west side
        side = ring.sides()[0].transformed(db.Trans(region.left, region.bottom))
        x, y = side.center().x, track_y[self.rail]
        square(plan, "Via1.drawing", x, y, via)
        for box in ring.sides():
            plan.pins.append(Pin(self.rail, "Metal1.drawing", box.transformed(db.Trans(region.left, region.bottom))))
        plan.pins.append(Pin(self.rail, "Metal2.drawing", db.Box(west, y - TRACK // 2, region.left, y + TRACK // 2)))

        for layer in ("Metal1.drawing", "Metal2.drawing", "Metal3.drawing"):
            plan.obstructions.append((layer, region))
        return plan, ring

    def guard(self) -> GuardRing:
        """The guard ring that this mirror draws around itself."""
        return self._draw()[1]

    def _ring(self, region: db.Box) -> GuardRing:
        return GuardRing(self.ring, self.tap, f"{region.width()} nm", f"{region.height()} nm", kit=self.kit)


def interleave(units: dict[str, int]) -> list[str]:
    """Spread the units of each branch evenly, mirrored about the middle of the row."""
    halves = {name: number // 2 for name, number in units.items()}
    total = sum(halves.values())
    placed = {name: 0 for name in units}
    half = []
    for position in range(total):
        lag = {name: halves[name] * (position + 1) / total - placed[name]
               for name in units if placed[name] < halves[name]}
        pick = max(lag, key=lambda name: (lag[name], -list(units).index(name)))
        placed[pick] += 1
        half.append(pick)
    middle = [name for name, number in units.items() if number % 2]
    return half + middle + half[::-1]
