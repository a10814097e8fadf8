# ==============================================================================
# test_measure.py   The quiet measure of dc on fixed waveforms
# ==============================================================================

import tomllib
from pathlib import Path

import pytest

from lumploadreg.measure import lines_for, on_waveform
from lumploadreg.sizing.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
DC = ROOT / "benches" / "dc.sp"
CASES = ROOT / "tests" / "cases" / "dc"


def quiet_limit() -> float:
    rows = tomllib.loads((ROOT / "signoff" / "wlreg.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "quiet")


def peak_to_peak(case: str) -> float:
    return on_waveform(DC, "vout", ["vout_pp_mv"], CASES / f"{case}.txt")["vout_pp_mv"]


# ------------------------------------------------------------------------------
# The deck's own lines
# ------------------------------------------------------------------------------

def test_the_measure_is_the_deck_s_own():
    tran, lines = lines_for(DC, ["vout_pp_mv"])
    assert tran == "tran 1n 20u 0 $&tmax"
    assert lines == ["meas tran vout_pp pp v(vout) from=18u to=20u", "let vout_pp_mv = vout_pp * 1000",
                     "print vout_pp_mv"]


def test_a_figure_the_deck_never_makes_is_refused():
    with pytest.raises(SpiceError, match="no measure or let line makes vout_ripple"):
        lines_for(DC, ["vout_ripple"])


def test_a_deck_without_a_control_block_is_refused(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("plain\nR1 a 0 1k\n.end\n")
    with pytest.raises(SpiceError, match="no control block"):
        lines_for(deck, ["vout_pp_mv"])


# ------------------------------------------------------------------------------
# Fixed waveforms
# ------------------------------------------------------------------------------

def test_a_ripple_just_under_the_limit_meets_it():
    """0.498 mV from 18 us on; the 3 mV bump at 16.75 us lies before the window."""
    found = peak_to_peak("quiet_under")
    assert found == pytest.approx(0.498, abs=1e-6)
    assert found <= quiet_limit()


def test_a_ripple_just_over_the_limit_misses_it():
    found = peak_to_peak("quiet_over")
    assert found == pytest.approx(0.502, abs=1e-6)
    assert found > quiet_limit()


def test_a_ripple_at_the_start_of_the_window_counts():
    """0.502 mV from 18 to 18.28 us only, then steady."""
    assert peak_to_peak("quiet_early") == pytest.approx(0.502, abs=1e-6)


def test_a_steady_line_reads_zero():
    assert peak_to_peak("quiet_steady") == 0.0


@pytest.mark.parametrize("case, words", [
    ("quiet_garbled", "cannot be read"),
    ("quiet_missing", "cannot be read"),
    ("quiet_short", "spans 0 to 1.9e-05 s"),
])
def test_a_missing_short_or_garbled_waveform_fails(case, words):
    with pytest.raises(SpiceError, match=words):
        peak_to_peak(case)
