# ==============================================================================
# test_mim.py   MimArray fields, netlist, capacitance and plates
# ==============================================================================

import os
import re
import shutil
import subprocess
from dataclasses import FrozenInstanceError, replace
from pathlib import Path

import klayout.db as db
import pytest

from lumploadreg.cells import cbyp, ccomp, mim_grid, mim_min
from lumploadreg.checks import mim_problems
from lumploadreg.gdsread import CheckError
from lumploadreg.netlist import NetlistError, capacitance, capacitor_units
from lumploadreg.plan import write_gds
from lumploadreg.primitives.mim import MimArray
from lumploadreg.tech import KitError
from lumploadreg.units import FieldError

ROOT = Path(__file__).resolve().parents[1]
UNIT = re.compile(r"XC([0-9]+) (\S+) (\S+) cap_cmim w=(\S+) l=(\S+)")

# Cc of 2 to 3 pF, Cb at most 0.3 pF
CC_MIN, CC_MAX = 2e-12, 3e-12
CB_MAX = 0.3e-12

# units in fF by hand: (side + 0.01)^2 x 1.5 fF/um^2 + 4 (side + 0.01) x 0.04 fF/um
CCOMP_UNIT_FF = 20.01 ** 2 * 1.5 + 4 * 20.01 * 0.04
CBYP_UNIT_FF = 9.945 ** 2 * 1.5 + 4 * 9.945 * 0.04
GRID_UNIT_FF = 5.01 * 8.01 * 1.5 + 2 * (5.01 + 8.01) * 0.04

# the model leaves out the line width delta, so the same units without it
CCOMP_MODEL_FF = 20 ** 2 * 1.5 + 4 * 20 * 0.04
CBYP_MODEL_FF = 9.935 ** 2 * 1.5 + 4 * 9.935 * 0.04

DECK = """ccomp and cbyp at 1 MHz
.lib cornerCAP.lib cap_typ
.include ccomp.spice
.include cbyp.spice
VA A 0 dc 0 ac 1
VSENSE SENSE 0 0
VB B 0 dc 0 ac 1
VVIN VIN 0 0
X1 A SENSE ccomp
X2 B VIN cbyp
.control
set num_threads=1
ac lin 1 1meg 1meg
let ccomp = mag(i(vsense)) / (2 * pi * frequency)
let cbyp = mag(i(vvin)) / (2 * pi * frequency)
print ccomp cbyp
.endc
.end
"""


def committed(name):
    return (ROOT / "views" / f"{name}.spice").read_text()


def units(text):
    lines = [line for line in text.splitlines() if line.startswith("X")]
    found = [UNIT.fullmatch(line) for line in lines]
    assert all(found), lines
    return [match.groups() for match in found]


# ------------------------------------------------------------------------------
# Field checks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    ({"unit_width": "1.135 um"}, r"unit_width: 1.135 micrometer is outside the kit's range of 1.14 to 1000 um"),
    ({"unit_length": "1000.005 um"}, r"unit_length: 1000.005 micrometer is outside the kit's range of 1.14 to 1000"),
    ({"unit_length": "1.001 mm"}, r"unit_length: 1.001 millimeter is outside the kit's range"),
    ({"unit_width": "18.203 um"}, r"unit_width: 18.203 micrometer is off the 5 nm manufacturing grid"),
    ({"unit_width": "18.2 pF"}, r"unit_width: 18.2 picofarad is not a \[length\]"),
    ({"unit_width": 18.2}, r"unit_width: needs a quantity with units of \[length\]"),
    ({"unit_length": "eighteen um"}, r"unit_length: cannot read 'eighteen um'"),
    ({"unit_length": "-18.2 um"}, r"unit_length: -18.2 micrometer is not a positive length"),
    ({"columns": 0}, r"columns: 0 is under the minimum of 1"),
    ({"rows": 0}, r"rows: 0 is under the minimum of 1"),
    ({"rows": -2}, r"rows: -2 is under the minimum of 1"),
    ({"columns": True}, r"columns: needs a whole number, got True"),
    ({"rows": False}, r"rows: needs a whole number, got False"),
    ({"rows": 2.0}, r"rows: needs a whole number, got 2.0"),
    ({"bottom": "A"}, r"bottom: both plates are on A"),
    ({"top": "1A"}, r"top: '1A' is not a plain net name"),
    ({"top": ""}, r"top: '' is not a plain net name"),
    ({"bottom": "SEN SE"}, r"bottom: 'SEN SE' is not a plain net name"),
    ({"bottom": None}, r"bottom: None is not a plain net name"),
    ({"unit_width": "73 um", "unit_length": "73 um"}, r"unit_length: a unit of 73 x 73 um has 8007.4 fF, "
                                                      r"outside the kit's 1 to 8000 fF"),
    ({"unit_width": "1.14 um", "unit_length": "1.14 um"}, r"unit_length: a unit of 1.14 x 1.14 um has 1.2996 um\^2, "
                                                          r"outside the kit's MIM area of 1.3 to 5625 um\^2"),
])
def test_field_errors(change, message):
    with pytest.raises(FieldError, match=rf"MimArray ccomp\.{message}"):
        replace(ccomp(), **change)


