# ==============================================================================
# test_mirror.py   Mirror rows: netlist, pattern, layout and field checks
# ==============================================================================

import re
from dataclasses import replace

import klayout.db as db
import pytest

from lumploadreg.cells import mirror_fold, mirror_series, mirror_stack3, mirror_top
from lumploadreg.primitives.row import DUMMY, DeviceRow, interleave, mirrored
from lumploadreg.units import FieldError

DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_hv_[np]mos) w=(\S+) l=(\S+) ng=1$")


def devices(text):
    return [DEVICE.match(line).groups() for line in text.splitlines() if line.startswith("X")]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_mirror_top_netlist():
    mirror = mirror_top()
    text = mirror.spice()
    assert "sg13_hv_pmos mirror," in text
    assert ".subckt mirror_top D10 D9 C VIN" in text
    found = devices(text)
    assert len(found) == 14
    assert all(d[5] == "sg13_hv_pmos" and d[6] == "10u" and d[7] == "2u" for d in found)
    m10 = [d for d in found if d[0].startswith("M10_")]
    m9 = [d for d in found if d[0].startswith("M9_")]
    assert len(m10) == 6 and all(d[1:5] == ("D10", "C", "VIN", "VIN") for d in m10)
    assert len(m9) == 6 and all(d[1:5] == ("D9", "C", "VIN", "VIN") for d in m9)


def test_mirror_fold_netlist():
    text = mirror_fold().spice()
    assert ".subckt mirror_fold A A2 VBN VBP VCP VSS" in text
    found = devices(text)
    assert len(found) == 15
    assert all(d[5] == "sg13_hv_nmos" and d[6] == "2.5u" and d[7] == "10u" for d in found)
    assert sorted(d[1] for d in found if not d[0].startswith(DUMMY)) == ["A"] * 5 + ["A2"] * 5 + ["VBN", "VBP", "VCP"]
    assert [d[1:5] for d in found if d[0].startswith("MBN_")] == [("VBN", "VBN", "VSS", "VSS")]


def test_series_stacks_chain_from_the_rail():
    found = devices(mirror_series().spice())
    assert len(found) == 10
    real = {d[0]: d[1:5] for d in found if not d[0].startswith(DUMMY)}
    assert len(real) == 8
    for unit in ("M11_1", "M11_2", "M12_1", "M12_2"):
        drain = "A" if unit.startswith("M11") else "A2"
        assert real[f"{unit}_1"] == (f"{unit}_n1", "VBN", "VSS", "VSS")
        assert real[f"{unit}_2"] == (drain, "VBN", f"{unit}_n1", "VSS")


def test_series_diode_stack_of_three():
    found = {d[0]: d[1:5] for d in devices(mirror_stack3().spice())}
    assert len(found) == 14
    assert found["MD_1_1"] == ("MD_1_n1", "C", "VIN", "VIN")
    assert found["MD_1_2"] == ("MD_1_n2", "C", "MD_1_n1", "VIN")
    assert found["MD_1_3"] == ("C", "C", "MD_1_n2", "VIN")
    assert found["MO_2_3"] == ("B", "C", "MO_2_n2", "VIN")


def test_series_one_keeps_single_devices():
    single = DeviceRow(name="mirror_series", model="sg13_hv_nmos", unit_width="5 um", unit_length="10 um",
                       branches=mirrored("VBN", "VSS", ("M11", 2, "A"), ("M12", 2, "A2")))
    assert replace(mirror_series(), series=1).spice() == single.spice()


@pytest.mark.parametrize("make", [mirror_top, mirror_fold, mirror_series, mirror_stack3])
def test_dummies_tied_off_at_both_ends(make):
    mirror = make()
    found = devices(mirror.spice())
    assert found[0][0].startswith(DUMMY) and found[-1][0].startswith(DUMMY)
    for dummy in (found[0], found[-1]):
        assert dummy[1:5] == (mirror.rail,) * 4
    assert sum(d[0].startswith(DUMMY) for d in found) == 2


def test_ratio_and_more_dummies():
    mirror = replace(mirror_top(), branches=mirrored("C", "VIN", ("M10", 1, "C"), ("M9", 3, "B")), dummies=2)
    found = devices(mirror.spice())
    assert len(found) == 8
    assert [d[0].split("_")[0] for d in found].count("M9") == 3
    assert mirror.pattern()[:2] == [DUMMY, DUMMY] and mirror.pattern()[-2:] == [DUMMY, DUMMY]


def test_no_multiplier_on_devices():
    for make in (mirror_top, mirror_fold):
        assert " m=" not in make().spice()


# ------------------------------------------------------------------------------
# Interdigitation
# ------------------------------------------------------------------------------

def centroid(pattern, name):
    places = [i for i, unit in enumerate(pattern) if unit == name]
    return sum(places) / len(places)


def test_abba():
    assert interleave({"A": 2, "B": 2}) == ["A", "B", "B", "A"]


@pytest.mark.parametrize("units", [{"A": 2, "B": 6}, {"B": 6, "A": 2}, {"A": 4, "B": 12}, {"B": 4, "A": 2}])
def test_unequal_counts_in_both_orders(units):
    pattern = interleave(units)
    assert pattern == pattern[::-1]
    for name, number in units.items():
        assert pattern.count(name) == number
        assert centroid(pattern, name) == pytest.approx((len(pattern) - 1) / 2)


def test_spread_not_clustered():
    pattern = interleave({"A": 2, "B": 6})
    assert pattern.index("A") in (1, 2)


