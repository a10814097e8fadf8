# ==============================================================================
# test_pair.py   DiffPair netlist, rows, centroid and field checks
# ==============================================================================

import re
from dataclasses import replace

import klayout.db as db
import pytest

from lumploadreg.cells import first_pair, pair_in
from lumploadreg.checks import centroid_problems, centroids
from lumploadreg.plan import write_gds
from lumploadreg.primitives.row import DUMMY
from lumploadreg.primitives.pair import Half
from lumploadreg.design import wlreg
from lumploadreg.units import FieldError, spice_length

DEVICE = re.compile(r"X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+) ng=(\S+)")


def devices(text):
    lines = [line for line in text.splitlines() if line.startswith("X")]
    found = [DEVICE.fullmatch(line) for line in lines]
    assert all(found), lines
    return [match.groups() for match in found]


def gate_centre(kit, device):
    gate = kit.outline(device.model, device.width, device.length).gate.transformed(device.at)
    return (gate.left + gate.right) / 2, (gate.bottom + gate.top) / 2


def names_both(line):
    return re.search(r"\bA\b", line) and re.search(r"\bA2\b", line)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_pair_in_netlist():
    design = wlreg()
    first, second = design["M1"], design["M2"]
    text = pair_in().spice()
    assert ".subckt pair_in A A2 VREF FB TAIL\n" in text
    assert text.rstrip().endswith(".ends pair_in")
    found = devices(text)
    assert len(found) == first.fingers + second.fingers + 4
    unit = (first.model, spice_length(first.width / first.fingers), spice_length(first.length), "1")
    assert all(d[5:] == unit for d in found)

    # drain gate source body of each unit
    terminals = {}
    for d in found:
        terminals.setdefault(d[0].rsplit("_", 1)[0], []).append(d[1:5])
    assert sorted(terminals) == sorted(["M1", "M2", DUMMY])
    for device in (first, second):
        nets = (device.drain, device.gate, device.source, device.bulk)
        assert terminals[device.name] == [nets] * device.fingers
    assert terminals[DUMMY] == [("TAIL",) * 4] * 4


def test_no_multiplier_on_devices():
    assert " m=" not in pair_in().spice()


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def test_abba_over_baab():
    assert first_pair().rows() == [[DUMMY, "M1", "M2", "M2", "M1", DUMMY],
                                [DUMMY, "M2", "M1", "M1", "M2", DUMMY]]


def test_eight_units_second_row_swapped():
    pair = replace(first_pair(), units=8)
    first, second = pair.rows()
    for row in (first, second):
        assert row[0] == row[-1] == DUMMY
        assert row.count("M1") == row.count("M2") == 4 and row.count(DUMMY) == 2
    swap = {"M1": "M2", "M2": "M1", DUMMY: DUMMY}
    assert second == [swap[unit] for unit in first]
    assert pair.slots() == first + second


@pytest.mark.parametrize("units, dummies", [(4, 1), (8, 1), (12, 1), (4, 2), (8, 3)])
def test_rows_share_a_centroid(units, dummies):
    pair = replace(pair_in(), units=units, dummies=dummies)
    rows = pair.rows()
    for row in rows:
        assert row[:dummies] == row[-dummies:] == [DUMMY] * dummies
        assert DUMMY not in row[dummies:-dummies]
        assert row.count("M1") == row.count("M2") == units // 2
    slots = [k for row in rows for k, unit in enumerate(row) if unit == "M1"]
    others = [k for row in rows for k, unit in enumerate(row) if unit == "M2"]
    assert sum(slots) / len(slots) == sum(others) / len(others) == (len(rows[0]) - 1) / 2


# ------------------------------------------------------------------------------
# Common centroid from GDS
# ------------------------------------------------------------------------------

def test_built_pair_shares_a_centroid(built, sg13g2):
    gds = built / "gds" / "pair_in.gds"
    assert centroid_problems(gds, sg13g2) == []
    found = centroids(gds, sg13g2)
    assert sorted(found) == ["A", "A2"]
    assert abs(found["A"][0] - found["A2"][0]) <= sg13g2.grid_nm
    assert abs(found["A"][1] - found["A2"][1]) <= sg13g2.grid_nm


def test_centroid_by_hand(built, sg13g2):
    pair = pair_in()
    plan = pair.plan()
    pitch = plan.devices[1].at.disp.x - plan.devices[0].at.disp.x
    assert pitch > 0

    # A row holds half the units of each device between one dummy at each
    # end, so its real units fill slots 1 to units and centre on slot
    # (units + 1) / 2, and the top row starts at device units + 2.  Eight
    # units a device give ten slots a row, centred on slot 4.5.
    units = wlreg()["M1"].fingers
    gates = [gate_centre(sg13g2, device) for device in plan.devices]
    real = [gates[k] for k, unit in enumerate(pair.slots()) if unit != DUMMY]
    assert len(real) == 2 * units
    x = sum(point[0] for point in real) / len(real)
    y = sum(point[1] for point in real) / len(real)
    assert x == gates[0][0] + (units + 1) / 2 * pitch
    assert y == (gates[0][1] + gates[units + 2][1]) / 2

    found = centroids(built / "gds" / "pair_in.gds", sg13g2)
    for net in ("A", "A2"):
        assert found[net][0] == pytest.approx(x, abs=sg13g2.grid_nm)
        assert found[net][1] == pytest.approx(y, abs=sg13g2.grid_nm)


