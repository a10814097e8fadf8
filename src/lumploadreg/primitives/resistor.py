# ==============================================================================
# resistor.py   Interleaved rppd resistor array primitive
# ==============================================================================

from dataclasses import dataclass
from itertools import product
from typing import Any

import klayout.db as db

from ..plan import Device, Pin, Plan, snap
from ..tech import Kit
from ..units import FieldError, count, plain, spice_length
from .draw import ROW_GAP, TRACK, TRACK_SPACE, TRACK_TOP, drop, enclose, square, track, via_pad
from .fields import named_units, unit_size
from .row import DUMMY, interleave

MODEL = "rppd"
RAIL = "VSS"
BOTTOM, TOP = 0, 1


@dataclass(frozen=True)
class Resistor:
    """A chain of units in series from its start net to its end net."""

    name: str
    units: int
    start: str
    end: str


@dataclass(frozen=True)
class Link:
    """One Metal2 run on one side of the row, joining unit heads of a net."""

    net: str
    side: int
    slots: tuple[int, ...]


@dataclass(frozen=True)
class ResistorArray:
    """rppd units of one size in one row, resistors interleaved about the middle.

    Every unit is a straight PCell with its own l, and the row ends in dummies
    tied to VSS, which is also the substrate terminal of every unit.
    """

    name: str
    unit_width: Any
    unit_length: Any
    resistors: tuple[Resistor, ...]
    dummies: int = 1
    ring: str = ""
    kit: Kit | None = None

    def __post_init__(self):
        owner = f"ResistorArray {self.name}"
        unit_size(self, owner, MODEL)
        count(owner, "dummies", self.dummies)
        named_units(owner, "resistors", self.resistors, Resistor, DUMMY)
        for resistor in self.resistors:
            for net in (resistor.start, resistor.end):
                if not plain(net):
                    raise FieldError(owner, "resistors", f"net {net!r} of {resistor.name} is not a plain name")
            if resistor.start == resistor.end:
                raise FieldError(owner, "resistors", f"{resistor.name} starts and ends on {resistor.start}")
        inner = {f"{r.name}_n{k}" for r in self.resistors for k in range(1, r.units)}
        for resistor in self.resistors:
            for net in (resistor.start, resistor.end):
                if net in inner:
                    raise FieldError(owner, "resistors", f"net {net} of {resistor.name} is named like a node "
                                                         f"inside a chain")
        if not self.ring:
            object.__setattr__(self, "ring", f"ring_{self.name}")
        self.sides()

    # --------------------------------------------------------------------------
    # Nets and arrangement
    # --------------------------------------------------------------------------

    @property
    def ports(self) -> list[str]:
        nets = []
        for resistor in self.resistors:
            for net in (resistor.start, resistor.end):
                if net not in nets and net != RAIL:
                    nets.append(net)
        return nets + [RAIL]

    def pattern(self) -> list[str]:
        """Unit order along the row, dummies at both ends."""
        units = interleave({r.name: r.units for r in self.resistors})
        return [DUMMY] * self.dummies + units + [DUMMY] * self.dummies

    def sides(self) -> dict[str, int]:
        """Side of the row on which each resistor starts, so that no port net needs both sides.

        A chain turns at every unit, so an even chain ends on its starting
        side and an odd one on the other.
        """
        for choice in product((BOTTOM, TOP), repeat=len(self.resistors)):
            seen: dict[str, set[int]] = {}
            for resistor, start in zip(self.resistors, choice):
                end = start if resistor.units % 2 == 0 else 1 - start
                seen.setdefault(resistor.start, set()).add(start)
                seen.setdefault(resistor.end, set()).add(end)
            if all(len(sides) == 1 for net, sides in seen.items() if net != RAIL):
                return {resistor.name: start for resistor, start in zip(self.resistors, choice)}
        raise FieldError(f"ResistorArray {self.name}", "resistors",
                         "no choice of sides puts every net other than VSS on one side of the row")

    def chains(self) -> dict[str, list[int]]:
        """Slots of each resistor's units, from its start net to its end net."""
        pattern = self.pattern()
        return {r.name: [k for k, unit in enumerate(pattern) if unit == r.name] for r in self.resistors}

    def links(self) -> list[Link]:
        """Every net's heads on each side, in slot order: ports, rail and the nodes inside a chain."""
        sides = self.sides()
        heads: dict[tuple[str, int], list[int]] = {}
        for resistor in self.resistors:
            chain = zip(self.chains()[resistor.name], self.nodes(resistor))
            for k, (slot, (first, second)) in enumerate(chain):
                side = sides[resistor.name] if k % 2 == 0 else 1 - sides[resistor.name]
                heads.setdefault((first, side), []).append(slot)
                heads.setdefault((second, 1 - side), []).append(slot)
        for k, unit in enumerate(self.pattern()):
            if unit == DUMMY:
                for side in (BOTTOM, TOP):
                    heads.setdefault((RAIL, side), []).append(k)
        return [Link(net, side, tuple(sorted(slots))) for (net, side), slots in heads.items()]

    def nodes(self, resistor: Resistor) -> list[tuple[str, str]]:
        """The two nets of each unit of a resistor, in chain order."""
        names = [resistor.start] + [f"{resistor.name}_n{k}" for k in range(1, resistor.units)] + [resistor.end]
        return list(zip(names, names[1:]))

    # --------------------------------------------------------------------------
    # SPICE
    # --------------------------------------------------------------------------

    def spice(self) -> str:
        size = f"w={spice_length(self.unit_width)} l={spice_length(self.unit_length)} b=0"
        chains = ", ".join(f"{r.name} {r.units} unit{'s' if r.units > 1 else ''} {r.start} to {r.end}"
                           for r in self.resistors)
        lines = [f"* {self.name}: {MODEL} array, unit {size}, {chains}, order {' '.join(self.pattern())}",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        units = {r.name: iter(self.nodes(r)) for r in self.resistors}
        numbers: dict[str, int] = {}
        for unit in self.pattern():
            numbers[unit] = numbers.get(unit, 0) + 1
            nets = (RAIL, RAIL) if unit == DUMMY else next(units[unit])
            lines.append(f"X{unit}_{numbers[unit]} {nets[0]} {nets[1]} {RAIL} {MODEL} {size}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def plan(self) -> Plan:
        return self._draw().normalised(self.kit)

    def _draw(self) -> Plan:
        kit = self.kit
        width, unit_length = spice_length(self.unit_width), spice_length(self.unit_length)
        outline = kit.resistor_outline(MODEL, width, unit_length)
        pitch = snap(outline.extent.width() + ROW_GAP, kit.grid_nm)
        via, pad = kit.rule("V1_a"), via_pad(kit)
        plan = Plan(self.name, ports=[(net, "GROUND" if net == RAIL else "SIGNAL") for net in self.ports])
        for k in range(len(self.pattern())):
            plan.devices.append(Device(MODEL, width, unit_length, db.Trans(k * pitch, 0)))
        heads = [[head.transformed(device.at) for head in outline.heads] for device in plan.devices]

        # Links inside a chain take the levels next to the row, first fit. Port
        # and rail tracks run out to the west edge, so each takes a level of its own.
        ports = set(self.ports)
        levels: dict[Link, int] = {}
        for side in (BOTTOM, TOP):
            inner = sorted((link for link in self.links() if link.side == side and link.net not in ports),
                           key=lambda link: link.slots[0])
            ends: list[int] = []
            for link in inner:
                level = next((k for k, end in enumerate(ends) if end < link.slots[0]), len(ends))
                ends[level:level + 1] = [link.slots[-1]]
                levels[link] = level
            outer = [link for link in self.links() if link.side == side and link.net in ports]
            for k, link in enumerate(sorted(outer, key=lambda link: self.ports.index(link.net))):
                levels[link] = len(ends) + k

        # heads down or up to their level
        step = TRACK + TRACK_SPACE
        low, high = outline.heads[0].bottom, outline.heads[1].top
        y_of = {}
        for link, level in levels.items():
            offset = TRACK_TOP + TRACK // 2 + level * step
            y_of[link] = low - offset if link.side == BOTTOM else high + offset
            for slot in link.slots:
                drop(plan, kit, heads[slot][link.side], y_of[link])

        # ring around the row and its levels
        row = plan.boundary(kit)
        east = row.right
        core = row + db.Box(row.left, min(y_of.values()) - TRACK // 2, east, max(y_of.values()) + TRACK // 2)
        region, west, side_x = enclose(plan, kit, core, self.ring, "ptap", RAIL)

        # Metal2 runs, ports from the west edge
        for link in sorted(levels, key=lambda link: (link.side, levels[link])):
            y = y_of[link]
            right = heads[link.slots[-1]][link.side].center().x + pad // 2
            if link.net in ports:
                track(plan, "Metal2.drawing", west, right, y)
                plan.pins.append(Pin(link.net, "Metal2.drawing",
                                     db.Box(west, y - TRACK // 2, region.left, y + TRACK // 2)))
                if link.net == RAIL:
                    square(plan, "Via1.drawing", side_x, y, via)
            else:
                left = heads[link.slots[0]][link.side].center().x - pad // 2
                track(plan, "Metal2.drawing", left, right, y)

        for layer in ("Metal1.drawing", "Metal2.drawing"):
            plan.obstructions.append((layer, region))
        return plan
