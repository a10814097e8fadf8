# ==============================================================================
# test_row.py   Device rows whose branches name their own nets
# ==============================================================================

import re
from dataclasses import replace

import klayout.db as db
import pytest

from lumploadreg.cells import row_chain_n, row_single_p, row_stack_n, stack_vcn, startup_n
from lumploadreg.primitives.row import DUMMY, Branch, DeviceRow, interleave, mirrored
from lumploadreg.units import FieldError

DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_hv_[np]mos) w=(\S+) l=(\S+) ng=1$")


def devices(text):
    return {m.group(1): m.groups()[1:5] for m in map(DEVICE.match, text.splitlines()) if m}


def row(model="sg13_hv_nmos", branches=None, **fields):
    branches = branches or (Branch("MA", 2, "D", "G", "S"),)
    return DeviceRow(name="row_test", model=model, unit_width="1 um", unit_length="1 um", branches=branches,
                     **fields)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_chain_of_branches():
    text = row_chain_n().spice()
    assert "sg13_hv_nmos device row," in text
    assert ".subckt row_chain_n T M D G VSS" in text
    found = devices(text)
    assert found["MA_1"] == ("T", "T", "M", "VSS")
    assert found["MB_1"] == found["MB_2"] == ("M", "G", "VSS", "VSS")
    assert found["MC_1"] == ("D", "M", "VSS", "VSS")
    assert found["DUMMY_1"] == found["DUMMY_2"] == ("VSS",) * 4


def test_single_device_off_the_rail():
    text = row_single_p().spice()
    assert ".subckt row_single_p D S G VIN" in text
    found = devices(text)
    assert found["MA_1"] == ("D", "G", "S", "VIN")
    assert len(found) == 3


def test_stacks_chain_from_their_own_source():
    found = devices(row_stack_n().spice())
    assert found["MA_1_1"] == ("MA_1_n1", "GA", "S", "VSS")
    assert found["MA_1_2"] == ("A", "GA", "MA_1_n1", "VSS")
    assert found["MB_2_1"] == ("MB_2_n1", "GB", "VSS", "VSS")
    assert found["MB_2_2"] == ("B", "GB", "MB_2_n1", "VSS")
    assert sum(name.startswith(DUMMY) for name in found) == 4


def test_diode_stack_of_two_gates():
    text = stack_vcn().spice()
    assert ".subckt stack_vcn VCN NC1 VSS" in text
    found = devices(text)
    assert found["MC1_1"] == ("VCN", "VCN", "NC1", "VSS")
    assert found["MC1B_1"] == ("NC1", "NC1", "VSS", "VSS")


def test_mirror_is_the_row_on_one_gate_and_the_rail():
    mirror = row(branches=mirrored("G", "VSS", ("MA", 2, "A"), ("MB", 2, "B")))
    assert mirror.mirror and "sg13_hv_nmos mirror," in mirror.spice()
    assert mirror.ports == ["A", "B", "G", "VSS"]
    off_rail = row(branches=(Branch("MA", 2, "A", "G", "S"), Branch("MB", 2, "B", "G", "VSS")))
    assert not off_rail.mirror and "device row," in off_rail.spice()
    two_gates = row(branches=(Branch("MA", 2, "A", "GA", "VSS"), Branch("MB", 2, "B", "GB", "VSS")))
    assert not two_gates.mirror


def test_ports_list_each_net_once():
    assert startup_n().ports == ["X", "NBP", "NBN", "VSS"]
    assert row_chain_n().ports == ["T", "M", "D", "G", "VSS"]


# ------------------------------------------------------------------------------
# Refused branches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("model, branch, message", [
    ("sg13_hv_nmos", Branch("MA", 1, "D", "G", "VIN"), "source VIN of MA is the rail of the other device type"),
    ("sg13_hv_pmos", Branch("MA", 1, "D", "G", "VSS"), "source VSS of MA is the rail of the other device type"),
    ("sg13_hv_nmos", Branch("MA", 1, "D", source="S"), "MA has no gate net"),
    ("sg13_hv_nmos", Branch("MA", 1, "D", "G"), "MA has no source net"),
    ("sg13_hv_nmos", Branch("MA", 1, "", "G", "S"), "MA has no drain net"),
    ("sg13_hv_nmos", Branch("MA", 1, "D", "VSS", "S"), "gate of MA on the rail VSS holds it off"),
    ("sg13_hv_pmos", Branch("MA", 1, "D", "VIN", "S"), "gate of MA on the rail VIN holds it off"),
    ("sg13_hv_nmos", Branch("MA", 1, "VSS", "G", "S"), "drain 'VSS' of MA is not a free net"),
    ("sg13_hv_nmos", Branch("MA", 1, "S", "G", "S"), "drain 'S' of MA is not a free net"),
    ("sg13_hv_nmos", Branch("MA", 1, "D", "G 1", "S"), "gate 'G 1' of MA is not a plain net name"),
    ("sg13_hv_nmos", Branch("MA", 1, "D", "G", DUMMY), f"source '{DUMMY}' of MA is not a plain net name"),
])
def test_bad_branch_refused(model, branch, message):
    with pytest.raises(FieldError, match=rf"DeviceRow row_test\.branches: {re.escape(message)}"):
        row(model=model, branches=(branch,))


def test_repeated_branch_name_refused():
    with pytest.raises(FieldError, match=r"branches: branch name 'MA' is not a new plain name"):
        row(branches=(Branch("MA", 1, "D", "G", "S"), Branch("MA", 1, "E", "G", "S")))