def test_bad_cell_name():
    with pytest.raises(FieldError, match=r"MimArray c comp\.name: 'c comp' is not a plain cell name"):
        replace(ccomp(), name="c comp")


def test_limits_pass():
    assert replace(ccomp(), unit_width="1.14 um", unit_length="1.15 um").unit_capacitance() > 0
    assert replace(ccomp(), unit_width="1 mm", unit_length="1.14 um").width_um == 1000
    assert replace(ccomp(), unit_width="1.14 um", unit_length="1000 um").units == 4

    # 72.95 um is the largest square unit under 8 pF
    assert replace(ccomp(), unit_width="72.95 um", unit_length="72.95 um").unit_capacitance() < 8e-12
    with pytest.raises(FieldError, match="outside the kit's 1 to 8000 fF"):
        replace(ccomp(), unit_width="72.95 um", unit_length="73 um")


def test_largest_area(kit_copy):
    # Under the kit's own 8 pF no unit reaches the 5625 um^2 of MIM.g, so the bound is lifted here.
    other = kit_copy({"cmim_maxC": "20p"})
    assert replace(ccomp(), unit_width="75 um", unit_length="75 um", kit=other).units == 4
    with pytest.raises(FieldError, match=r"75 x 75.005 um has 5625.3750 um\^2, outside the kit's MIM area"):
        replace(ccomp(), unit_width="75 um", unit_length="75.005 um", kit=other)


def test_cmim_range_from_the_kit(sg13g2):
    span = sg13g2.device_range("cap_cmim")
    assert (span.min_width, span.max_width, span.min_length, span.max_length) == (1.14, 1000, 1.14, 1000)
    low_high = sg13g2.capacitance_range("cap_cmim")
    assert (low_high.minimum, low_high.maximum) == pytest.approx((1e-15, 8e-12), rel=1e-12)


@pytest.mark.parametrize("key", ["cmim_minLW", "cmim_maxLW"])
def test_range_key_missing(kit_copy, key):
    other = kit_copy({key: None})
    with pytest.raises(KitError, match=f"no rule '{key}'"):
        replace(ccomp(), kit=other)


@pytest.mark.parametrize("key", ["cmim_caspec", "cmim_cpspec", "cmim_lwd", "cmim_minC", "cmim_maxC", "Mim_f"])
def test_capacitance_key_missing(kit_copy, key):
    other = kit_copy({key: None})
    with pytest.raises(KitError, match=f"no rule '{key}'"):
        replace(ccomp(), kit=other)


@pytest.mark.parametrize("key", ["cmim_caspec", "cmim_cpspec", "cmim_lwd", "cmim_maxC"])
@pytest.mark.parametrize("value", ["abc", "", "1.5 mF", "40pF", "nan", "-1"])
def test_capacitance_key_garbled(kit_copy, key, value):
    other = kit_copy({key: value})
    with pytest.raises(KitError, match=f"rule {key} = .* is not a"):
        other.capacitance("cap_cmim", 18.2, 18.2) if key != "cmim_maxC" else other.capacitance_range("cap_cmim")


def test_specific_capacitance_of_zero(kit_copy):
    other = kit_copy({"cmim_caspec": "0"})
    with pytest.raises(KitError, match="cmim_caspec = '0' is not a positive number"):
        other.capacitance("cap_cmim", 18.2, 18.2)


def test_capacitance_follows_the_kit(kit_copy):
    other = kit_copy({"cmim_caspec": "3m"})
    area = 20.01 ** 2 * 1.5e-15
    assert other.capacitance("cap_cmim", 20, 20) == pytest.approx(CCOMP_UNIT_FF * 1e-15 + area, rel=1e-9)


