# ==============================================================================
# test_sizing_offset.py   VOUT offset from the kit's mismatch, by hand
# ==============================================================================

import math
from dataclasses import replace

import pytest

from lumploadreg.design import wlreg
from lumploadreg.sizing.figures import Figures
from lumploadreg.sizing.offset import (DIVIDER, MOS_FORMS, MOS_VALUES, RESISTORS, MismatchError, MosMismatch,
                                       Offset, Parameters, ResistorMismatch, kit_parameters, measured_unit,
                                       models, offset)
from lumploadreg.sizing.operating import Operating, Passives
from lumploadreg.sizing.spice import Corner, SpiceError, run

# the kit's values, typed for the hand figures
NMOS = MosMismatch("nmos", 0.007, 0.005, 3e-9, 3e-9)
PMOS = MosMismatch("pmos", 0.0045, 0.004, 3e-9, 3e-9)
RPPD = ResistorMismatch(1.5, 0.01, 0.01, 1.0)
UNIT = 0.0065
PARAMETERS = Parameters(NMOS, PMOS, RPPD, UNIT)

# tt, no load, from the sizing's operating point: gm, current, gds, gmb
TT_IDLE = {
    "M1": (25.222e-6, 2.489e-6, 9.954e-9, 12.449e-6),
    "M2": (25.222e-6, 2.489e-6, 9.954e-9, 12.449e-6),
    "M11": (53.502e-6, 12.456e-6, 76.025e-9, 17.029e-6),
    "M12": (53.502e-6, 12.456e-6, 76.025e-9, 17.029e-6),
    "M13": (286.766e-6, 9.954e-6, 6.444547e-6, 45.529e-6),
    "M14": (286.766e-6, 9.954e-6, 6.444547e-6, 45.529e-6),
}

# 3 sigma at VOUT through beta = 12/25
REFER = 3 * 25 / 12


def figures(gm, current, gds=1e-9, gmb=0.0):
    return Figures(current=current, vgs=1.0, vds=1.0, vth=0.6, vdsat=0.1, gm=gm, gds=gds, gmb=gmb, cgg=0.0,
                   cgs=0.0, cgd=0.0, cgsol=0.0, cgdol=0.0, cjd=0.0, cjs=0.0)


def operating(design, changes=None, corner="tt", state="0 mA", load=0.0):
    """Every device at 10 uA and 100 uS, with the given figures in place."""
    devices = {d.name: figures(100e-6, 10e-6) for d in design.devices}
    for name, values in {**TT_IDLE, **(changes or {})}.items():
        devices[name] = figures(*values)
    return Operating(Corner(corner, "tt", 3.3, 27), state, load, Passives(1e4, 2.4e-12, 0.3e-12, 1e-12, 1e-6, 1e-6),
                     {}, {}, devices, 0.0, 0.0, 0.0)


@pytest.fixture(scope="module")
def design():
    return wlreg()


# ------------------------------------------------------------------------------
# Pelgrom scaling
# ------------------------------------------------------------------------------

def test_threshold_sigma_of_one_sink_by_hand():
    # 7 mV / sqrt(12.5 um x 10 um)
    assert NMOS.vth_sigma(12.5, 10) == pytest.approx(0.6260990e-3, rel=1e-6)


def test_four_times_the_area_halves_the_sigma():
    assert NMOS.vth_sigma(50, 10) == pytest.approx(NMOS.vth_sigma(12.5, 10) / 2, rel=1e-12)
    assert PMOS.vth_sigma(32, 20) == pytest.approx(PMOS.vth_sigma(32, 5) / 2, rel=1e-12)


def test_kit_values_give_the_hand_sigma():
    found = kit_parameters()
    assert found.nmos.vth_sigma(12.5, 10) == pytest.approx(0.6260990e-3, rel=1e-6)
    assert found.pmos.vth_sigma(32, 5) == pytest.approx(0.3557562e-3, rel=1e-6)


def test_current_factor_sigma_holds_mobility_width_and_length():
    # 0.5 % um over sqrt(125 um^2), 3 nm over 12.5 um and over 10 um
    assert NMOS.factor_sigma(12.5, 10) == pytest.approx(math.sqrt(4.472136e-4 ** 2 + 2.4e-4 ** 2 + 3e-4 ** 2),
                                                        rel=1e-6)


