# ==============================================================================
# test_centroid.py   Common centroid of mirror branches from GDS
# ==============================================================================

import re
from dataclasses import replace
from itertools import combinations

import klayout.db as db
import pytest

from lumploadreg.cells import mirror_diode_n, mirror_fold, mirror_ratio3, mirror_series
from lumploadreg.checks import branch_centroids, centroid_problems
from lumploadreg.gdsread import CheckError
from lumploadreg.plan import snap, write_gds
from lumploadreg.primitives.row import DUMMY, ROW_GAP
from lumploadreg.units import spice_length


def pitch(mirror, kit):
    outline = kit.outline(mirror.model, spice_length(mirror.unit_width), spice_length(mirror.unit_length))
    return snap(outline.active.width() + ROW_GAP, kit.grid_nm)


# ------------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------------

# MT and MFP of one unit each stand two pitches either side of MBN at the
# centre of mirror_fold, so every pair that holds their drains must miss.
APART = {"mirror_fold": ("VBP", "VCP")}


@pytest.mark.parametrize("name", ["mirror_top", "mirror_fold", "mirror_min_n", "mirror_min_p", "mirror_three",
                                  "mirror_series", "mirror_stack3", "mirror_diode_n"])
def test_branches_share_a_centroid(built, sg13g2, name):
    gds = built / "gds" / f"{name}.gds"
    found = branch_centroids(gds, sg13g2)
    assert len(found) >= 2
    apart = set(APART.get(name, ()))
    assert apart <= set(found)

    # every pair reported once, and only the pairs of a branch set apart
    problems = centroid_problems(gds, sg13g2)
    pairs = [re.fullmatch(rf"{name}: (\w+) centroid at \(\S+, \S+\) um, (\w+) at \(\S+, \S+\) um, offset .*",
                          problem) for problem in problems]
    assert all(pairs), problems
    missed = {frozenset(pair.groups()) for pair in pairs}
    assert len(missed) == len(problems)
    assert missed == {frozenset(pair) for pair in combinations(found, 2) if apart & set(pair)}


def test_ratio3_offset_by_hand(built, sg13g2):
    # DUMMY DUMMY M9 M10 M9 M9 DUMMY DUMMY puts M10 (C) at slot 3, left of M9 (B) at (2 + 4 + 5) / 3
    centroids = branch_centroids(built / "gds" / "mirror_ratio3.gds", sg13g2)
    expected = 2 / 3 * pitch(mirror_ratio3(), sg13g2)
    assert abs(centroids["B"][0] - centroids["C"][0] - expected) <= sg13g2.grid_nm
    assert centroids["B"][1] == centroids["C"][1]


# Two odd branches in one row cannot share a centroid, so this stays a listed miss.
@pytest.mark.xfail(strict=True, reason="mirror_ratio3: M9 (B) centroid 1.52 um right of M10 (C), "
                                       "pitch 2.28 um, two odd branches in one row")
def test_ratio3_shares_a_centroid(built, sg13g2):
    assert centroid_problems(built / "gds" / "mirror_ratio3.gds", sg13g2) == []


# ------------------------------------------------------------------------------
# Limit of one grid step
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("steps", [1, -1, 2, -2])
def test_moved_diode_device(tmp_path, sg13g2, steps):
    mirror = mirror_diode_n()
    plan = mirror.plan()
    (diode,) = [branch.name for branch in mirror.branches if branch.gate == branch.drain]
    index = [unit for unit, _, _ in mirror.slots()].index(diode)
    device = plan.devices[index]
    plan.devices[index] = replace(device, at=db.Trans(steps * sg13g2.grid_nm, 0) * device.at)
    gds = tmp_path / "moved.gds"
    write_gds(plan, sg13g2, gds)

    centroids = branch_centroids(gds, sg13g2)
    assert centroids["G"][0] - centroids["B"][0] == steps * sg13g2.grid_nm
    problems = centroid_problems(gds, sg13g2)
    if abs(steps) == 1:
        assert problems == []
    else:
        assert len(problems) == 1 and "G" in problems[0] and "B" in problems[0]


def test_series_devices_counted(tmp_path, sg13g2):
    mirror = mirror_series()
    plan = mirror.plan()
    gds = tmp_path / "series.gds"
    write_gds(plan, sg13g2, gds)
    before = branch_centroids(gds, sg13g2)

    # source end of the first M11 stack, four devices drain to A
    index = mirror.slots().index(("M11", 1, 2))
    device = plan.devices[index]
    plan.devices[index] = replace(device, at=db.Trans(4 * sg13g2.grid_nm, 0) * device.at)
    write_gds(plan, sg13g2, gds)
    after = branch_centroids(gds, sg13g2)
    assert after["A"][0] - before["A"][0] == sg13g2.grid_nm
    assert after["A2"] == before["A2"]


# ------------------------------------------------------------------------------
# Inputs that cannot be measured
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path, sg13g2):
    with pytest.raises(CheckError, match="no such GDS"):
        branch_centroids(tmp_path / "absent.gds", sg13g2)


def test_garbled_file(tmp_path, sg13g2):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"this is not a GDS stream\n" * 8)
    with pytest.raises(CheckError, match="unreadable"):
        branch_centroids(gds, sg13g2)


def test_empty_top_cell(tmp_path, sg13g2):
    layout = sg13g2.layout()
    layout.create_cell("empty")
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    with pytest.raises(CheckError, match="no nmosHV or pmosHV device"):
        branch_centroids(gds, sg13g2)


def test_drain_on_no_track(tmp_path, sg13g2):
    mirror = mirror_fold()
    plan = mirror.plan()
    index = [unit for unit, _, _ in mirror.slots()].index("M12")
    device = plan.devices[index]
    strip = sg13g2.outline(device.model, device.width, device.length).strips[1].transformed(device.at)

    # drop from the drain strip down to its track
    drops = [shape for shape in plan.shapes if shape[0] == "Metal1.drawing" and shape[1].top == strip.bottom
             and (shape[1].left, shape[1].right) == (strip.left, strip.right)]
    assert len(drops) == 1
    plan.shapes.remove(drops[0])
    gds = tmp_path / "open.gds"
    write_gds(plan, sg13g2, gds)
    with pytest.raises(CheckError, match="drain strip reaches no Metal2 track"):
        branch_centroids(gds, sg13g2)


def test_ratio3_pattern_as_calculated():
    assert mirror_ratio3().pattern() == [DUMMY, DUMMY, "M9", "M10", "M9", "M9", DUMMY, DUMMY]