# ------------------------------------------------------------------------------
# Layout and LEF
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("make, kind, number", [
    (mirror_top, "pmosHV", 14), (mirror_fold, "nmosHV", 15), (mirror_series, "nmosHV", 10), (mirror_stack3, "pmosHV", 14),
])
def test_gds_devices_and_labels(built, sg13g2, make, kind, number):
    mirror = make()
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{mirror.name}.gds"))
    top = layout.top_cell()
    assert top.name == mirror.name
    kinds = [layout.cell(i.cell_index).basic_name() for i in top.each_inst()]
    assert kinds.count(kind) == number
    labels = set()
    for layer in ("Metal1.text", "Metal2.text"):
        for shape in top.shapes(layout.layer(*sg13g2.layer(layer))).each():
            labels.add(shape.text_string)
    assert labels == set(mirror.ports)


@pytest.mark.parametrize("name", ["mirror_top", "mirror_fold", "mirror_series", "ring_n", "ring_p"])
def test_lef_pins_and_size(built, name):
    text = (built / "views" / f"{name}.lef").read_text()
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    box = layout.top_cell().dbbox()
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    assert float(size.group(1)) == pytest.approx(box.width(), abs=1e-3)
    assert float(size.group(2)) == pytest.approx(box.height(), abs=1e-3)
    ports = re.search(r"\.subckt \S+ (.*)", (built / "views" / f"{name}.spice").read_text()).group(1).split()
    for port in ports:
        assert re.search(rf"PIN {port}\n.*?PORT\n\s+LAYER Metal\d ;\n\s+RECT", text, re.S), port
    assert text.count("PIN ") == len(ports)


def test_committed_views_match(built):
    from pathlib import Path
    views = Path(__file__).resolve().parents[1] / "views"
    for built_view in sorted((built / "views").iterdir()):
        assert (views / built_view.name).read_text() == built_view.read_text(), built_view.name


# ------------------------------------------------------------------------------
# Field checks
# ------------------------------------------------------------------------------

def test_wrong_unit():
    with pytest.raises(FieldError, match="mirror_top.unit_width: .*not a \\[length\\]"):
        replace(mirror_top(), unit_width="5 pF")


def test_zero_size():
    with pytest.raises(FieldError, match="mirror_fold.unit_length: .*not a positive length"):
        replace(mirror_fold(), unit_length="0 um")


# each limit of the kit's range, just inside and one grid step past
LIMITS = [
    (mirror_top, "unit_length", "0.4 um", "0.395 um", "0.4 to 10 um"),
    (mirror_top, "unit_length", "10 um", "10.005 um", "0.4 to 10 um"),
    (mirror_top, "unit_width", "0.3 um", "0.295 um", "0.3 to 10 um"),
    (mirror_top, "unit_width", "10 um", "10.005 um", "0.3 to 10 um"),
    (mirror_fold, "unit_length", "0.45 um", "0.445 um", "0.45 to 10 um"),
    (mirror_fold, "unit_length", "10 um", "10.005 um", "0.45 to 10 um"),
    (mirror_fold, "unit_width", "0.3 um", "0.295 um", "0.3 to 10 um"),
    (mirror_fold, "unit_width", "10 um", "10.005 um", "0.3 to 10 um"),
]


@pytest.mark.parametrize("make, field, inside, past, span", LIMITS)
def test_kit_range_just_inside_and_past(make, field, inside, past, span):
    assert replace(make(), **{field: inside})
    with pytest.raises(FieldError, match=rf"DeviceRow {make.__name__}\.{field}: {past.split()[0]} micrometer "
                                         rf"is outside the kit's range of {span}"):
        replace(make(), **{field: past})


def test_range_comes_from_the_kit(kit_copy):
    other = kit_copy({"nmosHV_maxL": "8u"})
    assert replace(mirror_fold(), unit_length="8 um", kit=other)
    with pytest.raises(FieldError, match="outside the kit's range of 0.45 to 8 um"):
        replace(mirror_fold(), kit=other)


def test_long_channel_in_series():
    assert replace(mirror_fold(), unit_length="10 um", series=2)
    with pytest.raises(FieldError, match="unit_length: 20 micrometer is outside"):
        replace(mirror_fold(), unit_length="20 um")


def test_off_grid():
    with pytest.raises(FieldError, match="unit_width: .*manufacturing grid"):
        replace(mirror_fold(), unit_width="5.002 um")


@pytest.mark.parametrize("change, field", [
    ({"unit_width": "five microns"}, "unit_width"),
    ({"model": "nokit_nmos"}, "model"),
    ({"branches": ()}, "branches"),
    ({"branches": list(mirrored("VBN", "VSS", ("M11", 2, "A")))}, "branches"),
    ({"branches": mirrored("VBN", "VSS", ("M11", 0, "A"))}, r"branches\[M11\]\.units"),
    ({"branches": mirrored("VBN", "VSS", ("M11", 2, "A"), ("M11", 2, "A2"))}, "branches"),
    ({"branches": mirrored("VBN", "VSS", ("M11", 2, "VSS"))}, "branches"),
    ({"branches": mirrored("VBN", "VSS", ("M 11", 2, "A"))}, "branches"),
    ({"branches": mirrored("VSS", "VSS", ("M11", 2, "A"))}, "branches"),
    ({"dummies": 0}, "dummies"),
    ({"series": 0}, "series"),
    ({"series": 2.0}, "series"),
])
def test_garbled_fields(change, field):
    with pytest.raises(FieldError, match=rf"DeviceRow mirror_fold\.{field}"):
        replace(mirror_fold(), **change)
