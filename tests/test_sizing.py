# ==============================================================================
# test_sizing.py   Reference equations, sizing inputs and sizing checks
# ==============================================================================

import math
from dataclasses import replace
from pathlib import Path

import pytest

from lumploadreg.design import Sized, quarter_m13, wlreg
from lumploadreg.sizing.prediction import Check, PredictionError, nearest, worst
from lumploadreg.sizing.reference import drop, drop_approximate, output
from lumploadreg.sizing.spice import LIMITS, Corner, SpiceError, corners, limit, parse
from lumploadreg.units import FieldError

ROOT = Path(__file__).resolve().parents[1]


# ------------------------------------------------------------------------------
# Reference equations
# ------------------------------------------------------------------------------

def test_eq2_reference():
    assert output(1.233, 159e3, 41e3) == pytest.approx(6.015, abs=5e-4)


def test_eq1_reference_exact_and_approximate():
    assert drop(6.5e-12, 230e-12, 6.0) == pytest.approx(0.165, abs=5e-4)
    assert drop(6.5e-12, 230e-12, 6.0) == pytest.approx(6.5 / 236.5 * 6, rel=1e-12)

    # the reference states about 170 mV, its approximate form
    assert drop_approximate(6.5e-12, 230e-12, 6.0) == pytest.approx(0.1696, abs=1e-4)
    assert round(drop_approximate(6.5e-12, 230e-12, 6.0), 2) == 0.17


def test_eq1_and_eq2_wlreg():
    design = wlreg()
    assert drop(2e-12, 50e-12, 2.5) == pytest.approx(0.0962, abs=1e-4)
    assert output(1.2, *design.divider_units) == pytest.approx(2.5, rel=1e-12)

    # one divider unit moved from R2 to R1
    assert output(1.2, 14, 11) == pytest.approx(1.2 * 25 / 11, rel=1e-12)


@pytest.mark.parametrize("values", [(0, 1, 1), (1, -1, 1), (1, 1, math.nan), (True, 1, 1), ("2p", 1, 1)])
def test_equations_refuse_bad_values(values):
    for equation in (drop, drop_approximate, output):
        with pytest.raises(ValueError):
            equation(*values)


# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

def test_every_device_inside_the_kit_range(sg13g2):
    for device in wlreg().devices:
        span = sg13g2.device_range(device.model)
        assert span.min_width - 1e-9 <= device.width_um / device.fingers <= span.max_width + 1e-9
        assert span.min_length - 1e-9 <= device.length_um <= span.max_length + 1e-9


@pytest.mark.parametrize("model, width, length, fingers", [
    ("sg13_hv_nmos", "0.295 um", "1 um", 1),
    ("sg13_hv_nmos", "1 um", "0.445 um", 1),
    ("sg13_hv_pmos", "1 um", "0.395 um", 1),
    ("sg13_hv_pmos", "1 um", "10.005 um", 1),
    ("sg13_hv_pmos", "20.01 um", "1 um", 2),
])
def test_size_just_outside_the_range_is_refused(model, width, length, fingers):
    with pytest.raises(FieldError):
        Sized("MX", model, width, length, fingers, "D", "G", "S", "B", "test")


@pytest.mark.parametrize("model, width, length, fingers", [
    ("sg13_hv_nmos", "0.3 um", "0.45 um", 1),
    ("sg13_hv_pmos", "0.3 um", "0.4 um", 1),
    ("sg13_hv_pmos", "20 um", "10 um", 2),
])
def test_size_at_the_range_edge_is_taken(model, width, length, fingers):
    assert Sized("MX", model, width, length, fingers, "D", "G", "S", "B", "test").fingers == fingers


@pytest.mark.parametrize("changes", [{"model": "nokit_nmos"}, {"name": "M 1"}, {"drain": None},
                                     {"fingers": 0}, {"width": "1 V"}, {"width": "garbled"}])
def test_bad_device_fields_are_refused(changes):
    fields = dict(name="MX", model="sg13_hv_nmos", width="1 um", length="1 um", fingers=1, drain="D", gate="G",
                  source="S", bulk="B", role="test")
    fields.update(changes)
    with pytest.raises(FieldError):
        Sized(**fields)


