# ==============================================================================
# test_wlstep_measures.py   The wlstep measures on fixed waveforms
# ==============================================================================

import tomllib
from pathlib import Path

import pytest

from lumploadreg.measure import on_waveform
from lumploadreg.sizing.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "wlstep.sp"
CASES = ROOT / "tests" / "cases" / "wlstep"
FIGURES = ["t_recover_ns", "drop_mv", "overshoot_mv"]

# the window after the select edge, which a step that does not settle reads
WINDOW_NS = 500.0

# the largest step of the wlstep run: the last sample outside the band lies
# at most this much before the waveform enters it
SAMPLE_NS = 0.2


def row(name: str) -> dict:
    rows = []
    for path in (ROOT / "signoff" / "wlreg.limits.toml", ROOT / "signoff" / "wlreg.toml"):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return next(entry for entry in rows if entry["name"] == name)


def wlstep(case: str) -> dict[str, float]:
    return on_waveform(DECK, "vout", FIGURES, CASES / f"{case}.txt")


def test_a_recovery_counts_from_the_input_s_50_percent_point():
    """Back inside 25 mV of 2.5 V at 230.5 ns, from 200.5 ns: 30 ns; 86 mV down, 8 mV over."""
    found = wlstep("recovers")
    assert 30.0 - SAMPLE_NS <= found["t_recover_ns"] <= 30.0
    assert found["drop_mv"] == pytest.approx(86.0, abs=1e-6)
    assert found["overshoot_mv"] == pytest.approx(8.0, abs=1e-6)


@pytest.mark.parametrize("case, meets", [("just_inside", True), ("just_outside", False)])
def test_a_recovery_just_inside_and_outside_the_row(case, meets):
    found = wlstep(case)["t_recover_ns"]
    assert (found <= row("recovery")["max"]) is meets
    assert found == pytest.approx(49.5 if meets else 50.3, abs=SAMPLE_NS)


@pytest.mark.parametrize("case, settles", [("ends_inside", True), ("ends_outside", False)])
def test_a_vout_ending_just_inside_or_outside_the_25_mv_band(case, settles):
    """24.9 mV under its start at the end settles at 30 ns; 25.1 mV reads the window length."""
    found = wlstep(case)["t_recover_ns"]
    assert found == (pytest.approx(30.0, abs=SAMPLE_NS) if settles else pytest.approx(WINDOW_NS, abs=1e-9))


def test_a_step_that_never_settles_reads_the_window_length():
    found = wlstep("never_settles")
    assert found["t_recover_ns"] == pytest.approx(WINDOW_NS, abs=1e-9)
    assert found["t_recover_ns"] > row("recovery")["max"]


def test_a_vout_not_steady_before_the_edge_reads_the_window_length():
    """At 2.42 V, under the 2.425 V of the band, the step recovers in 30 ns and still fails."""
    found = wlstep("not_steady")
    assert found["t_recover_ns"] == pytest.approx(WINDOW_NS, abs=1e-9)
    assert found["drop_mv"] == pytest.approx(86.0, abs=1e-6)


def test_a_bump_before_the_low_is_not_an_overshoot():
    """20 mV up at 205 ns, then 86 mV down at 210 ns: the overshoot is the 8 mV after the low."""
    found = wlstep("bump_before_low")
    assert found["overshoot_mv"] == pytest.approx(8.0, abs=1e-6)
    assert found["drop_mv"] == pytest.approx(86.0, abs=1e-6)


@pytest.mark.parametrize("case", ["dips_deeper_first", "dips_deeper_second"])
def test_the_deeper_of_two_dips_counts_in_either_order(case):
    assert wlstep(case)["drop_mv"] == pytest.approx(90.0, abs=1e-6)


@pytest.mark.parametrize("case", ["bumps_higher_first", "bumps_higher_second"])
def test_the_higher_of_two_bumps_counts_in_either_order(case):
    assert wlstep(case)["overshoot_mv"] == pytest.approx(8.0, abs=1e-6)


@pytest.mark.parametrize("case, words", [
    ("garbled", "cannot be read"), ("missing", "cannot be read"), ("short", "spans 0 to 6.9e-07 s"),
])
def test_a_missing_short_or_garbled_wlstep_fails(case, words):
    with pytest.raises(SpiceError, match=words):
        wlstep(case)
