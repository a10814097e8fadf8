# ==============================================================================
# test_rules.py   Substrate-tie distance and wide-line spacing checks
# ==============================================================================

import json
import math

import klayout.db as db
import pytest

from lumploadreg.rules import SPACINGS, Violation, spacing_problems, tie_problems, worst
from lumploadreg.tech import KitError

CELLS = ["mirror_fold", "mirror_series", "mirror_three", "mirror_min_n", "mirror_diode_n", "mirror_top",
         "pair_in", "rdiv", "rbias", "ring_p", "ring_n"]

# the limits as the kit's layout rules state them, in nm: space, width, run
WIDE = {
    "M1.e": (220, 300, 1000), "M1.f": (600, 10000, 10000),
    **{f"M{n}.e": (240, 390, 1000) for n in range(2, 6)},
    **{f"M{n}.f": (600, 10000, 10000) for n in range(2, 6)},
    "TM2.bR": (5000, 5000, 50000),
}


def layout_file(sg13g2, folder, shapes, name="cell"):
    """A GDS of one cell holding boxes on named layers."""
    layout = sg13g2.layout()
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*sg13g2.layer(layer))).insert(box)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(x, y, size=1000):
    box = db.Box(x, y, x + size, y + size)
    return [("Activ.drawing", box), ("pSD.drawing", box.enlarged(100, 100))]


def nplus(x, y, size=1000):
    return [("Activ.drawing", db.Box(x, y, x + size, y + size))]


# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------

def test_deck_values_are_the_stated_limits(sg13g2):
    assert sg13g2.deck_rule("LU_b") == 20000
    for spacing in SPACINGS:
        stated = WIDE[spacing.rule]
        assert tuple(sg13g2.deck_rule(key) for key in (spacing.space, spacing.width, spacing.run)) == stated


def test_missing_deck_fails(kit_copy):
    with pytest.raises(KitError, match="DRC rule table .* is unreadable"):
        kit_copy().deck_rule("LU_b")


@pytest.mark.parametrize("value, message", [
    ("twenty", "is not a positive length"),
    (0, "is not a positive length"),
    (True, "is not a positive length"),
    (None, "has no DRC rule"),
])
def test_garbled_deck_value_fails(kit_copy, sg13g2, value, message):
    copy = kit_copy()
    rules = json.loads(sg13g2.deck.read_text())
    if value is None:
        del rules["drc_rules"]["LU_b"]
    else:
        rules["drc_rules"]["LU_b"] = value
    copy.deck.parent.mkdir(parents=True)
    copy.deck.write_text(json.dumps(rules))
    with pytest.raises(KitError, match=message):
        copy.deck_rule("LU_b")


def test_garbled_deck_table_fails(kit_copy):
    copy = kit_copy()
    copy.deck.parent.mkdir(parents=True)
    copy.deck.write_text("{ not json")
    with pytest.raises(KitError, match="unreadable"):
        copy.deck_rule("LU_b")


# ------------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_built_cells_are_clean(built, sg13g2, name):
    gds = built / "gds" / f"{name}.gds"
    assert tie_problems(gds, sg13g2) == []
    assert spacing_problems(gds, sg13g2) == []


# ------------------------------------------------------------------------------
# Substrate-tie distance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gap, far", [(18995, None), (19000, None), (19005, 20005)])
def test_tie_distance_limit(tmp_path, sg13g2, gap, far):
    """The far edge of a 1 um N+ square sits gap + 1 um east of the tie."""
    path = layout_file(sg13g2, tmp_path, tie(0, 0) + nplus(1000 + gap, 0))
    problems = tie_problems(path, sg13g2)
    if far is None:
        assert problems == []
    else:
        assert len(problems) == 1
        assert problems[0].measured == pytest.approx(far, abs=0.5)
        assert problems[0].rule == "LU.b" and problems[0].limit == 20000
        assert "limit 20.000 um" in str(problems[0])


def test_tie_distance_by_hand_on_the_diagonal(tmp_path, sg13g2):
    """The far corner (16, 16) um lies 15 um x sqrt(2) from the tie corner (1, 1) um."""
    path = layout_file(sg13g2, tmp_path, tie(0, 0) + nplus(15000, 15000))
    problems = tie_problems(path, sg13g2)
    assert len(problems) == 1
    assert problems[0].measured == pytest.approx(15000 * math.sqrt(2), abs=0.5)
    assert problems[0].at == (16000, 16000)


def test_farthest_point_between_two_ties(tmp_path, sg13g2):
    """A 40 um N+ strip between ties 42 um apart: its middle lies 21 um from both, its corners 1 um."""
    path = layout_file(sg13g2, tmp_path, tie(0, 0) + tie(43000, 0) + [("Activ.drawing", db.Box(2000, 0, 42000, 1000))])
    problems = tie_problems(path, sg13g2)
    assert len(problems) == 1
    assert problems[0].measured == pytest.approx(21000, abs=50)
    assert problems[0].at[0] == pytest.approx(22000, abs=50)


def test_nearer_tie_counts(tmp_path, sg13g2):
    """A second tie beside the far N+ clears it, whichever side it is drawn on."""
    for second in (tie(40000, 0), tie(-40000, 0)):
        far = 30000 if second[0][1].left > 0 else -30000
        path = layout_file(sg13g2, tmp_path, tie(0, 0) + second + nplus(far, 0))
        assert tie_problems(path, sg13g2) == []


def test_n_well_and_p_well_block_are_left_out(tmp_path, sg13g2):
    well = [("NWell.drawing", db.Box(29000, -1000, 32000, 2000))]
    assert tie_problems(layout_file(sg13g2, tmp_path, tie(0, 0) + nplus(30000, 0) + well, "well"), sg13g2) == []
    block = [("PWell.block", db.Box(29000, -1000, 32000, 2000))]
    assert tie_problems(layout_file(sg13g2, tmp_path, tie(0, 0) + nplus(30000, 0) + block, "block"), sg13g2) == []