def test_design_refuses_a_missing_or_repeated_device():
    design = wlreg()
    with pytest.raises(FieldError, match="has no M13"):
        type(design)(tuple(d for d in design.devices if d.name != "M13"), (13, 12), 10, 8, "1 pF")
    with pytest.raises(FieldError, match="named twice"):
        type(design)(design.devices + (design["MP"],), (13, 12), 10, 8, "1 pF")
    with pytest.raises(FieldError):
        type(design)(design.devices, (13, 12), 10, 8, "1 um")


@pytest.mark.parametrize("feedforward", [(12, 0), (0, 26), (12,), (1, 2, 3), ("12", 26), (12, -1)])
def test_design_refuses_a_half_or_garbled_feedforward(feedforward):
    with pytest.raises(FieldError):
        replace(wlreg(), feedforward=feedforward)


def test_design_takes_no_feedforward_or_both_parts():
    assert wlreg().feedforward == (0, 0)
    assert replace(wlreg(), feedforward=(12, 26)).feedforward == (12, 26)


def test_quarter_m13_changes_m13_only():
    design, quarter = wlreg(), quarter_m13(wlreg())
    assert quarter["M13"].width_um == pytest.approx(design["M13"].width_um / 4)
    # a quarter of the fingers, each of the same 10 um unit
    assert quarter["M13"].fingers == design["M13"].fingers // 4 == 3
    assert quarter["M13"].width_um / quarter["M13"].fingers == pytest.approx(10)
    assert quarter["M14"] == design["M14"]
    assert [d.name for d in quarter.devices if d != design[d.name]] == ["M13"]


# ------------------------------------------------------------------------------
# Corners and ngspice output
# ------------------------------------------------------------------------------

def test_the_corners_of_the_configuration_are_read():
    found = {c.name: c for c in corners()}
    assert list(found) == ["tt", "ss_hot_lowvin", "ff_cold_highvin", "fs_cold_lowvin", "sf_hot_highvin",
                           "ss_hot_highvin_bcs"]
    assert found["ss_hot_lowvin"].header().splitlines() == [
        ".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs", ".temp 125"]
    assert found["ss_hot_highvin_bcs"].header().splitlines() == [
        ".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_bcs", ".lib cornerCAP.lib cap_bcs", ".temp 125"]
    assert [c.name for c in corners(LIMITS)] == list(found)[:5]


def test_a_configuration_that_includes_itself_fails(tmp_path):
    path = tmp_path / "loop.toml"
    path.write_text(f'include = "{path}"\n')
    with pytest.raises(SpiceError, match="includes itself"):
        corners(path)


def test_a_corner_named_in_the_configuration_and_its_include_fails(tmp_path):
    path = tmp_path / "twice.toml"
    path.write_text(f'include = "{LIMITS}"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n')
    with pytest.raises(SpiceError, match="given twice"):
        corners(path)


@pytest.mark.parametrize("text", ["", "[[corner]]\nname='tt'\nprocess='tt'\nvdd=3.3\n",
                                  "[[corner]]\nname='tt'\nprocess='nokit'\nvdd=3.3\ntemp=27\n",
                                  "[[corner]]\nname='tt'\nprocess='tt'\nvdd=3.61\ntemp=27\n",
                                  "[[corner]]\nname='tt'\nprocess='tt'\nvdd='3.3'\ntemp=27\n",
                                  "[[corner]]\nname='tt'\nprocess='tt'\nvdd=3.3\ntemp=27\nres='high'\n",
                                  "[[corner]\nname='tt'"])