@pytest.mark.parametrize("width, length", [(0.0, 10.0), (12.5, -1.0), (math.nan, 10.0)])
def test_a_device_without_area_fails(width, length):
    with pytest.raises(MismatchError, match="no area"):
        NMOS.vth_sigma(width, length)


# ------------------------------------------------------------------------------
# Groups by hand
# ------------------------------------------------------------------------------

def test_sinks_by_hand(design):
    found = offset(design, operating(design), PARAMETERS)
    vth = 7e-3 / math.sqrt(125)
    factor = math.sqrt((0.005 / math.sqrt(125)) ** 2 + (3e-9 / 12.5e-6) ** 2 + (3e-9 / 10e-6) ** 2)
    threshold = math.sqrt(2) * 53.502e-6 * vth / 25.222e-6
    current = math.sqrt(2) * 12.456e-6 * factor / 25.222e-6
    assert found.groups["sinks M11/M12"] == pytest.approx(REFER * math.hypot(threshold, current), rel=1e-6)
    assert found.groups["sinks M11/M12"] == pytest.approx(12.017724e-3, rel=1e-6)


def test_pair_by_hand(design):
    found = offset(design, operating(design), PARAMETERS)
    vth = 4.5e-3 / math.sqrt(160)
    factor = math.sqrt((0.004 / math.sqrt(160)) ** 2 + (3e-9 / 32e-6) ** 2 + (3e-9 / 5e-6) ** 2)
    expected = REFER * math.sqrt(2) * math.hypot(vth, 2.489e-6 * factor / 25.222e-6)
    assert found.groups["pair M1/M2"] == pytest.approx(expected, rel=1e-6)
    assert found.groups["pair M1/M2"] == pytest.approx(3.2006809e-3, rel=1e-6)


def test_common_gates_by_hand(design):
    # node A holds the drains of M1 and M11, node A2 those of M2 and M12
    found = offset(design, operating(design), PARAMETERS)
    gm, current, gds, gmb = TT_IDLE["M13"]
    follow = gm / (gm + gmb + gds)
    vth = 7e-3 / math.sqrt(60)
    factor = math.sqrt((0.005 / math.sqrt(60)) ** 2 + (3e-9 / 120e-6) ** 2 + (3e-9 / 0.5e-6) ** 2)
    node = 9.954e-9 + 76.025e-9
    threshold = math.sqrt(2) * follow * vth * node / 25.222e-6
    moved = math.sqrt(2) * follow * current / gm * factor * node / 25.222e-6
    assert found.groups["common gates M13/M14"] == pytest.approx(REFER * math.hypot(threshold, moved), rel=1e-6)
    assert found.groups["common gates M13/M14"] == pytest.approx(2.3662268e-5, rel=1e-6)


def test_divider_by_hand(design):
    found = offset(design, operating(design), PARAMETERS)
    expected = 3 * 2.5 * (13 / 25) * 0.0065 * math.sqrt(1 / 13 + 1 / 12)
    assert found.groups[DIVIDER] == pytest.approx(expected, rel=1e-6)
    assert found.groups[DIVIDER] == pytest.approx(10.148122e-3, rel=1e-6)


def test_unequal_halves_add_as_squares(design):
    # M12 with twice the gm of M11: the sinks' threshold part is sqrt(1 + 4) of one
    changes = {"M12": (2 * 53.502e-6, 12.456e-6, 76.025e-9, 17.029e-6)}
    found = offset(design, operating(design, changes), PARAMETERS)
    one = REFER * 53.502e-6 * 7e-3 / math.sqrt(125) / 25.222e-6
    assert found.paths["sinks M11/M12, threshold"] == pytest.approx(one * math.sqrt(5), rel=1e-6)
    swapped = offset(design, operating(design, {"M11": changes["M12"], "M12": TT_IDLE["M11"]}), PARAMETERS)
    assert swapped.paths["sinks M11/M12, threshold"] == pytest.approx(one * math.sqrt(5), rel=1e-6)


# ------------------------------------------------------------------------------
# Total and sizes
# ------------------------------------------------------------------------------

def test_total_is_the_root_sum_of_squares(design):
    found = offset(design, operating(design), PARAMETERS)
    assert len(found.groups) == 6
    assert found.total == pytest.approx(math.sqrt(sum(value ** 2 for value in found.groups.values())), rel=1e-12)


