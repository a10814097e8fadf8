# ==============================================================================
# checks.py   Own layout checks on built GDS
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import klayout.db as db

from .gdsread import CheckError, Nets, centre, layer, placed, read_top, straight_units
from .netlist import walk
from .rules import spacing_problems, tie_problems, worst
from .structure import structure_faults
from .tech import CAPACITORS, DEVICES, RESISTORS, Kit, KitError, kit as default_kit


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

def ring_problems(gds: Path, net: str, kit: Kit | None = None) -> list[str]:
    """A guard ring cell holds one closed tap loop on Activ and on Metal1, labelled net.

    Returns one line for each problem; an empty list is a closed, labelled ring.
    """
    kit = kit or default_kit()
    layout, top = read_top(gds)
    problems = []
    metal = None
    for name in ("Activ.drawing", "Metal1.drawing"):
        region = layer(layout, top, kit, name)
        if region.is_empty():
            raise CheckError(f"{gds}: no {name} shapes in {top.name}")
        polygons = list(region.each())
        holes = [polygon.holes() for polygon in polygons]
        if len(polygons) != 1 or holes[0] != 1:
            where = polygons[0].bbox() if polygons else None
            problems.append(f"{top.name}: {name} is {len(polygons)} pieces with {sum(holes)} holes, "
                            f"not one closed loop (near {where})")
        if name == "Metal1.drawing":
            metal = region

    # label of the ring's net on its metal
    index = layout.find_layer(*kit.layer("Metal1.text"))
    labels = []
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text_string, shape.text_pos))
    on_metal = [text for text, position in labels
                if text == net and metal.interacting(db.Region(db.Box(position, position).enlarged(1, 1))).count()]
    if not on_metal:
        problems.append(f"{top.name}: no label {net} on the ring's Metal1 (labels: {[t for t, _ in labels]})")
    return problems


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def _read_nets(gds: Path, kit: Kit) -> tuple[db.Layout, db.Cell, Nets]:

    # The PCell library must be registered before reading, so that device
    # cells come back as PCell variants with their parameters.
    kit.library()
    layout, top = read_top(gds)
    if abs(layout.dbu - 0.001) > 1e-9:
        raise CheckError(f"{gds}: database unit {layout.dbu} um, expected 0.001")
    return layout, top, Nets(layout, top, kit)


# ------------------------------------------------------------------------------
# Transistor centroids
# ------------------------------------------------------------------------------

def branch_centroids(gds: Path, kit: Kit | None = None) -> dict[str, tuple[float, float]]:
    """Mean gate centre (x, y) of every device stack draining to each net, in nm.

    A stack is a run of devices joined drain strip to source strip by a lone
    Metal1 piece. Its far strip must lie on a net with exactly one label, which
    names the branch. A stack whose far strip is on the same net as its near
    strip is tied off (a dummy) and left out.
    """
    kit = kit or default_kit()
    layout, top, nets = _read_nets(gds, kit)
    models = {basic: model for model, basic in DEVICES.items()}

    # devices with their gate centre and the nets of both strips
    devices = []
    for model, parameters, trans, where in placed(layout, top, gds, models, ("w", "l", "ng")):
        if str(parameters["ng"]) != "1":
            raise CheckError(f"{where} is not a single-finger kit PCell (ng={parameters['ng']})")
        outline = kit.outline(model, str(parameters["w"]), str(parameters["l"]))
        gate = outline.gate.transformed(trans)
        ends = [nets.net(strip.transformed(trans).center()) for strip in outline.strips]
        if None in ends:
            raise CheckError(f"{where}: a strip lies on no Metal1")
        devices.append(((gate.left + gate.right) / 2, (gate.bottom + gate.top) / 2, ends[0], ends[1], where))
    if not devices:
        raise CheckError(f"{gds}: no nmosHV or pmosHV device in {top.name}")
    devices.sort(key=lambda device: (device[1], device[0]))

    # stacks followed from a near strip on a routed net to a far strip on one
    gates: dict[str, list[tuple[float, float]]] = {}
    visited = set()
    for start in range(len(devices)):
        if nets.alone(devices[start][2]):
            continue
        stack = [start]
        while nets.alone(devices[stack[-1]][3]):
            following = [k for k in range(len(devices)) if k != stack[-1] and devices[k][2] == devices[stack[-1]][3]]
            if len(following) != 1 or following[0] in stack:
                raise CheckError(f"{devices[stack[-1]][4]}: drain strip reaches no Metal2 track")
            stack.append(following[0])
        visited.update(stack)
        source, drain = devices[start][2], devices[stack[-1]][3]
        if drain == source:
            continue
        names = nets.names(drain)
        if len(names) != 1:
            raise CheckError(f"{devices[stack[-1]][4]}: drain net carries labels {sorted(names)}, expected one")
        gates.setdefault(next(iter(names)), []).extend(devices[k][:2] for k in stack)
    lost = [devices[k][4] for k in range(len(devices)) if k not in visited]
    if lost:
        raise CheckError(f"{lost[0]}: in no stack that starts on a routed net ({len(lost)} such devices)")
    if not gates:
        raise CheckError(f"{gds}: every device in {top.name} is tied off, no branch drains to a track")
    return {net: _mean(points) for net, points in gates.items()}


