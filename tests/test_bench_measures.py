# ==============================================================================
# test_bench_measures.py   The startup, linestep and dropout measures on fixed waveforms
# ==============================================================================

import tomllib
from pathlib import Path

import pytest

from lumploadreg.measure import lines_for, on_waveform
from lumploadreg.sizing.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"

# the startup window and the dropout sweep's span, as the decks give them
WINDOW_US = 20.0
SPAN_MV = 1100.0

# one output sample of the startup run, its largest step
SAMPLE_US = 0.01


def row(name: str) -> dict:
    rows = []
    for path in (ROOT / "signoff" / "wlreg.limits.toml", ROOT / "signoff" / "wlreg.toml"):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return next(entry for entry in rows if entry["name"] == name)


def startup(case: str) -> dict[str, float]:
    return on_waveform(BENCHES / "startup.sp", "vout", ["vout_peak", "vout_end", "t_settle_us"],
                       CASES / "startup" / f"{case}.txt")


def linestep(case: str) -> float:
    return on_waveform(BENCHES / "linestep.sp", "vout", ["dev_mv"], CASES / "linestep" / f"{case}.txt")["dev_mv"]


def dropout(case: str) -> float:
    return on_waveform(BENCHES / "dropout.sp", ("vin", "vout"), ["dropout_mv"],
                       CASES / "dropout" / f"{case}.txt")["dropout_mv"]


# ------------------------------------------------------------------------------
# startup
# ------------------------------------------------------------------------------

def test_the_startup_band_is_the_row_s():
    settled = row("startup_settled")
    _, lines = lines_for(BENCHES / "startup.sp", ["t_settle_us"])
    assert f"lt {settled['min']}" in lines[0] and f"gt {settled['max']}" in lines[0]


def test_a_peak_just_under_the_row_meets_it():
    found = startup("peak_under")
    assert found["vout_peak"] == pytest.approx(2.574, abs=1e-6)
    assert found["vout_peak"] <= row("startup_peak")["max"]


def test_a_peak_just_over_the_row_misses_it():
    found = startup("peak_over")
    assert found["vout_peak"] == pytest.approx(2.576, abs=1e-6)
    assert found["vout_peak"] > row("startup_peak")["max"]


@pytest.mark.parametrize("case, end, inside", [
    ("settled_high", 2.574, True), ("settled_over", 2.576, False),
    ("settled_low", 2.426, True), ("settled_under", 2.424, False),
])
def test_the_end_value_just_inside_and_outside_the_band(case, end, inside):
    settled = row("startup_settled")
    found = startup(case)
    assert found["vout_end"] == pytest.approx(end, abs=1e-6)
    assert (settled["min"] <= found["vout_end"] <= settled["max"]) is inside


def test_the_settling_time_is_the_last_return_into_the_band():
    """From the 2.6 V peak at 9 us VOUT falls to 2.575 V at 10.5 us: the last sample outside lies before it."""
    found = startup("settled_high")
    assert 10.5 - SAMPLE_US <= found["t_settle_us"] <= 10.5


def test_a_vout_that_leaves_the_band_late_settles_there():
    """Back inside at 10.5 us, out again at 19.1 us to the end: the window length."""
    assert startup("leaves_late")["t_settle_us"] == pytest.approx(WINDOW_US, abs=1e-9)


def test_a_dead_bias_reads_its_window_and_misses_the_settled_row():
    found = startup("dead")
    assert found["t_settle_us"] == pytest.approx(WINDOW_US, abs=1e-9)
    assert found["vout_end"] == pytest.approx(0.002, abs=1e-9)
    assert found["vout_end"] < row("startup_settled")["min"]
    # and still meets the peak row, which is why startup_settled exists
    assert found["vout_peak"] <= row("startup_peak")["max"]


@pytest.mark.parametrize("case, words", [
    ("garbled", "cannot be read"), ("missing", "cannot be read"), ("short", "spans 0 to 1.9e-05 s"),
])
def test_a_missing_short_or_garbled_startup_fails(case, words):
    with pytest.raises(SpiceError, match=words):
        startup(case)


# ------------------------------------------------------------------------------
# linestep
# ------------------------------------------------------------------------------

def test_an_excursion_just_under_the_row_meets_it():
    found = linestep("under")
    assert found == pytest.approx(74.9, abs=1e-6)
    assert found <= row("line_step")["max"]


@pytest.mark.parametrize("case", ["over", "down_over"])
def test_an_excursion_just_over_the_row_misses_it_either_way(case):
    found = linestep(case)
    assert found == pytest.approx(75.1, abs=1e-6)
    assert found > row("line_step")["max"]