def test_unknown_capacitor_model(sg13g2):
    with pytest.raises(KitError, match="no capacitor model 'nokit_cmim'"):
        sg13g2.capacitance("nokit_cmim", 18.2, 18.2)
    with pytest.raises(KitError, match="no capacitor model 'rppd'"):
        sg13g2.capacitor_cell(sg13g2.layout(), "rppd", "1u", "1u")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("maker, ports, count, size", [
    (ccomp, ("A", "SENSE"), 4, ("20u", "20u")),
    (cbyp, ("B", "VIN"), 2, ("9.935u", "9.935u")),
    (mim_min, ("T", "M"), 2, ("1.14u", "1.15u")),
    (mim_grid, ("T", "M"), 6, ("5u", "8u")),
])
def test_netlist(maker, ports, count, size):
    array = maker()
    text = committed(array.name)
    assert text.startswith("* Written by lumploadreg")
    assert f".subckt {array.name} {ports[0]} {ports[1]}\n" in text
    assert text.rstrip().endswith(f".ends {array.name}")
    found = units(text)
    assert len(found) == count == array.units
    assert [int(unit[0]) for unit in found] == list(range(1, count + 1))

    # top plate first, sizes as drawn
    assert all(unit[1:] == (ports[0], ports[1]) + size for unit in found)
    assert " m=" not in text and "guard" not in text
    assert text.split("\n", 1)[1] == array.spice()


def test_capacitor_units_read_back():
    found = capacitor_units(committed("ccomp"))
    assert len(found) == 4
    assert all(unit.plates == ("A", "SENSE") and (unit.width, unit.length) == pytest.approx((20, 20))
               for unit in found)


@pytest.mark.parametrize("line, message", [
    ("XC1 A SENSE cap_cmim l=18.2u", "no w="),
    ("XC1 A SENSE cap_cmim w=wide l=18.2u", "not a SPICE number"),
    ("XC1 A SENSE cap_cmim w=0 l=18.2u", "not a positive length"),
    ("XC1 A cap_cmim w=18.2u l=18.2u", "1 nodes"),
    ("XC1 A SENSE cap_cmim w=18.2u l=18.2u m=2", "sets m, only w and l"),
])
def test_garbled_unit(line, message):
    with pytest.raises(NetlistError, match=message):
        capacitor_units(line + "\n")


def test_swapped_plates_are_refused(sg13g2):
    text = committed("ccomp").replace("XC3 A SENSE", "XC3 SENSE A")
    with pytest.raises(NetlistError, match="XC3 has its top plate on SENSE, not on A"):
        capacitance(text, "A", "SENSE", sg13g2)


def test_missing_net(sg13g2):
    with pytest.raises(NetlistError, match="no cap_cmim unit from B to SENSE"):
        capacitance(committed("ccomp"), "B", "SENSE", sg13g2)


# ------------------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------------------

def test_unit_capacitance_by_hand(sg13g2):
    assert CCOMP_UNIT_FF == pytest.approx(603.80, abs=0.01)
    assert sg13g2.capacitance("cap_cmim", 20, 20) * 1e15 == pytest.approx(CCOMP_UNIT_FF, abs=1e-6)
    assert sg13g2.capacitance("cap_cmim", 9.935, 9.935) * 1e15 == pytest.approx(CBYP_UNIT_FF, abs=1e-6)
    assert sg13g2.capacitance("cap_cmim", 5, 8) * 1e15 == pytest.approx(GRID_UNIT_FF, abs=1e-6)
    assert sg13g2.capacitance("cap_cmim", 8, 5) == sg13g2.capacitance("cap_cmim", 5, 8)

    # a perimeter term of one pair of sides or a lost line width delta is caught
    assert abs(CCOMP_UNIT_FF - (20.01 ** 2 * 1.5 + 2 * 20.01 * 0.04)) > 1
    assert abs(CCOMP_UNIT_FF - (20 ** 2 * 1.5 + 4 * 20 * 0.04)) > 0.5