def test_tie_inside_an_n_well_is_no_tie(tmp_path, sg13g2):
    well = [("NWell.drawing", db.Box(-1000, -1000, 2000, 2000))]
    problems = tie_problems(layout_file(sg13g2, tmp_path, tie(0, 0) + well + nplus(3000, 0)), sg13g2)
    assert len(problems) == 1 and math.isinf(problems[0].measured)
    assert "N+ area with no substrate tie in the cell, limit 20.000 um" in str(problems[0])


def test_every_far_area_is_reported(tmp_path, sg13g2):
    path = layout_file(sg13g2, tmp_path, tie(0, 0) + nplus(25000, 0) + nplus(0, 30000))
    found = sorted(problem.measured for problem in tie_problems(path, sg13g2))
    assert found == pytest.approx([25000, 30000], abs=0.5)


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def pair(layer, width, gap, run, narrow=None):
    """A line of the given width and a second line gap above it, both run long."""
    narrow = narrow or width
    return [(f"{layer}.drawing", db.Box(0, 0, run, width)),
            (f"{layer}.drawing", db.Box(0, width + gap, run, width + gap + narrow))]


@pytest.mark.parametrize("spacing", SPACINGS, ids=[spacing.rule for spacing in SPACINGS])
def test_each_rule_just_inside_and_just_past(tmp_path, sg13g2, spacing):
    space, width, run = WIDE[spacing.rule]
    narrow = 2000 if spacing.layer == "TopMetal2" else 200
    cases = {
        "past": (width + 10, space - 5, run + 10, 1),
        "space": (width + 10, space, run + 10, 0),
        "width": (width, space - 5, run + 10, 0),
        "run": (width + 10, space - 5, run, 0),
    }
    for name, (wide, gap, length, count) in cases.items():
        path = layout_file(sg13g2, tmp_path, pair(spacing.layer, wide, gap, length, narrow), name)
        found = [problem for problem in spacing_problems(path, sg13g2) if problem.rule == spacing.rule]
        assert len(found) == count, (name, [str(problem) for problem in found])
        if count:
            assert found[0].measured == gap and found[0].limit == space


def test_two_wide_lines_are_caught(tmp_path, sg13g2):
    """Both lines wide: the space between two of the rule's own lines."""
    path = layout_file(sg13g2, tmp_path, pair("Metal1", 310, 215, 1010))
    found = spacing_problems(path, sg13g2)
    assert [(problem.rule, problem.measured) for problem in found] == [("M1.e", 215)]


def test_notch_of_one_line_is_caught(tmp_path, sg13g2):
    """A wide line folded back on itself, 0.235 um apart over 2.6 um."""
    shapes = [("Metal2.drawing", db.Box(0, 0, 3000, 400)), ("Metal2.drawing", db.Box(0, 0, 400, 1200)),
              ("Metal2.drawing", db.Box(0, 635, 3000, 1035))]
    found = spacing_problems(layout_file(sg13g2, tmp_path, shapes), sg13g2)
    assert [(problem.rule, problem.measured) for problem in found] == [("M2.e", 235)]


def test_run_counts_only_the_wide_part(tmp_path, sg13g2):
    """A line wide for 0.9 um and narrow beyond: the run beside its wide part is under 1 um."""
    shapes = [("Metal1.drawing", db.Box(0, 0, 900, 310)), ("Metal1.drawing", db.Box(900, 0, 3000, 200)),
              ("Metal1.drawing", db.Box(0, 525, 3000, 725))]
    assert spacing_problems(layout_file(sg13g2, tmp_path, shapes), sg13g2) == []


def test_measured_space_by_hand(tmp_path, sg13g2):
    """Lines drawn from y 0 to 0.31 um and from 0.5 um: the space is 0.19 um."""
    shapes = [("Metal1.drawing", db.Box(0, 0, 2000, 310)), ("Metal1.drawing", db.Box(500, 500, 1600, 700))]
    found = spacing_problems(layout_file(sg13g2, tmp_path, shapes), sg13g2)
    assert len(found) == 1 and found[0].measured == 190
    assert found[0].at == (1050, 405)
    assert str(found[0]) == ("cell: M1.e at (1.050, 0.405) um, Metal1 space beside a line wider than 0.3 um "
                             "is 0.190 um, limit 0.220 um")


# ------------------------------------------------------------------------------
# Worst place
# ------------------------------------------------------------------------------

def violation(rule, measured):
    return Violation("cell", rule, (0, 0), measured, 20000 if rule == "LU.b" else 220, "")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_farthest_tie_and_the_smallest_space(order):
    found = [violation("LU.b", 21000), violation("LU.b", 25000), violation("M1.e", 210), violation("M1.e", 180)]
    chosen = worst(found[::order])
    assert chosen["LU.b"].measured == 25000
    assert chosen["M1.e"].measured == 180


@pytest.mark.parametrize("flip", [False, True])
def test_spaces_in_both_orders(tmp_path, sg13g2, flip):
    """Two neighbours of one wide line at 0.19 and 0.21 um, the nearer above or below."""
    below, above = (190, 210) if not flip else (210, 190)
    shapes = [("Metal1.drawing", db.Box(0, 0, 2000, 400)),
              ("Metal1.drawing", db.Box(0, 400 + above, 2000, 600 + above)),
              ("Metal1.drawing", db.Box(0, -below - 200, 2000, -below))]
    found = spacing_problems(layout_file(sg13g2, tmp_path, shapes), sg13g2)
    assert sorted(problem.measured for problem in found) == [190, 210]
    assert worst(found)["M1.e"].measured == 190