@pytest.mark.parametrize("case", ["up_larger", "down_larger"])
def test_the_larger_excursion_counts_in_both_orders(case):
    """60 mV one way and 30 mV the other; the 100 mV bump at 15 us lies before the steps."""
    assert linestep(case) == pytest.approx(60.0, abs=1e-6)


def test_a_quiet_line_reads_zero():
    assert linestep("quiet") == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("case, excursion", [("dead", 2498.0), ("low_start", 90.0)])
def test_a_block_not_regulating_before_the_step_is_measured_from_2_5_v(case, excursion):
    """VOUT at 2 mV or 2.42 V before the step: the excursion from 2.5 V fails the row."""
    found = linestep(case)
    assert found == pytest.approx(excursion, abs=1e-6)
    assert found > row("line_step")["max"]


@pytest.mark.parametrize("case, words", [
    ("garbled", "cannot be read"), ("missing", "cannot be read"), ("short", "spans 0 to 2.9e-05 s"),
])
def test_a_missing_short_or_garbled_linestep_fails(case, words):
    with pytest.raises(SpiceError, match=words):
        linestep(case)


# ------------------------------------------------------------------------------
# dropout
# ------------------------------------------------------------------------------

def test_a_headroom_just_under_the_row_meets_it():
    found = dropout("under")
    assert found == pytest.approx(299.0, abs=1e-6)
    assert found <= row("dropout")["max"]


def test_a_headroom_just_over_the_row_misses_it():
    found = dropout("over")
    assert found == pytest.approx(301.0, abs=1e-6)
    assert found > row("dropout")["max"]


def test_the_first_fall_counts_and_not_the_widest_headroom():
    """Past its 25 mV point VOUT falls twice as fast as VIN, to 775 mV of headroom at 2.2 V.

    The first sample past the point lies at most one 20 ns step of 0.4 mV of VIN later.
    """
    assert dropout("widening") == pytest.approx(250.0, abs=0.5)


def test_an_early_dip_is_the_first_fall():
    """A 30 mV dip at VIN 3.0 V comes before the fall with 250 mV of headroom.

    VOUT passes 2.475 V at 34.917 us, VIN 3.0017 V, so the headroom is 526.7 mV;
    the dip falls 60 mV/us against VIN's 20 mV/us, so the first sample after
    it, at most 20 ns later, adds up to 0.8 mV.
    """
    assert dropout("dip") == pytest.approx(526.7 + 0.4, abs=0.5)


@pytest.mark.parametrize("case", ["never", "dead", "low_start"])
def test_a_sweep_without_its_point_prints_the_span(case):
    """Never 25 mV down, VOUT dead, or VOUT outside the vout band at 3.3 V: 1100 mV, never zero."""
    found = dropout(case)
    assert found == pytest.approx(SPAN_MV, abs=1e-9)
    assert found > row("dropout")["max"]


@pytest.mark.parametrize("case, words", [
    ("garbled", "cannot be read"), ("missing", "cannot be read"), ("short", "spans 0 to 7.4e-05 s"),
])
def test_a_missing_short_or_garbled_dropout_fails(case, words):
    with pytest.raises(SpiceError, match=words):
        dropout(case)


def test_a_waveform_without_vin_fails():
    with pytest.raises(SpiceError, match="needs rows of time and 2 node voltages"):
        on_waveform(BENCHES / "dropout.sp", ("vin", "vout"), ["dropout_mv"], CASES / "startup" / "dead.txt")


# ------------------------------------------------------------------------------
# The dropout at tt by hand
# ------------------------------------------------------------------------------

def test_the_dropout_at_tt_against_mp_at_300_mv(typical, bench_figures):
    """MP in triode with its gate at node B's floor carries about VDS / Ron.

    The sizing gives the current MP carries at 300 mV (gate at node A's 1 mA
    level, VOUT 2.475 V).  Scaled linearly to the load and the divider, it
    gives the headroom at which MP carries them.  The square term of the
    triode current lowers the figure and the gate drive, which falls with
    VIN, raises it; the bench must lie within 35 % of the hand value, so a
    factor of 2 or a headroom read at the wrong point fails.
    """
    cell = typical.corners[0]
    need = 1e-3 + cell.idle.currents["MP"]
    hand_mv = 300.0 * need / cell.dropout_current
    bench_mv = bench_figures("dropout", cell.corner, {}, ["dropout_mv"])["dropout_mv"]
    print(f"dropout at tt: bench {bench_mv:.1f} mV, hand {hand_mv:.1f} mV "
          f"(MP {cell.dropout_current * 1e3:.3f} mA at 300 mV, load and divider {need * 1e3:.3f} mA)")
    assert bench_mv == pytest.approx(hand_mv, rel=0.35)