def test_document_rows():
    text = (ROOT / "doc" / "primitives.rst").read_text()
    for name, unit, total in (("ccomp", "603.80", "2415.21"), ("cbyp", "149.95", "299.89")):
        row = text.split(f"   * - {name}\n", 1)[1].split("\n\n")[0].split("   * - ")[0]
        assert f"     - {unit}\n" in row and f"     - {total}\n" in row, row
    assert f"{4 * CCOMP_UNIT_FF:.2f}" == "2415.21" and f"{2 * CBYP_UNIT_FF:.2f}" == "299.89"


def test_ccomp_total(sg13g2):
    total = capacitance(committed("ccomp"), "A", "SENSE", sg13g2)
    assert total == pytest.approx(4 * CCOMP_UNIT_FF * 1e-15, rel=1e-9)
    assert CC_MIN <= total <= CC_MAX
    assert ccomp().capacitance() == pytest.approx(total, rel=1e-12)


def test_cbyp_total(sg13g2):
    total = capacitance(committed("cbyp"), "B", "VIN", sg13g2)
    assert total == pytest.approx(2 * CBYP_UNIT_FF * 1e-15, rel=1e-9)
    assert total <= CB_MAX
    assert cbyp().capacitance() == pytest.approx(total, rel=1e-12)


def test_ccomp_at_the_cap_corners():
    total = ccomp().capacitance()
    assert CC_MIN <= 0.9 * total and 1.1 * total <= CC_MAX


@pytest.mark.parametrize("change", [{"rows": 3}, {"columns": 3}, {"rows": 1},
                                    {"unit_width": "18.19 um", "unit_length": "18.19 um"},
                                    {"unit_width": "22.3 um", "unit_length": "22.3 um"}])
def test_ccomp_just_outside(change):
    total = replace(ccomp(), **change).capacitance()
    assert not CC_MIN <= total <= CC_MAX


@pytest.mark.parametrize("side", ["18.195 um", "22.295 um"])
def test_ccomp_bounds_a_step_inside(side):
    # the smallest and largest square units whose four make 2 to 3 pF
    assert CC_MIN <= replace(ccomp(), unit_width=side, unit_length=side).capacitance() <= CC_MAX


@pytest.mark.parametrize("change", [{"rows": 3}, {"columns": 2}, {"unit_width": "9.94 um"},
                                    {"unit_width": "9.94 um", "unit_length": "9.94 um"}])
def test_cbyp_just_over(change):
    assert replace(cbyp(), **change).capacitance() > CB_MAX


def test_cbyp_bound_in_the_netlist(sg13g2):
    text = re.sub(r"^(XC[0-9]+ .* l=)9\.935u", r"\g<1>9.94u", committed("cbyp"), flags=re.M)
    assert text != committed("cbyp")
    assert capacitance(text, "B", "VIN", sg13g2) > CB_MAX


# ------------------------------------------------------------------------------
# Second simulation in ngspice
# ------------------------------------------------------------------------------

def test_ccomp_and_cbyp_in_ngspice(tmp_path, sg13g2):
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    for name in ("ccomp", "cbyp"):
        (tmp_path / f"{name}.spice").write_text(committed(name))
    (tmp_path / "deck.sp").write_text(DECK)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(re.findall(r"^(ccomp|cbyp) = ([^,\s]+)(?:,\S+)?$", done.stdout, re.M))
    assert set(values) == {"ccomp", "cbyp"}, done.stdout
    simulated = {name: float(value) for name, value in values.items()}

    # against the PCell formula, within 1 %
    assert simulated["ccomp"] == pytest.approx(capacitance(committed("ccomp"), "A", "SENSE", sg13g2), rel=0.01)
    assert simulated["cbyp"] == pytest.approx(capacitance(committed("cbyp"), "B", "VIN", sg13g2), rel=0.01)

    # The model has no line width delta, so it gives the area and perimeter of the drawn side.
    assert simulated["ccomp"] == pytest.approx(4 * CCOMP_MODEL_FF * 1e-15, rel=1e-4)
    assert simulated["cbyp"] == pytest.approx(2 * CBYP_MODEL_FF * 1e-15, rel=1e-4)
    assert CC_MIN <= simulated["ccomp"] <= CC_MAX and simulated["cbyp"] <= CB_MAX