def _mean(points: list[tuple[float, float]]) -> tuple[float, float]:
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


# ------------------------------------------------------------------------------
# Resistor chains
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Chain:
    """Units in series between two labelled nets, with the centroid of their bodies in nm."""

    start: str
    end: str
    units: int
    centroid: tuple[float, float]


def resistor_chains(gds: Path, kit: Kit | None = None) -> dict[str, Chain]:
    """Every chain of resistor units between labelled nets, named START-END in label order.

    A unit whose two heads share a net is tied off (a dummy) and left out. An
    unlabelled net must join exactly two units.
    """
    kit = kit or default_kit()
    layout, top, nets = _read_nets(gds, kit)

    # units with their body centre and the nets of both heads
    units = [(*centre(body), list(ends), where) for body, ends, where in straight_units(layout, top, nets, kit, gds)]
    if not units:
        raise CheckError(f"{gds}: no rppd unit in {top.name}")

    # walk from every labelled net through unlabelled nets of two units
    joined: dict[tuple[str, int], list[int]] = {}
    for k, (_, _, ends, _) in enumerate(units):
        if ends[0] != ends[1]:
            for net in ends:
                joined.setdefault(net, []).append(k)
    for net, members in joined.items():
        names = nets.names(net)
        if len(names) > 1:
            raise CheckError(f"{units[members[0]][3]}: a head's net carries labels {sorted(names)}")
        if not names and len(members) != 2:
            raise CheckError(f"{units[members[0]][3]}: an unlabelled net joins {len(members)} units, not two")
    chains: dict[str, Chain] = {}
    walked = set()
    for net in sorted(joined, key=lambda net: sorted(nets.names(net))):
        if not nets.names(net):
            continue
        for first in joined[net]:
            if first in walked:
                continue
            path, here = walk([unit[2] for unit in units], joined, net, first, lambda net: bool(nets.names(net)))
            walked.update(path)
            if not nets.names(here):
                raise CheckError(f"{units[path[-1]][3]}: the chain from {sorted(nets.names(net))[0]} closes on "
                                 f"itself without reaching a labelled net")
            start, end = sorted((next(iter(nets.names(net))), next(iter(nets.names(here)))))
            name = f"{start}-{end}"
            while name in chains:
                name = f"{name}'"
            chains[name] = Chain(start, end, len(path), _mean([units[k][:2] for k in path]))
    lost = [units[k][3] for k in range(len(units)) if units[k][2][0] != units[k][2][1] and k not in walked]
    if lost:
        raise CheckError(f"{lost[0]}: in no chain that starts on a labelled net ({len(lost)} such units)")
    if not chains:
        raise CheckError(f"{gds}: every unit in {top.name} is tied off, no chain joins two labelled nets")
    return chains


# ------------------------------------------------------------------------------
# MIM plates
# ------------------------------------------------------------------------------

