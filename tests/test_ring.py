# ==============================================================================
# test_ring.py   GuardRing drawing and the closed-ring check
# ==============================================================================

from dataclasses import replace

import klayout.db as db
import pytest

from lumploadreg.cells import mirror_fold, mirror_top, ring_n, ring_p
from lumploadreg.checks import ring_problems
from lumploadreg.gdsread import CheckError
from lumploadreg.plan import Pin, write_gds
from lumploadreg.primitives.ring import GuardRing
from lumploadreg.units import FieldError


def write(plan, sg13g2, folder, name="ring"):
    path = folder / f"{name}.gds"
    write_gds(plan.normalised(sg13g2), sg13g2, path)
    return path


def opened(ring: GuardRing, gap_nm: int):
    """The ring's plan with its left side cut in two, gap_nm apart."""
    plan = ring.draw()
    left = ring.sides()[0]
    middle = left.center().y
    lower = db.Box(left.left, left.bottom, left.right, middle)
    upper = db.Box(left.left, middle + gap_nm, left.right, left.top)
    shapes = []
    for layer, box in plan.shapes:
        if box == left and layer in ("Activ.drawing", "Metal1.drawing"):
            shapes += [(layer, lower), (layer, upper)]
        else:
            shapes.append((layer, box))
    plan.shapes = shapes
    plan.pins = [Pin(p.net, p.layer, lower if p.box == left else p.box) for p in plan.pins]
    return plan


def test_built_rings_are_closed(built, sg13g2):
    assert ring_problems(built / "gds" / "ring_n.gds", "VIN", sg13g2) == []
    assert ring_problems(built / "gds" / "ring_p.gds", "VSS", sg13g2) == []


def test_rings_wrap_their_mirrors():
    assert ring_n().tap == "ntap" and ring_n().net == "VIN"
    assert ring_p().tap == "ptap" and ring_p().net == "VSS"
    assert mirror_top().guard() == ring_n()
    assert mirror_fold().guard() == ring_p()


def test_gap_of_one_grid_step_is_caught(tmp_path, sg13g2):
    ring = ring_p()
    touching = write(opened(ring, 0), sg13g2, tmp_path, "touching")
    assert ring_problems(touching, "VSS", sg13g2) == []
    gap = write(opened(ring, sg13g2.grid_nm), sg13g2, tmp_path, "gap")
    problems = ring_problems(gap, "VSS", sg13g2)
    assert len(problems) == 2
    assert "Activ.drawing is 1 pieces with 0 holes" in problems[0]
    assert "Metal1.drawing is 1 pieces with 0 holes" in problems[1]


def test_side_missing_is_caught(tmp_path, sg13g2):
    ring = ring_n()
    plan = ring.draw()
    left = ring.sides()[0]
    plan.shapes = [(layer, box) for layer, box in plan.shapes if not box.inside(left)]
    plan.pins = [pin for pin in plan.pins if pin.box != left]
    problems = ring_problems(write(plan, sg13g2, tmp_path), "VIN", sg13g2)
    assert any("not one closed loop" in line for line in problems)


def test_label_of_other_net_is_caught(built, sg13g2):
    problems = ring_problems(built / "gds" / "ring_n.gds", "VSS", sg13g2)
    assert problems == ["ring_n: no label VSS on the ring's Metal1 (labels: ['VIN'])"]


def test_missing_and_garbled_gds(tmp_path, sg13g2):
    with pytest.raises(CheckError, match="no such GDS file"):
        ring_problems(tmp_path / "none.gds", "VSS", sg13g2)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a GDS stream\n" * 4)
    with pytest.raises(CheckError, match="unreadable GDS"):
        ring_problems(garbled, "VSS", sg13g2)


def test_empty_cell_cannot_pass(tmp_path, sg13g2):
    layout = sg13g2.layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="no Activ.drawing shapes"):
        ring_problems(path, "VSS", sg13g2)


def test_ring_netlist_has_only_its_port():
    assert ring_p().spice().splitlines()[1:] == [".subckt ring_p VSS", ".ends ring_p"]


@pytest.mark.parametrize("change, field", [
    ({"tap": "nokit"}, "tap"),
    ({"width": "3 V"}, "width"),
    ({"height": "0 um"}, "height"),
    ({"ring_width": "0.295 um"}, "ring_width"),
    ({"width": "ten"}, "width"),
])
def test_ring_fields(change, field):
    with pytest.raises(FieldError, match=rf"GuardRing ring_p\.{field}"):
        replace(ring_p(), **change)


def test_ring_of_its_own_well(tmp_path, sg13g2):
    ring = replace(ring_n(), name="ring_tail", net="TAIL")
    assert ring.spice().splitlines()[1] == ".subckt ring_tail TAIL"
    path = write(ring.draw(), sg13g2, tmp_path, "ring_tail")
    assert ring_problems(path, "TAIL", sg13g2) == []
    assert len(ring_problems(path, "VIN", sg13g2)) == 1


@pytest.mark.parametrize("ring, net, message", [
    (ring_p, "TAIL", "ties the substrate"),
    (ring_n, "1TAIL", "not a plain net name"),
    (ring_n, "TAIL B", "not a plain net name"),
])
def test_ring_net_refused(ring, net, message):
    with pytest.raises(FieldError, match=rf"\.net: .*{message}"):
        replace(ring(), net=net)
