# ==============================================================================
# test_cells.py   Committed cell views against the sized wlreg
# ==============================================================================

import re
from dataclasses import replace
from pathlib import Path

import pytest

from lumploadreg.cells import CELLS, cvcn, pair_cg, sized_row
from lumploadreg.checks import centroid_problems, centroids
from lumploadreg.netlist import spice_number
from lumploadreg.design import wlreg
from lumploadreg.units import FieldError

VIEWS = Path(__file__).resolve().parents[1] / "views"

# cells of wlreg that hold its sized transistors
HOLDERS = {
    "pass_mp": ("MP", "MPR"),
    "pair_in": ("M1", "M2"),
    "mirror_tail": ("M5D", "M5"),
    "mirror_fold": ("M11", "M12", "MBN", "MT", "MFP"),
    "pair_cg": ("M13", "M14"),
    "mirror_top": ("M10", "M9"),
    "cascode_top": ("M10C", "M9C"),
    "bias_n": ("MB1", "MB2"),
    "bias_p": ("MB3", "MB4", "MFN", "MFC"),
    "startup_n": ("MS3", "MS2"),
    "startup_p": ("MS1",),
    "floor_ff": ("MA1", "MA2", "MD1", "MD2"),
    "stack_vcn": ("MC1", "MC1B"),
    "stack_vcp": ("MC2",),
}

INSTANCE = re.compile(r"^X(\S+?)_(\d+|[LR]\d+) (\S+) (\S+) (\S+) (\S+) (sg13_hv_[np]mos) w=(\S+) l=(\S+) ng=(\d+)$")


def read_view(name: str) -> dict[str, list[tuple]]:
    """Units of each device in a committed view, as (drain, gate, source, bulk, model, w, l) in um."""
    units: dict[str, list[tuple]] = {}
    for line in (VIEWS / f"{name}.spice").read_text().splitlines():
        if not line.startswith("X"):
            continue
        match = INSTANCE.match(line)
        assert match, f"{name}: unread instance line {line!r}"
        device, _, drain, gate, source, bulk, model, width, length, fingers = match.groups()
        assert fingers == "1"
        units.setdefault(device, []).append((drain, gate, source, bulk, model, spice_number(width) * 1e6,
                                             spice_number(length) * 1e6))
    return units


# ------------------------------------------------------------------------------
# Sizes read back from the views
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", list(HOLDERS))
def test_view_holds_the_sized_devices(cell):
    design = wlreg()
    units = read_view(cell)
    units.pop("DUMMY", None)
    assert sorted(units) == sorted(HOLDERS[cell])
    for name, found in units.items():
        device = design[name]
        assert len(found) == device.fingers, name
        assert sum(unit[5] for unit in found) == pytest.approx(device.width_um, abs=1e-6), name
        for drain, gate, source, bulk, model, width, length in found:
            assert (drain, gate, source, bulk, model) == (device.drain, device.gate, device.source, device.bulk,
                                                          device.model), name
            assert length == pytest.approx(device.length_um, abs=1e-6), name


def test_every_sized_device_is_in_one_cell():
    placed = [name for names in HOLDERS.values() for name in names]
    assert sorted(placed) == sorted(device.name for device in wlreg().devices)
    assert set(HOLDERS) <= set(CELLS)


def test_resistor_units_are_the_sizing():
    design = wlreg()
    text = (VIEWS / "rbias.spice").read_text()
    assert len(re.findall(r"^XRB_\d+ ", text, re.M)) == design.bias_units
    assert len(re.findall(r"^XRREP_\d+ ", text, re.M)) == design.replica_units
    assert ".subckt rbias NRB RR VBN VSS" in text
    text = (VIEWS / "rdiv.spice").read_text()
    assert tuple(len(re.findall(rf"^X{name}_\d+ ", text, re.M)) for name in ("R1", "R2")) == design.divider_units


def test_cvcn_reaches_its_least_value():
    least = wlreg().cvcn.to("F").magnitude
    cell = cvcn()
    assert cell.ports == ["VCN", "VSS"]
    assert cell.capacitance() >= least
    step = f"{cell.width_um - 0.005:.3f} um"
    assert replace(cell, unit_width=step, unit_length=step).capacitance() < least


# ------------------------------------------------------------------------------
# Refused devices
# ------------------------------------------------------------------------------

def test_devices_of_two_units_refused():
    with pytest.raises(FieldError, match=r"cell row_test\.devices: MS1 is sg13_hv_pmos of 1 x 0.3/10 um, not a "
                                         r"finger of sg13_hv_pmos of 32 x 2.5/0.45 um"):
        sized_row("row_test", ("MP", "MS1"))


def test_devices_of_two_types_refused():
    with pytest.raises(FieldError, match=r"MB1 is sg13_hv_nmos of 1 x 2/4 um, not a finger of sg13_hv_pmos"):
        sized_row("row_test", ("MB3", "MB1"))


def test_device_outside_the_range_refused():
    design = wlreg()
    # twelve fingers of 10.005 um, one grid step over the kit's largest finger
    with pytest.raises(FieldError, match=r"Sized M13\.width: 10\.005 micrometer is outside the kit's range"):
        design.with_device("M13", width="120.06 um")


def test_body_off_the_rail_refused():
    design = wlreg().with_device("MS1", bulk="X")
    with pytest.raises(FieldError, match=r"MS1 has its body on X, the row on VIN"):
        sized_row("row_test", ("MS1",), design=design)


# ------------------------------------------------------------------------------
# Centroids from the GDS
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["pair_cg", "mirror_top", "cascode_top", "pass_mp", "mirror_tail", "bias_n",
                                  "startup_n"])
def test_branches_share_a_centroid(built, sg13g2, name):
    assert centroid_problems(built / "gds" / f"{name}.gds", sg13g2) == []


def test_matched_common_gate_pair(built, sg13g2):
    found = centroids(built / "gds" / "pair_cg.gds", sg13g2)
    assert sorted(found) == ["B", "C"]
    assert abs(found["B"][0] - found["C"][0]) <= sg13g2.grid_nm
    assert abs(found["B"][1] - found["C"][1]) <= sg13g2.grid_nm
    assert pair_cg().pattern().count("M13") == wlreg()["M13"].fingers


def test_fold_sinks_and_reference_share_a_centroid(built, sg13g2):
    # MT and MFP, one unit each, stand two pitches either side of the centre
    found = centroids(built / "gds" / "mirror_fold.gds", sg13g2)
    plan = CELLS["mirror_fold"]().plan()
    pitch = plan.devices[1].at.disp.x - plan.devices[0].at.disp.x
    for net in ("A", "A2"):
        assert abs(found[net][0] - found["VBN"][0]) <= sg13g2.grid_nm
        assert abs(found[net][1] - found["VBN"][1]) <= sg13g2.grid_nm
    assert found["VBP"][0] - found["VBN"][0] == pytest.approx(-2 * pitch, abs=sg13g2.grid_nm)
    assert found["VCP"][0] - found["VBN"][0] == pytest.approx(2 * pitch, abs=sg13g2.grid_nm)
