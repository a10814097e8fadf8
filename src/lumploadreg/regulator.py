# ==============================================================================
# regulator.py   The wlreg block composed of its cells
# ==============================================================================

from collections import Counter
from dataclasses import dataclass, replace
from typing import Any

from . import cells
from .design import Design, wlreg as sized
from .primitives.mim import MimArray
from .primitives.pair import DiffPair
from .primitives.resistor import ResistorArray
from .primitives.row import DeviceRow
from .tech import CAPACITORS, DEVICES, RESISTORS
from .units import FieldError, plain

PORTS = ("VIN", "VSS", "VREF", "VOUT")

# the cells that may stand in a block, every one of them kit devices only
PRIMITIVES = (DeviceRow, DiffPair, ResistorArray, MimArray)
MODELS = set(DEVICES) | set(RESISTORS) | set(CAPACITORS)


@dataclass(frozen=True)
class Part:
    """One cell placed in the block, each port on the block net of its own name unless renamed."""

    cell: Any
    nets: tuple[tuple[str, str], ...] = ()

    @property
    def name(self) -> str:
        return f"X{self.cell.name}"

    def net(self, port: str) -> str:
        return dict(self.nets).get(port, port)


@dataclass(frozen=True)
class Regulator:
    """A block of placed cells that holds every device of a sized design exactly once.

    The views are written from the cells alone, so a change of a cell's field
    reaches the block's netlist, and its layout once that is drawn, together.
    joins ties a net of the parts to another inside the block, as SENSE to
    VOUT in wlreg; probe() writes the same block with those nets brought out
    as ports instead.
    """

    name: str
    design: Design
    parts: tuple[Part, ...]
    ports: tuple[str, ...] = PORTS
    joins: tuple[tuple[str, str], ...] = ()

    def __post_init__(self):
        owner = f"Regulator {self.name}"
        if not plain(self.name):
            raise FieldError(owner, "name", f"{self.name!r} is not a plain cell name")
        if not isinstance(self.design, Design):
            raise FieldError(owner, "design", f"{self.design!r} is not a sized Design")
        for port in self.ports:
            if not plain(port):
                raise FieldError(owner, "ports", f"{port!r} is not a plain net name")
        if len(set(self.ports)) != len(self.ports):
            raise FieldError(owner, "ports", f"{' '.join(self.ports)} names a port twice")
        names = Counter()
        for part in self.parts:
            if not isinstance(part, Part) or not isinstance(part.cell, PRIMITIVES):
                raise FieldError(owner, "parts", f"{part!r} is not a placed primitive cell")
            names[part.cell.name] += 1
            for port, net in part.nets:
                if port not in part.cell.ports:
                    raise FieldError(owner, "parts", f"{part.cell.name} has no port {port}")
                if not plain(net):
                    raise FieldError(owner, "parts", f"{net!r} on {part.cell.name}.{port} is not a plain net name")
        for net, onto in self.joins:
            if not (plain(net) and plain(onto)) or net in self.ports or net == onto:
                raise FieldError(owner, "joins", f"{net} onto {onto} does not tie an inner net to another")
        twice = sorted(name for name, number in names.items() if number > 1)
        if twice:
            raise FieldError(owner, "parts", f"{', '.join(twice)} placed twice")
        if self.name in names:
            raise FieldError(owner, "parts", f"a part is named like the block, {self.name}")
        self._devices(owner)
        self._nets(owner)

    def net(self, part: Part, port: str) -> str:
        """The block net of a part's port, after the joins."""
        net = part.net(port)
        return dict(self.joins).get(net, net)

    def line(self, part: Part) -> str:
        return f"{part.name} {' '.join(self.net(part, port) for port in part.cell.ports)} {part.cell.name}"

    def probe(self) -> "Regulator":
        """The same block with every joined net brought out as a port of its own, named <name>_probe."""
        return replace(self, name=f"{self.name}_probe", ports=self.ports + tuple(net for net, _ in self.joins),
                       joins=())

    # --------------------------------------------------------------------------
    # Checks against the design
    # --------------------------------------------------------------------------

    def devices(self) -> dict[str, tuple]:
        """Every transistor of the parts on block nets: model, units, unit width, length and four nets."""
        found: dict[str, list[tuple]] = {}
        for part in self.parts:
            cell = part.cell
            if isinstance(cell, DeviceRow):
                for branch in cell.branches:
                    nets = (branch.drain, branch.gate, branch.source, cell.rail)
                    found.setdefault(branch.name, []).append(
                        (cell.model, branch.units, cell.unit_width, cell.unit_length * cell.series,
                         *(self.net(part, net) for net in nets)))
            elif isinstance(cell, DiffPair):
                for half in cell.halves:
                    nets = (half.drain, half.gate, cell.source, cell.source)
                    found.setdefault(half.name, []).append(
                        ("sg13_hv_pmos", cell.units, cell.unit_width, cell.unit_length,
                         *(self.net(part, net) for net in nets)))
        doubled = sorted(name for name, places in found.items() if len(places) > 1)
        if doubled:
            raise FieldError(f"Regulator {self.name}", "parts", f"{', '.join(doubled)} drawn in more than one cell")
        return {name: places[0] for name, places in found.items()}

    def _devices(self, owner: str) -> None:
        drawn = self.devices()
        missing = [device.name for device in self.design.devices if device.name not in drawn]
        if missing:
            raise FieldError(owner, "parts", f"no cell draws {', '.join(missing)}")
        extra = sorted(set(drawn) - {device.name for device in self.design.devices})
        if extra:
            raise FieldError(owner, "parts", f"{', '.join(extra)} is drawn but not in the design")
        for device in self.design.devices:
            model, units, width, length, *nets = drawn[device.name]
            wanted = (device.model, device.fingers, device.width / device.fingers, device.length,
                      device.drain, device.gate, device.source, device.bulk)
            if (model, units, width, length, *nets) != wanted:
                raise FieldError(owner, "parts", f"{device.name} is drawn as {units} x {width}/{length} of {model} "
                                                 f"on {' '.join(nets)}, the design has {device.fingers} x "
                                                 f"{wanted[2]}/{device.length} of {device.model} on "
                                                 f"{' '.join(wanted[4:])}")
        divider = [part.cell for part in self.parts if part.cell.name == "rdiv"]
        units = tuple(resistor.units for resistor in divider[0].resistors) if divider else ()
        if units != tuple(self.design.divider_units):
            raise FieldError(owner, "parts", f"the divider holds {units or 'no'} units, the design "
                                             f"{self.design.divider_units}")

    def _nets(self, owner: str) -> None:
        terminals = Counter()
        for part in self.parts:
            for line in part.cell.spice().splitlines():
                words = line.split()
                models = [k for k, word in enumerate(words) if word in MODELS]
                if line[:1] in "Xx" and models:
                    nodes = words[1:models[0]]
                    terminals.update(self.net(part, node) for node in set(nodes) if node in part.cell.ports)
        unused = [port for port in self.ports if port not in terminals]
        if unused:
            raise FieldError(owner, "ports", f"{', '.join(unused)} reaches no device")
        floating = sorted(net for net, number in terminals.items() if number < 2 and net not in self.ports)
        if floating:
            raise FieldError(owner, "parts", f"{', '.join(floating)} reaches only one device")

    # --------------------------------------------------------------------------
    # SPICE
    # --------------------------------------------------------------------------

    def spice(self) -> str:
        """Every cell's subcircuit, then the block of their instances."""
        lines = [part.cell.spice().rstrip("\n") for part in self.parts]
        lines += [f"* {self.name}: {len(self.parts)} cells, {len(self.design.devices)} devices of the sizing",
                  f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [self.line(part) for part in self.parts]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def wlreg(design: Design | None = None) -> Regulator:
    """The word-line regulator from the sized devices, SENSE joined to VOUT inside.

    The sense point is the top of the divider and the bottom plates of Cc
    and Cff; probe() brings it out on its own port for the loop bench.
    """
    design = design or sized()
    parts = (
        Part(cells.pass_mp(design)),
        Part(cells.pair_in(design)),
        Part(cells.mirror_tail(design)),
        Part(cells.mirror_fold(design)),
        Part(cells.pair_cg(design)),
        Part(cells.mirror_top(design)),
        Part(cells.cascode_top(design)),
        Part(cells.bias_n(design)),
        Part(cells.bias_p(design)),
        Part(cells.startup_n(design)),
        Part(cells.startup_p(design)),
        Part(cells.floor_ff(design)),
        Part(cells.stack_vcn(design)),
        Part(cells.stack_vcp(design)),
        Part(cells.rdiv(design), (("VOUT", "SENSE"),)),
        Part(cells.rbias(design)),
        Part(cells.ccomp()),
        Part(cells.cbyp()),
        Part(cells.cvcn()),
        *((Part(cells.cff(design)),) if design.cff_units else ()),
    )
    return Regulator(name="wlreg", design=design, parts=parts, joins=(("SENSE", "VOUT"),))


BLOCKS = {"wlreg": wlreg, "wlreg_probe": lambda: wlreg().probe()}