def test_bad_corners_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SpiceError):
        corners(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(SpiceError):
        corners(tmp_path / "none.toml")


def test_corner_at_the_supply_edge_is_taken():
    assert Corner("edge", "ff", 3.6, -40).vdd == 3.6


def test_parse_reads_each_figure_once():
    assert parse("a_1 = 1.5e-06\nb = -2\n", ["a_1", "b"]) == {"a_1": 1.5e-6, "b": -2.0}


@pytest.mark.parametrize("text, message", [
    ("a = 1\n", "printed 0 times"),
    ("a = 1\na = 2\nb = 1\n", "printed 2 times"),
    ("a = x\nb = 1\n", "not a number"),
    ("a = nan\nb = 1\n", "not finite"),
    ("Error: no such vector\na = 1\nb = 1\n", "ngspice failed"),
    ("doAnalyses: TRAN:  Timestep too small\na = 1\nb = 1\n", "ngspice failed"),
])
def test_parse_refuses_garbled_output(text, message):
    with pytest.raises(SpiceError, match=message):
        parse(text, ["a", "b"])


def test_parse_refuses_a_failed_exit():
    with pytest.raises(SpiceError, match="exit code 1"):
        parse("a = 1\nb = 1\n", ["a", "b"], returncode=1)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, passed", [(59.99, True), (60.0, True), (60.01, False)])
def test_max_check_just_past_its_limit(value, passed):
    assert Check("iq", value, 60.0, "max", "tt", "uA").passed is passed


@pytest.mark.parametrize("value, passed", [(50.01, True), (50.0, True), (49.99, False)])
def test_min_check_just_past_its_limit(value, passed):
    assert Check("phase_margin", value, 50.0, "min", "tt", "deg").passed is passed


def test_worst_in_both_orders():
    low, high = (Check("iq", 41.0, 60.0, "max", "tt", "uA"), Check("iq", 46.0, 60.0, "max", "sf", "uA"))
    assert worst([low, high]) is high and worst([high, low]) is high
    low, high = (Check("pm", 43.0, 50.0, "min", "sf", "deg"), Check("pm", 61.0, 50.0, "min", "tt", "deg"))
    assert worst([low, high]) is low and worst([high, low]) is low


def test_worst_refuses_nothing_or_mixed_bounds():
    with pytest.raises(PredictionError):
        worst([])
    with pytest.raises(PredictionError):
        worst([Check("a", 1.0, 2.0, "max", "tt", ""), Check("a", 1.0, 2.0, "min", "tt", "")])


@pytest.mark.parametrize("value, sense", [(math.nan, "max"), (1.0, "above")])
def test_garbled_check_fails(value, sense):
    with pytest.raises(PredictionError):
        Check("iq", value, 60.0, sense, "tt", "uA")


def test_limits_come_from_the_locked_rows():
    assert limit("iq", "max") == 60
    assert limit("phase_margin", "min") == 50
    assert limit("dropout", "max") == 300


@pytest.mark.parametrize("text", ["", "[[spec]]\nname='iq'\n", "[[spec]]\nname='iq'\nmax='60'\n",
                                  "[[spec]]\nname='iq'\nmax=60\n[[spec]]\nname='iq'\nmax=60\n", "[[spec"])
def test_bad_limit_rows_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SpiceError):
        limit("iq", "max", path)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("argv", [[], ["-h"], ["a.rst", "b.rst"]])
def test_command_refuses_bad_arguments(argv, capsys):
    from lumploadreg.sizing.__main__ import main

    assert main(argv) == 2
    assert "usage: python -m lumploadreg.sizing OUTPUT.rst" in capsys.readouterr().err


def test_command_refuses_a_folder(tmp_path):
    from lumploadreg.sizing.__main__ import main

    assert main([str(tmp_path)]) == 2


def test_command_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    import lumploadreg.sizing.__main__ as command

    def broken():
        raise SpiceError("wlreg sizing tt: ngspice failed (exit code 1)")

    monkeypatch.setattr(command, "predict", broken)
    assert command.main([str(tmp_path / "sizing.rst")]) == 1
    assert "ngspice failed" in capsys.readouterr().err
    assert not (tmp_path / "sizing.rst").exists()


def test_committed_document_covers_every_corner_and_both_widths():
    text = (ROOT / "doc" / "sizing.rst").read_text()
    for corner in corners():
        assert text.count(f"   * - {corner.name}\n") >= 10, corner.name
    assert "M13 at a quarter of its width" in text and "M13 at its full width" in text
    assert "generated by ``python -m lumploadreg.sizing``" in text


def test_nearest_picks_the_least_room_across_senses_in_both_orders():
    low = Check("vout_low", 2.45, 2.425, "min", "tt", "V")
    high = Check("vout_high", 2.56, 2.575, "max", "tt", "V")
    assert nearest([low, high]) is high and nearest([high, low]) is high
    missed = Check("vout_low", 2.40, 2.425, "min", "ss", "V")
    assert nearest([high, missed]) is missed and nearest([missed, high]) is missed
    with pytest.raises(PredictionError):
        nearest([])