# ------------------------------------------------------------------------------
# Planted faults
# ------------------------------------------------------------------------------

# One M1 unit of n moved by k grid steps takes the A centroid k / n steps
# along. The check allows one grid step, so moves of up to n steps pass and
# n + 1 or more must be reported, four in the pair of four units a device and
# eight in pair_in of eight.
@pytest.mark.parametrize("maker, steps", [(first_pair, steps) for steps in (1, -1, 2, 4, -4, 5, -5, 8)]
                         + [(pair_in, steps) for steps in (1, -1, 8, -8, 9, -9, 16)])
def test_moved_m1_device(tmp_path, sg13g2, maker, steps):
    pair = maker()
    plan = pair.plan()
    assert pair.slots().count("M1") == pair.units
    index = pair.slots().index("M1")
    device = plan.devices[index]
    plan.devices[index] = replace(device, at=db.Trans(steps * sg13g2.grid_nm, 0) * device.at)
    gds = tmp_path / "moved.gds"
    write_gds(plan, sg13g2, gds)

    found = centroids(gds, sg13g2)
    assert found["A"][0] - found["A2"][0] == pytest.approx(steps * sg13g2.grid_nm / pair.units)
    assert found["A"][1] == found["A2"][1]
    problems = centroid_problems(gds, sg13g2)
    if abs(steps) <= pair.units:
        assert problems == []
    else:
        assert len(problems) == 1 and names_both(problems[0])


# In the pair of four units a device, without the first M2 unit (row 0, slot
# 2) the A2 units sit in slots 3, 1 and 4, so A2 moves a sixth of a pitch east
# and a sixth of the row spacing north.
def test_missing_m2_device(tmp_path, sg13g2):
    pair = first_pair()
    plan = pair.plan()
    index = pair.slots().index("M2")
    gates = [gate_centre(sg13g2, device) for device in plan.devices]
    pitch = gates[1][0] - gates[0][0]
    spacing = gates[6][1] - gates[0][1]
    del plan.devices[index]
    gds = tmp_path / "missing.gds"
    write_gds(plan, sg13g2, gds)

    found = centroids(gds, sg13g2)
    assert found["A2"][0] - found["A"][0] == pytest.approx(pitch / 6)
    assert found["A2"][1] - found["A"][1] == pytest.approx(spacing / 6)
    problems = centroid_problems(gds, sg13g2)
    assert len(problems) == 1 and names_both(problems[0])


# ------------------------------------------------------------------------------
# Field checks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    ({"unit_width": "4 kOhm"}, r"unit_width: cannot read '4 kOhm'"),
    ({"unit_width": "4 kohm"}, r"unit_width: 4 kiloohm is not a \[length\]"),
    ({"unit_width": "0 um"}, r"unit_width: 0 micrometer is not a positive length"),
    ({"unit_length": "four um"}, r"unit_length: cannot read 'four um'"),
    ({"unit_width": 4}, r"unit_width: needs a quantity with units of \[length\], got 4"),
    ({"units": 6}, r"units: 6 is no multiple of 4"),
    ({"units": 0}, r"units: 0 is under the minimum of 1"),
    ({"unit_length": "10.005 um"}, r"unit_length: 10.005 micrometer is outside the kit's range of 0.4 to 10 um"),
    ({"unit_width": "0.295 um"}, r"unit_width: 0.295 micrometer is outside the kit's range of 0.3 to 10 um"),
    ({"second": Half("M2", "A", "FB")}, r"second: net A is used twice, the pair needs five different nets"),
    ({"second": Half("M2", "A2", "VREF")}, r"second: net VREF is used twice"),
    ({"source": "A"}, r"source: net A is used twice"),
    ({"first": ("M1", "A", "VREF")}, r"first: \('M1', 'A', 'VREF'\) is not a Half"),
    ({"second": Half("M1", "A2", "FB")}, r"second: both devices are named M1"),
])
def test_field_errors(change, message):
    with pytest.raises(FieldError, match=rf"DiffPair pair_in\.{message}"):
        replace(pair_in(), **change)


@pytest.mark.parametrize("change", [{"unit_length": "10 um"}, {"unit_width": "0.3 um"}, {"units": 4}, {"units": 12}])
def test_just_inside(change):
    assert replace(pair_in(), **change)
