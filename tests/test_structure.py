# ==============================================================================
# test_structure.py   Closed guard rings and resistor row dummies
# ==============================================================================

import klayout.db as db
import pytest

from lumploadreg.cells import CELLS, SIZES, mirror_fold, rdiv, ring_n, ring_p
from lumploadreg.checks import main
from lumploadreg.gdsread import CheckError
from lumploadreg.plan import Plan, write_gds
from lumploadreg.rules import spacing_problems, tie_problems
from lumploadreg.structure import dummy_faults, ring_faults, structure_faults


def write(plan, sg13g2, folder, name="cell"):
    path = folder / f"{name}.gds"
    write_gds(plan, sg13g2, path)
    return path


def without_side(plan: Plan, side: db.Box) -> None:
    """Drop every shape drawn on one side of a ring, contacts included."""
    plan.shapes = [(layer, box) for layer, box in plan.shapes if not box.inside(side.enlarged(500, 500))]


def ring_child(plan: Plan) -> Plan:
    rings = [child for child, _ in plan.children if child.name.startswith("ring")]
    assert len(rings) == 1
    return rings[0]


# ------------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------------

def test_every_built_cell_is_sound(built, sg13g2):
    found = {gds.stem: [str(fault) for fault in structure_faults(gds, sg13g2)]
             for gds in sorted((built / "gds").glob("*.gds"))}
    assert set(CELLS) | set(SIZES) <= set(found)
    assert {name: faults for name, faults in found.items() if faults} == {}


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("index, name", [(0, "left"), (1, "right"), (2, "bottom"), (3, "top")])
def test_ring_with_one_side_missing(tmp_path, sg13g2, index, name):
    ring = ring_p()
    plan = ring.draw()
    without_side(plan, ring.sides()[index])
    faults = ring_faults(write(plan, sg13g2, tmp_path, name), sg13g2)
    assert [fault.what for fault in faults] == ["ring open: ptap Activ is bent but encloses nothing"]


def test_open_ring_leaves_its_devices_outside(tmp_path, sg13g2):
    plan = mirror_fold().plan()
    child = ring_child(plan)
    without_side(child, child_sides(child)[3])
    faults = ring_faults(write(plan, sg13g2, tmp_path), sg13g2)
    assert "ring open: ptap Activ is bent but encloses nothing" in str(faults[0])

    # every unit and dummy of the row, each at its own gate
    channels = [fault for fault in faults if "nmos channel lies in no closed ptap ring" in fault.what]
    gates = [sg13g2.outline(device.model, device.width, device.length).gate.transformed(device.at).center().x
             for device in plan.devices]
    assert len(gates) == len(mirror_fold().slots()) > 0
    assert sorted(fault.at[0] for fault in channels) == sorted(gates)


def child_sides(child: Plan) -> list[db.Box]:
    """The four Activ sides of a ring plan, left, right, bottom and top."""
    sides = [box for layer, box in child.shapes if layer == "Activ.drawing"]
    assert len(sides) == 4
    return sides


def test_cut_in_the_metal_only(tmp_path, sg13g2):
    ring = ring_n()
    plan = ring.draw()
    left = ring.sides()[0]
    middle = left.center().y
    plan.shapes = [(layer, box) for layer, box in plan.shapes if not (layer == "Metal1.drawing" and box == left)]
    plan.add("Metal1.drawing", db.Box(left.left, left.bottom, left.right, middle))
    plan.add("Metal1.drawing", db.Box(left.left, middle + sg13g2.grid_nm, left.right, left.top))
    faults = ring_faults(write(plan, sg13g2, tmp_path), sg13g2)
    assert [fault.what for fault in faults] == [
        "ring open: Metal1 over the ntap ring is 1 pieces with 0 holes, not one loop"]


def test_ring_of_two_loops(tmp_path, sg13g2):
    ring = ring_p()
    plan = ring.draw()
    left, right = ring.sides()[:2]
    bar = db.Box(left.right, left.center().y - 500, right.left, left.center().y + 500)
    for layer in ("Activ.drawing", "Metal1.drawing", "pSD.drawing"):
        plan.add(layer, bar)
    faults = ring_faults(write(plan, sg13g2, tmp_path), sg13g2)
    assert [fault.what for fault in faults] == ["ring open: ptap Activ has 2 holes, not one loop"]


def test_ptap_ring_side_without_implant(tmp_path, sg13g2):
    ring = ring_p()
    plan = ring.draw()
    top = ring.sides()[3]
    plan.shapes = [(layer, box) for layer, box in plan.shapes
                   if not (layer == "pSD.drawing" and box.center() == top.center())]
    faults = ring_faults(write(plan, sg13g2, tmp_path), sg13g2)
    assert [fault.what for fault in faults] == ["ring implant: part of a ptap ring lacks pSD, so it is N+ there"]