def test_a_larger_pair_gives_a_smaller_pair_part(design):
    larger = design.with_device("M1", width="64 um", fingers=16).with_device("M2", width="64 um", fingers=16)
    small = offset(design, operating(design), PARAMETERS)
    large = offset(larger, operating(larger), PARAMETERS)
    assert large.groups["pair M1/M2"] < small.groups["pair M1/M2"]
    assert large.groups["sinks M11/M12"] == pytest.approx(small.groups["sinks M11/M12"], rel=1e-12)


def test_a_missing_device_fails(design):
    op = operating(design)
    del op.devices["M11"]
    with pytest.raises(MismatchError, match="no figures of M11"):
        offset(design, op, PARAMETERS)


def test_a_pair_without_gm_fails(design):
    changes = {"M1": (0.0, 2.489e-6, 9.954e-9, 0.0), "M2": (0.0, 2.489e-6, 9.954e-9, 0.0)}
    with pytest.raises(MismatchError, match="pair gm"):
        offset(design, operating(design, changes), PARAMETERS)


@pytest.mark.parametrize("load, ok", [(0.0, True), (-1e-12, False), (math.nan, False)])
def test_offset_load_bound(load, ok):
    if ok:
        Offset("tt", load, {"pair M1/M2": 1e-3}, 1e-3)
    else:
        with pytest.raises(MismatchError, match="load"):
            Offset("tt", load, {"pair M1/M2": 1e-3}, 1e-3)


@pytest.mark.parametrize("value", [math.nan, math.inf, -1e-9, "1e-3"])
def test_offset_group_must_be_a_number(value):
    with pytest.raises(MismatchError, match="pair M1/M2"):
        Offset("tt", 0.0, {"pair M1/M2": value}, 1e-3)


def test_offset_total_must_be_a_number():
    with pytest.raises(MismatchError, match="total"):
        Offset("tt", 0.0, {"pair M1/M2": 1e-3}, math.nan)


# ------------------------------------------------------------------------------
# Model files
# ------------------------------------------------------------------------------

@pytest.fixture
def folder(tmp_path):
    """A copy of the kit's three mismatch files under tmp_path, to change one line of."""
    source = models()
    for name in (MOS_VALUES, MOS_FORMS, RESISTORS):
        (tmp_path / name).write_text((source / name).read_text())
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_the_copied_files_read_as_the_kit(folder):
    assert kit_parameters(folder) == kit_parameters()


def test_a_wrong_kit_names_the_missing_file():
    with pytest.raises(MismatchError, match=f"nokit.*{MOS_VALUES}"):
        kit_parameters(models("nokit"))


@pytest.mark.parametrize("name", [MOS_VALUES, MOS_FORMS, RESISTORS])
def test_a_missing_model_file_is_named(folder, name):
    (folder / name).unlink()
    with pytest.raises(MismatchError, match=name):
        kit_parameters(folder)


@pytest.mark.parametrize("name", ["sg13g2_hv_nmos_delvto_mm", "sg13g2_hv_pmos_factuo_mm", "sg13g2_hv_nmos_dl_mm"])
def test_a_missing_parameter_is_named(folder, name):
    edit(folder / MOS_VALUES, f".param {name}", f".param other_{name}")
    with pytest.raises(MismatchError, match=f"{name} is missing"):
        kit_parameters(folder)


@pytest.mark.parametrize("value", ["abc", "0.007x", "0", "-0.007", "nan", "''"])
def test_a_garbled_value_is_named(folder, value):
    edit(folder / MOS_VALUES, "sg13g2_hv_nmos_delvto_mm  = 0.007", f"sg13g2_hv_nmos_delvto_mm  = {value}")
    with pytest.raises(MismatchError, match="sg13g2_hv_nmos_delvto_mm"):
        kit_parameters(folder)


def test_a_parameter_given_twice_fails(folder):
    path = folder / MOS_VALUES
    path.write_text(path.read_text() + ".param sg13g2_hv_pmos_dw_mm = 4e-9\n")
    with pytest.raises(MismatchError, match="sg13g2_hv_pmos_dw_mm is given twice"):
        kit_parameters(folder)


def test_spice_scale_letters_are_read(folder):
    edit(folder / MOS_VALUES, "sg13g2_hv_nmos_dw_mm      = 3e-9", "sg13g2_hv_nmos_dw_mm      = 3n")
    assert kit_parameters(folder).nmos.width == pytest.approx(3e-9, rel=1e-12)