def test_other_rail_as_gate_or_drain_is_kept():
    found = devices(row(branches=(Branch("MA", 1, "VIN", "VIN", "S"),)).spice())
    assert found["MA_1"] == ("VIN", "VIN", "S", "VSS")


# each limit of the kit's range on a row of its own nets, just inside and one grid step past
@pytest.mark.parametrize("make, field, inside, past, span", [
    (row_chain_n, "unit_width", "0.3 um", "0.295 um", "0.3 to 10 um"),
    (row_chain_n, "unit_length", "0.45 um", "0.445 um", "0.45 to 10 um"),
    (row_single_p, "unit_width", "10 um", "10.005 um", "0.3 to 10 um"),
    (row_single_p, "unit_length", "10 um", "10.005 um", "0.4 to 10 um"),
    (row_single_p, "unit_length", "0.4 um", "0.395 um", "0.4 to 10 um"),
])
def test_kit_range_just_inside_and_past(make, field, inside, past, span):
    assert replace(make(), **{field: inside})
    with pytest.raises(FieldError, match=rf"DeviceRow {make.__name__}\.{field}: {past.split()[0]} micrometer "
                                         rf"is outside the kit's range of {span}"):
        replace(make(), **{field: past})


# ------------------------------------------------------------------------------
# Odd branches
# ------------------------------------------------------------------------------

def offsets(pattern, units):
    middle = (len(pattern) - 1) / 2
    return {name: sum(k for k, unit in enumerate(pattern) if unit == name) / number - middle
            for name, number in units.items()}


@pytest.mark.parametrize("units", [
    {"M11": 5, "M12": 5, "MBN": 1, "MT": 1, "MFP": 1},
    {"M12": 5, "M11": 5, "MFP": 1, "MT": 1, "MBN": 1},
    {"A": 3, "B": 3, "C": 1},
    {"A": 7, "B": 7, "C": 1},
])
def test_two_odd_branches_with_halves_keep_the_centre(units):
    pattern = interleave(units)
    found = offsets(pattern, units)
    first, second, centre = list(units)[:3]
    assert found[first] == found[second] == found[centre] == 0
    assert sorted(pattern) == sorted(name for name, number in units.items() for _ in range(number))


def test_odd_branches_without_halves_stand_off():
    # MT and MFP hold one unit each, so they sit two places either side of the centre
    found = offsets(interleave({"M11": 5, "M12": 5, "MBN": 1, "MT": 1, "MFP": 1}), {"MT": 1, "MFP": 1})
    assert found == {"MT": -2, "MFP": 2}


def test_even_number_of_other_odd_branches_is_left_as_it_was():
    # two odd units cannot both sit at the centre, so the order is unchanged
    assert interleave({"A": 3, "B": 3}) == ["A", "B", "A", "B", "B", "A"]
    assert interleave({"M10": 1, "M9": 3}) == ["M9", "M10", "M9", "M9"]


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("make", [row_chain_n, row_single_p, row_stack_n, stack_vcn, startup_n])
def test_gds_labels_are_the_ports(built, sg13g2, make):
    cell = make()
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{cell.name}.gds"))
    top = layout.top_cell()
    labels = set()
    for layer in ("Metal1.text", "Metal2.text"):
        for shape in top.shapes(layout.layer(*sg13g2.layer(layer))).each():
            labels.add(shape.text_string)
    assert labels == set(cell.ports)
    kinds = [layout.cell(i.cell_index).basic_name() for i in top.each_inst()]
    assert len(kinds) - 1 == len(cell.slots())


@pytest.mark.parametrize("make, straps", [(row_chain_n, 2), (stack_vcn, 2), (startup_n, 1), (row_stack_n, 0),
                                          (row_single_p, 0)])
def test_gate_nets_on_drains_are_strapped(built, sg13g2, make, straps):
    # one Metal3 strap for each gate net that is also a drain or source, none where a lone gate leaves as a pin
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{make().name}.gds"))
    top = layout.top_cell()
    metal3 = list(top.shapes(layout.layer(*sg13g2.layer("Metal3.drawing"))).each())
    assert len(metal3) == straps


# ------------------------------------------------------------------------------
# Track width
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, message", [
    ("0.295 um", "0.295 micrometer is outside 0.3 to 10 um, the standard track"),
    ("10.005 um", "10.005 micrometer is outside 0.3 to 10 um, the standard track"),
    ("1.002 um", "1.002 micrometer is off the 5 nm manufacturing grid"),
])
def test_track_width_refused(width, message):
    assert row(track_width="0.3 um") and row(track_width="10 um")
    with pytest.raises(FieldError, match=rf"DeviceRow row_test\.track_width: {message}"):
        row(track_width=width)


def test_pass_device_tracks_are_wide(built):
    # VIN, VOUT and RR leave on 2 um Metal2, the gate B on the standard 0.3 um
    text = (built / "views" / "pass_mp.lef").read_text()
    for net, height in (("VOUT", 2.0), ("RR", 2.0), ("B", 0.3)):
        rect = re.search(rf"PIN {net}\n.*?LAYER Metal2 ;\n\s+RECT (\S+) (\S+) (\S+) (\S+) ;", text, re.S)
        assert float(rect.group(4)) - float(rect.group(2)) == pytest.approx(height, abs=1e-3), net