# ------------------------------------------------------------------------------
# Plates from GDS
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("maker", [ccomp, cbyp, mim_min, mim_grid], ids=lambda maker: maker.__name__)
def test_built_plates(built, sg13g2, maker):
    array = maker()
    gds = built / "gds" / f"{array.name}.gds"
    assert mim_problems(gds, array.top, array.bottom, array.units, sg13g2) == []

    # read again straight from the GDS: one piece on each plate layer, one label each, no TopVia1
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    cmim = [inst for inst in top.each_inst() if layout.cell(inst.cell_index).basic_name() == "cmim"]
    assert len(cmim) == array.units
    for layer, net in (("TopMetal1", array.top), ("Metal5", array.bottom)):
        metal = db.Region(top.begin_shapes_rec(layout.layer(*sg13g2.layer(f"{layer}.drawing")))).merged()
        assert metal.count() == 1
        texts = [shape for shape in top.shapes(layout.layer(*sg13g2.layer(f"{layer}.text"))).each() if shape.is_text()]
        assert [text.text_string for text in texts] == [net]
        assert metal[0].inside(texts[0].text_pos)
    assert db.Region(top.begin_shapes_rec(layout.layer(*sg13g2.layer("TopVia1.drawing")))).is_empty()


def test_plates_split(tmp_path, sg13g2):
    array = ccomp()
    plan = array.plan()
    plan.shapes = [(layer, box) for layer, box in plan.shapes if layer != "TopMetal1.drawing"]
    plan.shapes += [(pin.layer, pin.box) for pin in plan.pins]
    gds = tmp_path / "split.gds"
    write_gds(plan, sg13g2, gds)
    problems = mim_problems(gds, "A", "SENSE", 4, sg13g2)
    assert problems == ["ccomp: the TopMetal1 plates are 5 pieces, not one"]


def test_plates_joined_by_a_via(tmp_path, sg13g2):
    plan = ccomp().plan()
    pin = plan.pins[0].box
    plan.add("TopVia1.drawing", db.Box(pin.left, pin.bottom, pin.left + 420, pin.bottom + 420))
    gds = tmp_path / "joined.gds"
    write_gds(plan, sg13g2, gds)
    assert mim_problems(gds, "A", "SENSE", 4, sg13g2) == ["ccomp: 1 TopVia1 cuts join A to SENSE"]


def test_wrong_labels_and_count(built, sg13g2):
    problems = mim_problems(built / "gds" / "ccomp.gds", "SENSE", "A", 3, sg13g2)
    assert len(problems) == 3
    assert problems[0] == "ccomp: 4 cmim units, expected 3"
    assert "TopMetal1 piece carries the labels ['A'], expected exactly SENSE" in problems[1]


def test_missing_gds(tmp_path, sg13g2):
    with pytest.raises(CheckError, match="no such GDS file"):
        mim_problems(tmp_path / "absent.gds", "A", "SENSE", 4, sg13g2)


def test_garbled_gds(tmp_path, sg13g2):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"ccomp A SENSE, not a GDS stream\n" * 8)
    with pytest.raises(CheckError, match="unreadable GDS"):
        mim_problems(gds, "A", "SENSE", 4, sg13g2)


def test_gds_without_units(tmp_path, sg13g2):
    layout = sg13g2.layout()
    layout.create_cell("empty")
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    with pytest.raises(CheckError, match="no cmim unit in empty"):
        mim_problems(gds, "A", "SENSE", 4, sg13g2)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("maker", [ccomp, cbyp, mim_min, mim_grid], ids=lambda maker: maker.__name__)
def test_plan_on_grid_and_pins_outside_the_core(sg13g2, maker):
    plan = maker().plan()
    grid = sg13g2.grid_nm
    for _, box in plan.shapes:
        assert all(value % grid == 0 for value in (box.left, box.bottom, box.right, box.top)), box
    for device in plan.devices:
        assert device.at.disp.x % grid == 0 and device.at.disp.y % grid == 0
    boundary = plan.boundary(sg13g2)
    core = plan.obstructions[0][1]
    assert [layer for layer, _ in plan.obstructions] == ["Metal5.drawing", "TopMetal1.drawing"]
    west, south = plan.pins
    assert (west.layer, south.layer) == ("TopMetal1.drawing", "Metal5.drawing")
    assert west.box.left == boundary.left and west.box.right == core.left
    assert south.box.bottom == boundary.bottom and south.box.top == core.bottom
    assert min(west.box.width(), west.box.height()) >= sg13g2.rule("TM1_a")


def test_primitive_is_frozen():
    array = ccomp()
    assert isinstance(array, MimArray)
    with pytest.raises(FrozenInstanceError):
        array.rows = 3