def test_another_draw_form_fails(folder):
    edit(folder / MOS_FORMS, "sg13g2_hv_pmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_hv_pmos_delvto_mm/sqrt(m*l*w)")
    with pytest.raises(MismatchError, match="delvto of sg13_hv_pmos is drawn as"):
        kit_parameters(folder)


def test_a_parameter_never_drawn_fails(folder):
    edit(folder / MOS_FORMS, "sg13g2_hv_nmos_factuo_mm", "sg13g2_hv_nmos_other_mm")
    with pytest.raises(MismatchError, match="never draws sg13g2_hv_nmos_factuo_mm"):
        kit_parameters(folder)


@pytest.mark.parametrize("old, new, message", [
    ("+smm_w=0.01", "+other_w=0.01", "smm_w 0 times"),
    ("+smm_rsh=1.5", "+smm_rsh=1.5%", "smm_rsh"),
    ("+sw_mman=1", "+sw_mman=0", "sw_mman=1"),
    ("+nsmm_l='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'", "+nsmm_l='agauss(0, 1, 1)'", "nsmm_l"),
    (".subckt rppd", ".subckt rppx", "no subcircuit rppd"),
])
def test_a_garbled_resistor_line_is_named(folder, old, new, message):
    edit(folder / RESISTORS, old, new)
    with pytest.raises(MismatchError, match=message):
        kit_parameters(folder)


@pytest.mark.parametrize("key", ["nsmm_rsh", "nsmm_w"])
def test_unequal_draw_sigmas_fail_in_either_place(folder, key):
    edit(folder / RESISTORS, f"+{key}='gauss(1, 1,", f"+{key}='gauss(1, 2,")
    with pytest.raises(MismatchError, match="differ in sigma"):
        kit_parameters(folder)


def test_unit_sigma_by_hand():
    # 1.5 % over sqrt(0.506 x 19.2), 0.01 um over sqrt(19.2) and 0.506 um, 0.01 um over sqrt(0.506) and 19.2 um
    body = math.sqrt((0.015 / math.sqrt(0.506 * 19.2)) ** 2 + (0.01 / math.sqrt(19.2) / 0.506) ** 2
                     + (0.01 / math.sqrt(0.506) / 19.2) ** 2)
    assert RPPD.unit_sigma(0.506, 19.2) == pytest.approx(body, rel=1e-9)
    assert RPPD.unit_sigma(0.506, 19.2, 0.5) == pytest.approx(body / 2, rel=1e-9)


@pytest.mark.parametrize("body, ok", [(1.0, True), (1.0 + 1e-9, False), (0.0, False), (math.nan, False)])
def test_body_share_bound(body, ok):
    if ok:
        assert RPPD.unit_sigma(0.506, 19.2, body) > 0
    else:
        with pytest.raises(MismatchError, match="body share"):
            RPPD.unit_sigma(0.506, 19.2, body)


def test_an_unknown_channel_fails():
    with pytest.raises(MismatchError, match="neither n nor p"):
        PARAMETERS.device("x")


# ------------------------------------------------------------------------------
# Divider unit against the kit's model
# ------------------------------------------------------------------------------

def test_measured_unit_agrees_with_the_formula():
    # 1000 units estimate the sigma within 2.2 % (one sigma); 9 % is four of those
    formula = kit_parameters().unit
    assert measured_unit() == pytest.approx(formula, rel=0.09)


def test_one_unit_gives_no_spread():
    with pytest.raises(MismatchError, match="no spread"):
        measured_unit(count=1)


def test_measurement_without_a_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        measured_unit(count=2)


def test_measurement_with_shared_draws_fails(monkeypatch):
    # the typical corner without mismatch draws nothing, so every unit is equal
    from lumploadreg.sizing import offset as module

    monkeypatch.setattr(module, "run", lambda deck, names: run(deck.replace("res_typ_mismatch", "res_typ"), names))
    with pytest.raises(SpiceError, match="draws are shared"):
        measured_unit(count=8)


def test_parameters_reject_a_unit_sigma_of_zero():
    with pytest.raises(MismatchError, match="divider unit sigma"):
        replace(PARAMETERS, unit=0.0)
