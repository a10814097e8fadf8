# ==============================================================================
# test_crossings.py   Crossing configuration and the report of its run
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from lumploadreg.crossings import BENCHES, ReportError, crossings, document, main, rows, values
from lumploadreg.sizing.spice import LIMITS, ROOT

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
CONFIG = ROOT / "signoff" / "crossings.toml"


def _corners():
    return crossings(CASES / "crossings.toml", root=CASES)


def _report(case: str) -> tuple[dict, dict]:
    corners = _corners()
    known = rows(CASES / "crossings.toml", root=CASES)
    return known, values(CASES / case, corners, known)


# ------------------------------------------------------------------------------
# The configuration
# ------------------------------------------------------------------------------

# the crossings of the first run at dc1e443: MOS, RES and CAP, VIN, T
FIRST_RUN = {("ss", "bcs", 3.6, 125), ("sf", "bcs", 3.6, 125), ("ss", "bcs", 2.9, 125), ("tt", "bcs", 3.6, 125),
             ("sf", "bcs", 2.9, 125), ("ff", "bcs", 3.6, 125), ("ff", "bcs", 2.9, 125), ("fs", "typ", 3.6, 125),
             ("sf", "typ", 2.9, -40), ("ss", "wcs", 2.9, -40), ("ff", "wcs", 3.6, -40)}

# added by the study: slow and cold, fast and hot at 2.9 V, and passives against transistors
ADDED = {("ss", "typ", 2.9, -40), ("ff", "typ", 2.9, 125), ("ff", "wcs", 2.9, 125), ("ss", "bcs", 3.6, -40),
         ("tt", "bcs", 2.9, 125), ("fs", "bcs", 2.9, 125), ("fs", "bcs", 3.6, 125)}


def test_signoff_reads_the_crossing_configuration():
    if not shutil.which("signoff"):
        pytest.fail("signoff is not installed")
    done = subprocess.run(["signoff", "validate", "signoff/crossings.toml"], cwd=ROOT, capture_output=True,
                          text=True, env=os.environ | {"PDK": "ihp-sg13g2"})
    assert done.returncode == 0, done.stdout + done.stderr


def test_the_crossings_are_those_of_the_first_run_and_the_study():
    found = [(c.process, c.res, c.vdd, c.temp) for c in crossings(CONFIG)]
    assert all(c.res == c.cap for c in crossings(CONFIG))
    assert len(found) == len(set(found))
    assert set(found) == FIRST_RUN | ADDED


def test_the_crossing_configuration_reads_every_row_of_wlreg():
    known = rows(CONFIG)
    assert {"iq", "recovery", "phase_margin", "psrr", "quiet", "recovery_load"} <= set(known)
    assert "vout_mismatch" not in known
    assert known["iq"].high == 60 and known["phase_margin"].low == 50


# ------------------------------------------------------------------------------
# The report
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["values.csv", "values_reversed.csv"])
def test_the_worst_in_either_order(case):
    known, found = _report(case)
    assert known["phase_margin"].worst(found[("phase_margin", "ss_hot_highvin_bcs")]) == 50.01
    assert known["iq"].worst(found[("iq", "ss_hot_highvin_bcs")] + found[("iq", "sf_cold_lowvin")]) == 59.99
    assert known["vout"].worst(found[("vout", "ss_hot_highvin_bcs")] + found[("vout", "sf_cold_lowvin")]) == 2.4262


def test_the_worst_of_a_row_with_both_bounds_is_the_one_nearest_a_bound():
    known, _ = _report("values.csv")
    assert known["vout"].worst([2.569, 2.43]) == 2.43
    assert known["vout"].worst([2.43, 2.571]) == 2.571


def test_figures_just_inside_their_rows_meet_them():
    known, found = _report("values.csv")
    text = document(_corners(), known, found, "commit 0000000", "2026-12-25")
    assert "Every row that gates is met at every crossing. The stretch rows psrr_stretch are missed." in text
    assert "**" not in text.split("3 Every Row")[0]
    assert "missed (stretch)" in text


def test_figures_just_past_their_rows_miss_them():
    known, found = _report("values_past.csv")
    text = document(_corners(), known, found, "commit 0000000", "2026-12-25")
    assert "The run misses iq, phase_margin, vout at one crossing or more. The stretch rows psrr_stretch" in text
    assert "**60.01**" in text and "**49.99**" in text and "**2.4249**" in text


@pytest.mark.parametrize("case, words", [
    ("values_garbled.csv", "is not a number"),
    ("values_missing_crossing.csv", "row iq has no value at sf_cold_lowvin"),
    ("values_unknown_crossing.csv", "names no crossing"),
    ("values_no_columns.csv", "no row, where and value columns"),
    ("values_no_row.csv", "no value of psrr_stretch"),
    ("values_absent.csv", "cannot be read"),
])
def test_a_missing_or_garbled_run_fails(case, words):
    with pytest.raises(ReportError, match=words):
        _report(case)


def test_a_configuration_without_crossings_fails(tmp_path):
    (tmp_path / "none.toml").write_text('include = "limits.toml"\n')
    shutil.copy(CASES / "limits.toml", tmp_path)
    with pytest.raises(ReportError, match=r"no \[\[corner\]\] is given"):
        crossings(tmp_path / "none.toml", root=tmp_path)
    with pytest.raises(ReportError, match="cannot be read"):
        crossings(tmp_path / "absent.toml", root=tmp_path)


def test_a_crossing_named_twice_fails(tmp_path):
    text = (CASES / "crossings.toml").read_text()
    (tmp_path / "twice.toml").write_text(text + text[text.index("[[corner]]"):])
    shutil.copy(CASES / "limits.toml", tmp_path)
    with pytest.raises(ReportError, match="given twice"):
        crossings(tmp_path / "twice.toml", root=tmp_path)


def test_a_configuration_of_locked_corners_alone_has_no_crossing(tmp_path):
    (tmp_path / "locked.toml").write_text(f'include = "{LIMITS}"\n')
    with pytest.raises(ReportError, match="no crossing"):
        crossings(tmp_path / "locked.toml", root=tmp_path)


def test_the_kept_crossing_is_a_crossing_and_no_locked_corner_is():
    names = [corner.name for corner in crossings(CONFIG)]
    assert "ss_hot_highvin_bcs" in names
    assert not {"tt", "ss_hot_lowvin", "ff_cold_highvin", "fs_cold_lowvin", "sf_hot_highvin"} & set(names)


def test_the_command_line(tmp_path, capsys):
    output = tmp_path / "crossings.rst"
    assert main(["report", str(CONFIG), str(CASES / "values_garbled.csv"), str(output)]) == 1
    assert main(["report", str(CONFIG)]) == 2
    assert "is not a number" in capsys.readouterr().err
    assert not output.exists()


def test_make_crossings_runs_the_benches_that_the_report_names():
    recipe = (ROOT / "Makefile").read_text()
    line = next(line for line in recipe.splitlines() if line.startswith("CROSSING_BENCHES"))
    assert tuple(line.split(":=")[1].split()) == BENCHES


def test_the_corner_list_for_make(capsys):
    assert main(["corners", str(CONFIG)]) == 0
    assert capsys.readouterr().out.strip() == ",".join(c.name for c in crossings(CONFIG))
    assert main(["corners", str(CASES / "absent.toml")]) == 1
