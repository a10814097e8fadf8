# ==============================================================================
# row.py   Matched hv device row and its mirror case
# ==============================================================================

from dataclasses import dataclass
from typing import Any

import klayout.db as db

from ..plan import Device, Pin, Plan, snap
from ..tech import DEVICES, Kit
from ..units import FieldError, count, length, plain, spice_length, to_dbu
from .draw import (CLEARANCE, GATE_PAD, ROW_GAP, TRACK, TRACK_SPACE, TRACK_TOP, drop, gate_contact, square,
                   tie_gate, via_pad)
from .fields import named_units, unit_size
from .ring import GuardRing

DUMMY = "DUMMY"

# drawing pitches of the gate bus and the widest bottom track, nm
GATE_VIA = 400
STRAP = 700
WIDEST_TRACK = 10000


@dataclass(frozen=True)
class Branch:
    """One named device of repeated units and the nets of its drain, gate and source."""

    name: str
    units: int
    drain: str
    gate: str = ""
    source: str = ""


@dataclass(frozen=True)
class DeviceRow:
    """Matched hv devices of one repeated unit, interdigitated in one row inside their guard ring.

    Each branch names its own drain, gate and source; a mirror is the row
    whose branches share one gate and hold their sources on the rail.  A
    unit is a stack of series devices of unit_length each, so a channel
    longer than the kit allows for one device is drawn inside its range.
    The body of every device is the rail of the ring.
    """

    name: str
    model: str
    unit_width: Any
    unit_length: Any
    branches: tuple[Branch, ...]
    dummies: int = 1
    series: int = 1
    ring: str = ""
    track_width: Any = "0.3 um"
    kit: Kit | None = None

    def __post_init__(self):
        owner = f"DeviceRow {self.name}"
        if self.model not in DEVICES:
            raise FieldError(owner, "model", f"{self.model!r} is not one of {', '.join(DEVICES)}")
        unit_size(self, owner, self.model)

        # Metal2 beside a line wider than 10 um needs more than the track space
        wide = length(owner, "track_width", self.track_width, self.kit.grid_nm)
        if not TRACK <= round(wide.to("nm").magnitude, 3) <= WIDEST_TRACK:
            raise FieldError(owner, "track_width", f"{wide} is outside {TRACK / 1000:g} to {WIDEST_TRACK / 1000:g} um, "
                                                   f"the standard track to the widest that the track space serves")
        object.__setattr__(self, "track_width", wide)
        count(owner, "dummies", self.dummies)
        count(owner, "series", self.series)
        named_units(owner, "branches", self.branches, Branch, DUMMY)
        other = "VIN" if self.rail == "VSS" else "VSS"
        for branch in self.branches:
            for terminal in ("drain", "gate", "source"):
                net = getattr(branch, terminal)
                if not net:
                    raise FieldError(owner, "branches", f"{branch.name} has no {terminal} net")
                if not plain(net) or net == DUMMY:
                    raise FieldError(owner, "branches", f"{terminal} {net!r} of {branch.name} is not a plain net name")
            if branch.source == other:
                raise FieldError(owner, "branches", f"source {other} of {branch.name} is the rail of the other "
                                                    f"device type; a {self.model} row has its body on {self.rail}")
            if branch.drain in (self.rail, branch.source):
                raise FieldError(owner, "branches", f"drain {branch.drain!r} of {branch.name} is not a free net")
            if branch.gate == self.rail:
                raise FieldError(owner, "branches", f"gate of {branch.name} on the rail {self.rail} holds it off")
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
    def mirror(self) -> bool:
        """Every branch on one gate with its source on the rail."""
        return len(self.gates) == 1 and all(b.source == self.rail for b in self.branches)

    @property
    def gates(self) -> list[str]:
        nets = []
        for branch in self.branches:
            if branch.gate not in nets:
                nets.append(branch.gate)
        return nets

    @property
    def tracks(self) -> list[str]:
        """Nets of the tracks below the row, the rail first, then drains and sources in branch order."""
        nets = [self.rail]
        for branch in self.branches:
            for net in (branch.drain, branch.source):
                if net not in nets:
                    nets.append(net)
        return nets

    @property
    def ports(self) -> list[str]:
        nets = self.tracks[1:]
        return nets + [net for net in self.gates if net not in nets] + [self.rail]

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
        kind = "mirror" if self.mirror else "device row"
        branch = {b.name: b for b in self.branches}
        lines = [f"* {self.name}: {self.model} {kind}, unit {size}{stack}, order {' '.join(self.pattern())}",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        numbers: dict[str, int] = {}
        for unit, place, height in self.slots():
            if place == 1:
                numbers[unit] = numbers.get(unit, 0) + 1
            name = f"{unit}_{numbers[unit]}"
            if unit == DUMMY:
                nets = [self.rail] * 4
            else:
                # stack nodes counted from the source
                source = branch[unit].source if place == 1 else f"{name}_n{place - 1}"
                top = branch[unit].drain if place == height else f"{name}_n{place}"
                nets = [top, branch[unit].gate, source, self.rail]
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
        nets = self.tracks
        wide = to_dbu(self.track_width)
        track_y = {net: -(TRACK_TOP + wide // 2 + k * (wide + TRACK_SPACE)) for k, net in enumerate(nets)}
        via, pad = kit.rule("V1_a"), via_pad(kit)

        # units, each stack joined strip to strip in Metal1 and only its ends on tracks
        branch = {b.name: b for b in self.branches}
        gates = []
        for index, (unit, place, height) in enumerate(slots):
            at = db.Trans(index * pitch, 0)
            plan.devices.append(Device(self.model, width, gate_length, at))
            source_strip, drain_strip = (s.transformed(at) for s in outline.strips)
            strip_nets = [(self.rail if unit == DUMMY else branch[unit].source) if place == 1 else None,
                          (self.rail if unit == DUMMY else branch[unit].drain) if place == height else None]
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

        # one gate bus over the real units, or one gate track above the row for each gate net
        real = [(gates[i], branch[unit].gate) for i, (unit, _, _) in enumerate(slots) if unit != DUMMY]
        if len(self.gates) == 1:
            bus = plan.add("Metal1.drawing", db.Box(real[0][0].left, high + GATE_PAD[0], real[-1][0].right,
                                                    high + GATE_PAD[1]))
            gate_y = bus.center().y
            via_x = bus.left + snap(min(GATE_VIA, bus.width() // 2), kit.grid_nm)
            square(plan, "Via1.drawing", via_x, gate_y, via)
            gate_track = {}
        else:
            gate_track = self._gate_tracks(plan, real, high)

        # The kit's PCells draw oxide and implant per device with gaps under the
        # minimum space between them, so both are filled across the whole row.
        first, last = plan.devices[0].at, plan.devices[-1].at
        row = outline.extent.transformed(first) + outline.extent.transformed(last)
        plan.add("ThickGateOx.drawing", outline.oxide.transformed(first) + outline.oxide.transformed(last))
        if outline.implant is not None:
            plan.add("pSD.drawing", outline.implant.transformed(first) + outline.implant.transformed(last))

        # gate nets that are also drains or sources, strapped in Metal3 east of the row
        east = max(box.right for layer, box in plan.shapes if layer == "Metal1.drawing") + TRACK
        straps = [net for net in gate_track if net in track_y]
        for k, net in enumerate(straps):
            x = east + TRACK // 2 + k * (TRACK + TRACK_SPACE)
            for y in (track_y[net], gate_track[net]):
                square(plan, "Via2.drawing", x, y, via)
            plan.add("Metal3.drawing", db.Box(x - TRACK // 2, track_y[net] - pad // 2,
                                              x + TRACK // 2, gate_track[net] + pad // 2))
        if straps:
            east += len(straps) * (TRACK + TRACK_SPACE) + TRACK

        # ring around the core, tracks and gate run out to the west edge
        bottom = min(track_y.values()) - wide // 2
        core = plan.boundary(kit) + db.Box(row.left, bottom, east, bottom)
        region = core.enlarged(CLEARANCE, CLEARANCE)
        ring = self._ring(region)
        ring_plan = ring.draw()
        plan.children.append((ring_plan, db.Trans(region.left, region.bottom)))
        outer = plan.boundary(kit)
        west = outer.left

        for net in nets:
            y = track_y[net]
            plan.add("Metal2.drawing", db.Box(west, y - wide // 2, east, y + wide // 2))
            if net != self.rail:
                plan.pins.append(Pin(net, "Metal2.drawing", db.Box(west, y - wide // 2, region.left, y + wide // 2)))
        # a gate track strapped to a drain or source stays inside the ring, where that net has its pin
        for net, y in gate_track.items():
            plan.add("Metal2.drawing", db.Box(core.left if net in track_y else west, y - TRACK // 2, east,
                                              y + TRACK // 2))
            if net not in track_y:
                plan.pins.append(Pin(net, "Metal2.drawing", db.Box(west, y - TRACK // 2, region.left, y + TRACK // 2)))
        if not gate_track:
            stub_low, stub_high = gate_y - TRACK // 2, gate_y + TRACK // 2
            (gate,) = self.gates
            if gate not in track_y:
                plan.add("Metal2.drawing", db.Box(west, stub_low, via_x + pad // 2, stub_high))
                plan.pins.append(Pin(gate, "Metal2.drawing", db.Box(west, stub_low, region.left, stub_high)))
            else:
                strap_x = via_x + STRAP
                diode_y = track_y[gate]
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
        plan.pins.append(Pin(self.rail, "Metal2.drawing", db.Box(west, y - wide // 2, region.left, y + wide // 2)))

        for layer in ("Metal1.drawing", "Metal2.drawing", "Metal3.drawing"):
            plan.obstructions.append((layer, region))
        return plan, ring

    def _gate_tracks(self, plan: Plan, real: list[tuple[db.Box, str]], high: int) -> dict[str, int]:
        """A Metal1 band over each run of neighbouring units on one gate net, dropped to its track above the row.

        Returns the y of each gate net's track.
        """
        kit, pad = self.kit, via_pad(self.kit)
        tracks = {net: high + GATE_PAD[1] + TRACK_TOP + TRACK // 2 + k * (TRACK + TRACK_SPACE)
                  for k, net in enumerate(self.gates)}
        runs: list[list[tuple[db.Box, str]]] = []
        for gate, net in real:
            if runs and runs[-1][-1][1] == net:
                runs[-1].append((gate, net))
            else:
                runs.append([(gate, net)])
        for run in runs:
            net = run[0][1]
            plan.add("Metal1.drawing", db.Box(run[0][0].left, high + GATE_PAD[0], run[-1][0].right,
                                              high + GATE_PAD[1]))
            x = snap(run[len(run) // 2][0].center().x, kit.grid_nm)
            column = db.Box(x - pad // 2, high + GATE_PAD[0], x + pad // 2, high + GATE_PAD[1])
            drop(plan, kit, column, tracks[net])
        return tracks

    def guard(self) -> GuardRing:
        """The guard ring that this row draws around itself."""
        return self._draw()[1]

    def _ring(self, region: db.Box) -> GuardRing:
        return GuardRing(self.ring, self.tap, f"{region.width()} nm", f"{region.height()} nm", kit=self.kit)


def mirrored(gate: str, rail: str, *outputs: tuple[str, int, str]) -> tuple[Branch, ...]:
    """Branches of a mirror, each output given as (name, units, drain), every gate on gate and source on rail."""
    return tuple(Branch(name, units, drain, gate, rail) for name, units, drain in outputs)


def interleave(units: dict[str, int]) -> list[str]:
    """Spread the units of each branch evenly, mirrored about the middle of the row.

    The odd unit of every odd branch goes to the middle.  Where two odd
    branches also have units in the halves and an odd number of other odd
    branches lies between, the two take the places either side of the one
    at the centre, and one neighbouring pair of the two in the first half is
    swapped, so both keep the centroid of the row.
    """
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
    first = list(half)
    matched = [name for name in middle if halves[name]]
    others = [name for name in middle if name not in matched[:2]]
    if len(matched) >= 2 and len(others) % 2 == 1:
        left, right = matched[:2]
        centre = len(others) // 2
        middle = others[1:centre + 1][::-1] + [left, others[0], right] + others[centre + 1:]

        # left stands one place under the centre, so one of its units moves one place out
        swap = next((k for k in range(len(first) - 1) if first[k] == left and first[k + 1] == right), None)
        if swap is not None:
            first[swap], first[swap + 1] = right, left
    return first + middle + half[::-1]
