# ==============================================================================
# test_montecarlo.py   The report of the 300-sample mismatch run
# ==============================================================================

from pathlib import Path

import pytest

from lumploadreg.montecarlo import ReportError, document, main, spreads, worst

CASES = Path(__file__).resolve().parent / "cases" / "mc"


def test_mean_and_three_sigma_by_hand():
    """Bounds of 2.47 and 2.53 V are a mean of 2.5 V and three sigma of 30 mV."""
    found = {(s.corner, s.load): s for s in spreads(CASES / "values.csv")}
    tt = found[("tt", "0")]
    assert tt.samples == 300
    assert tt.mean == pytest.approx(2.5, abs=1e-12)
    assert tt.three_sigma == pytest.approx(0.03, abs=1e-12)


@pytest.mark.parametrize("case", ["values.csv", "values_reversed.csv"])
def test_the_lowest_and_highest_reach_in_either_order(case):
    lowest, highest = worst(spreads(CASES / case))
    assert (lowest.corner, lowest.load, lowest.low) == ("tt", "1m", 2.4251)
    assert (highest.corner, highest.load, highest.high) == ("ss_hot_lowvin", "0", 2.5749)


def test_reaches_just_inside_the_row_meet_it():
    text = document(spreads(CASES / "values.csv"), "commit 0000000", "2026-12-24")
    assert "2.4251 V at tt and 1 mA" in text and "which the run meets" in text


def test_a_reach_just_past_the_row_misses_it():
    text = document(spreads(CASES / "values_low.csv"), "commit 0000000", "2026-12-24")
    assert "2.4249 V at tt and 1 mA" in text and "which the run misses" in text


@pytest.mark.parametrize("case, words", [
    ("values_garbled.csv", "is not a number"),
    ("values_no_count.csv", "names no corner, load and sample count"),
    ("values_one_bound.csv", "has 1 bounds"),
    ("values_no_row.csv", "no vout_mismatch row"),
    ("values_missing.csv", "cannot be read"),
])
def test_a_missing_or_garbled_run_fails(case, words):
    with pytest.raises(ReportError, match=words):
        spreads(CASES / case)


def test_the_command_line(tmp_path, capsys):
    output = tmp_path / "mc.rst"
    assert main([str(CASES / "values.csv"), str(output)]) == 0
    assert output.read_text().startswith("Monte Carlo of VOUT")
    assert main([str(CASES / "values_garbled.csv"), str(output)]) == 1
    assert main([str(CASES / "values.csv")]) == 2
    assert "is not a number" in capsys.readouterr().err