def test_resistors_in_an_n_well_ring(tmp_path, sg13g2):
    """The rdiv ring turned into an ntap ring: no rppd body is in a ptap ring."""
    plan = rdiv().plan()
    child = ring_child(plan)
    child.shapes = [(layer, box) for layer, box in child.shapes if layer != "pSD.drawing"]
    outer = db.Box()
    for box in child_sides(child):
        outer += box
    child.add("NWell.drawing", outer.enlarged(620, 620))
    faults = ring_faults(write(plan, sg13g2, tmp_path), sg13g2)
    assert len(faults) == 27
    assert {fault.what for fault in faults} == {"ring open or missing: rppd body lies in no closed ptap ring"}


def test_device_outside_a_closed_ring(tmp_path, sg13g2):
    plan = mirror_fold().plan()
    plan.devices[0].at = db.Trans(-40000, 0) * plan.devices[0].at
    faults = ring_faults(write(plan, sg13g2, tmp_path), sg13g2)
    assert len(faults) == 1 and "nmos channel lies in no closed ptap ring" in faults[0].what


# ------------------------------------------------------------------------------
# Resistor rows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("end, index", [("east", -1), ("west", 0)])
def test_end_dummy_missing(tmp_path, sg13g2, end, index):
    plan = rdiv().plan()
    del plan.devices[index]
    faults = dummy_faults(write(plan, sg13g2, tmp_path), sg13g2)
    assert len(faults) == 1
    assert faults[0].what.startswith(f"dummy missing: the {end} end of a row of 26 rppd units is a unit from ")
    assert "rdiv: dummy missing" in str(faults[0])


def test_both_end_dummies_missing(tmp_path, sg13g2):
    plan = rdiv().plan()
    del plan.devices[-1]
    del plan.devices[0]
    faults = dummy_faults(write(plan, sg13g2, tmp_path), sg13g2)
    assert [fault.what.split(" end")[0] for fault in faults] == ["dummy missing: the west",
                                                                  "dummy missing: the east"]


@pytest.mark.parametrize("faulty", [0, 1])
def test_two_arrays_side_by_side(tmp_path, sg13g2, faulty):
    """Two rdiv arrays one level down, 10 um apart: each is a row, and only the faulty one is caught."""
    arrays = []
    for k in range(2):
        plan = rdiv().plan()
        plan.name = f"rdiv_{k}"
        if k == faulty:
            del plan.devices[-1]
        arrays.append(plan)
    width = arrays[0].boundary(sg13g2).width()
    top = Plan("two", children=[(arrays[0], db.Trans(0, 0)), (arrays[1], db.Trans(width + 10000, 0))])
    faults = dummy_faults(write(top, sg13g2, tmp_path), sg13g2)
    assert len(faults) == 1 and "east end of a row of 26" in faults[0].what
    assert (faults[0].at[0] > width) == (faulty == 1)


def test_turned_unit_is_refused(tmp_path, sg13g2):
    plan = rdiv().plan()
    device = plan.devices[5]
    extent = device.extent(sg13g2)
    device.at = db.Trans(db.Trans.R180, db.Vector(extent.right, extent.top) + device.at.disp - extent.p1)
    with pytest.raises(CheckError, match="rppd at .* is rotated, mirrored or scaled, not one upright device"):
        dummy_faults(write(plan, sg13g2, tmp_path), sg13g2)


# ------------------------------------------------------------------------------
# Unreadable input and the command
# ------------------------------------------------------------------------------
# bad inputs, for every own layout check

@pytest.mark.parametrize("check", [tie_problems, spacing_problems, ring_faults, dummy_faults, structure_faults])
def test_missing_garbled_and_empty_gds(tmp_path, sg13g2, check):
    with pytest.raises(CheckError, match="no such GDS file"):
        check(tmp_path / "none.gds", sg13g2)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02" + b"garbled" * 8)
    with pytest.raises(CheckError, match="unreadable GDS"):
        check(garbled, sg13g2)
    empty = tmp_path / "empty.gds"
    layout = sg13g2.layout()
    layout.create_cell("empty")
    layout.write(str(empty))
    with pytest.raises(CheckError, match="is empty"):
        check(empty, sg13g2)


def test_command(built, tmp_path, sg13g2, capsys):
    assert main([str(built / "gds" / "rdiv.gds"), str(built / "gds" / "mirror_fold.gds")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "checks: 2 of 2 layouts clean"

    plan = rdiv().plan()
    del plan.devices[-1]
    faulty = write(plan, sg13g2, tmp_path, "rdiv")
    assert main([str(faulty), str(built / "gds" / "ring_p.gds")]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("fail rdiv: dummy missing") and out[-1] == "checks: 1 of 2 layouts clean"

    shapes = tmp_path / "wide.gds"
    layout = sg13g2.layout()
    cell = layout.create_cell("wide")
    for box in (db.Box(0, 0, 2000, 400), db.Box(0, 610, 2000, 810), db.Box(0, -390, 2000, -190)):
        cell.shapes(layout.layer(*sg13g2.layer("Metal1.drawing"))).insert(box)
    layout.write(str(shapes))
    assert main([str(shapes)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert [line.split(" at ")[0] for line in out[:2]] == ["fail wide: M1.e", "fail wide: M1.e"]
    assert out[2] == "worst wide: M1.e 0.190 um"

    assert main([str(tmp_path / "none.gds")]) == 1
    assert capsys.readouterr().out.startswith("error ")
    assert main([]) == 2