def mim_problems(gds: Path, top_net: str, bottom_net: str, units: int, kit: Kit | None = None) -> list[str]:
    """Problems of a MIM array cell, one line each; an empty list is a sound array.

    A sound array holds units cmim devices, their top plates one TopMetal1
    piece with the single label top_net, their bottom plates one Metal5
    piece with the single label bottom_net, and no TopVia1 between them.
    """
    kit = kit or default_kit()
    kit.library()
    layout, top = read_top(gds)
    basics = {basic: model for model, basic in CAPACITORS.items()}
    found = list(placed(layout, top, gds, basics, ("w", "l")))
    if not found:
        raise CheckError(f"{gds}: no cmim unit in {top.name}")
    problems = []
    if len(found) != units:
        problems.append(f"{top.name}: {len(found)} cmim units, expected {units}")

    bodies = layer(layout, top, kit, "MIM.drawing")
    for plate, net in (("TopMetal1", top_net), ("Metal5", bottom_net)):
        pieces = list(layer(layout, top, kit, f"{plate}.drawing").each())
        labels = []
        index = layout.find_layer(*kit.layer(f"{plate}.text"))
        for shape in (top.shapes(index).each() if index is not None else []):
            if shape.is_text():
                labels.append((shape.text_string, [k for k, piece in enumerate(pieces) if piece.inside(shape.text_pos)]))
        if len(pieces) != 1:
            problems.append(f"{top.name}: the {plate} plates are {len(pieces)} pieces, not one")
            continue
        if [text for text, found in labels if found] != [net] or len(labels) != 1:
            problems.append(f"{top.name}: the {plate} piece carries the labels {[text for text, _ in labels]}, "
                            f"expected exactly {net}")
        apart = bodies.not_interacting(db.Region(pieces[0]))
        if not apart.is_empty():
            problems.append(f"{top.name}: {apart.count()} MIM bodies are off the {plate} piece")

    # TopVia1 is the only cut from Metal5 up to TopMetal1
    cuts = layer(layout, top, kit, "TopVia1.drawing")
    if not cuts.is_empty():
        problems.append(f"{top.name}: {cuts.count()} TopVia1 cuts join {top_net} to {bottom_net}")
    return problems


# ------------------------------------------------------------------------------
# Common centroid
# ------------------------------------------------------------------------------

def centroids(gds: Path, kit: Kit | None = None) -> dict[str, tuple[float, float]]:
    """Centroid of each transistor branch, or of each resistor chain where the cell holds no transistor."""
    kit = kit or default_kit()
    kit.library()
    layout, top = read_top(gds)
    basics = {layout.cell(instance.cell_index).basic_name() for instance in top.each_inst()}
    if basics & set(DEVICES.values()):
        return branch_centroids(gds, kit)
    if basics & set(RESISTORS.values()):
        return {name: chain.centroid for name, chain in resistor_chains(gds, kit).items()}
    raise CheckError(f"{gds}: no nmosHV, pmosHV or rppd device in {top.name}")


def centroid_problems(gds: Path, kit: Kit | None = None) -> list[str]:
    """One line for each pair whose centroids differ by more than one grid step along x or y."""
    kit = kit or default_kit()
    problems = []
    for (first, left), (second, right) in combinations(centroids(gds, kit).items(), 2):
        offset = (right[0] - left[0], right[1] - left[1])
        if max(abs(offset[0]), abs(offset[1])) > kit.grid_nm:
            problems.append(f"{Path(gds).stem}: {first} centroid at ({left[0] / 1000:.4f}, {left[1] / 1000:.4f}) um, "
                            f"{second} at ({right[0] / 1000:.4f}, {right[1] / 1000:.4f}) um, offset "
                            f"({offset[0] / 1000:+.4f}, {offset[1] / 1000:+.4f}) um over the {kit.grid_nm} nm grid step")
    return problems


def main(argv: list[str] | None = None) -> int:
    """python -m lumploadreg.checks GDS ... prints every own-rule violation and structural fault."""
    parser = argparse.ArgumentParser(prog="lumploadreg.checks", description="run the own layout checks on built GDS")
    parser.add_argument("gds", nargs="+", type=Path, metavar="GDS")

    # The exit of argparse on -h or a usage error is caught and its status
    # returned, so that main returns a status when called from Python too.
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return int(stop.code or 0)

    try:
        kit = default_kit()
    except KitError as error:
        print(f"error {error}")
        return 1
    failed = 0
    for gds in args.gds:
        try:
            violations = [*tie_problems(gds, kit), *spacing_problems(gds, kit)]
            found = [*violations, *structure_faults(gds, kit)]
        except CheckError as error:
            print(f"error {error}")
            failed += 1
            continue
        except KitError as error:
            print(f"error {gds}: {error}")
            failed += 1
            continue
        for problem in found:
            print(f"fail {problem}")
        if violations:
            print(f"worst {gds.stem}: " + ", ".join(f"{rule} {violation.measured / 1000:.3f} um"
                                                   for rule, violation in sorted(worst(violations).items())))
        if found:
            failed += 1
        else:
            print(f"pass {gds.stem}: LU.b, wide-line spacing, rings closed, resistor rows end in dummies")
    print(f"checks: {len(args.gds) - failed} of {len(args.gds)} layouts clean")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
