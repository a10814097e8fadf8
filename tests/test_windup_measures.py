# ==============================================================================
# test_windup_measures.py   The windup, slow-ramp and dip measures on fixed waveforms
# ==============================================================================

import re
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from lumploadreg.design import wlreg
from lumploadreg.measure import on_waveform
from lumploadreg.sizing.operating import solve
from lumploadreg.sizing.spice import SpiceError, corners, run

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"

WINDUP = ("a_low_v", "b_low_v", "a_gap_v", "t_lift_us")
WINDUP_NODES = ("vin", "xdut.a", "xdut.b", "xdut.vcn")

# the run of the 40 us ramp, tramp + 20 us as the deck makes it
RAMP_STOP = 60e-6

# one sample of the windup cases
SAMPLE_US = 0.05


def row(name: str) -> dict:
    rows = []
    for path in (ROOT / "signoff" / "wlreg.limits.toml", ROOT / "signoff" / "wlreg.toml"):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return next(entry for entry in rows if entry["name"] == name)


def windup(case: str) -> dict[str, float]:
    return on_waveform(BENCHES / "startup.sp", WINDUP_NODES, list(WINDUP), CASES / "windup" / f"{case}.txt")


def vinramp(case: str, stop: float | None = RAMP_STOP) -> dict[str, float]:
    return on_waveform(BENCHES / "vinramp.sp", "vout", ["ramp_peak", "ramp_end"],
                       CASES / "vinramp" / f"{case}.txt", stop=stop)


def vindip(case: str) -> dict[str, float]:
    return on_waveform(BENCHES / "vindip.sp", "vout", ["dip_peak", "dip_low", "dip_end"],
                       CASES / "vindip" / f"{case}.txt")


# ------------------------------------------------------------------------------
# The windup at one point: tt, no load, before and after the change
# ------------------------------------------------------------------------------
# The floor MA1 is a follower from Vcn: node A cannot fall more than one
# gate-source voltage of MA1 under Vcn, and during the windup MA1 supplies at
# most what the folding sink M11 draws, 12.4 uA at tt.  That gate-source
# voltage comes from a second simulation of MA1 alone, its source fed that
# current; at 0.1 uA it is the least the floor can hold node A at.

def _floor_vgs(current: float) -> float:
    """MA1 as sized, drain at 2.3 V and gate at 1.9 V as VIN and Vcn lie in the window, source fed current."""
    ma1 = replace(wlreg()["MA1"], drain="D", gate="G", source="S", bulk="VSS")
    deck = "\n".join(["the floor MA1 alone", ".lib cornerMOShv.lib mos_tt", ma1.spice(),
                      "VVSS VSS 0 0", "VD D 0 2.3", "VG G 0 1.9", f"IS S VSS {current:.6g}",
                      ".control", "op", "let vgs = v(G) - v(S)", "print vgs", ".endc", ".end", ""])
    return run(deck, ["vgs"])["vgs"]


@pytest.fixture(scope="module")
def floor():
    tt = next(corner for corner in corners() if corner.name == "tt")
    sink = solve(wlreg(), tt, 0.0).currents["M11"]
    return sink, _floor_vgs(sink), _floor_vgs(0.1e-6)


@pytest.fixture(scope="module")
def cases():
    return {case: windup(case) for case in ("bare", "chosen")}


def test_the_floor_device_is_the_one_in_the_view():
    """The second simulation reads MA1 as the block has it: 1/1 um from VIN, gate Vcn, source node A."""
    ma1 = wlreg()["MA1"]
    assert (ma1.drain, ma1.gate, ma1.source, ma1.width_um, ma1.length_um) == ("VIN", "VCN", "A", 1.0, 1.0)
    view = (ROOT / "views" / "floor_ff.spice").read_text()
    assert re.search(r"^XMA1_1 VIN VCN A VSS sg13_hv_nmos w=1u l=1u ng=1$", view, re.M)


def test_node_a_stays_within_the_floor_with_the_change(cases, floor):
    sink, held, least = floor
    found = cases["chosen"]
    print(f"Vcn - A at most {found['a_gap_v']:.3f} V with the change; MA1 at {sink * 1e6:.2f} uA "
          f"takes {held:.3f} V, at 0.1 uA {least:.3f} V")
    assert least < found["a_gap_v"] <= held


def test_node_a_falls_past_the_floor_without_the_change(cases, floor):
    _, held, _ = floor
    found = cases["bare"]
    print(f"Vcn - A at most {found['a_gap_v']:.3f} V without the change, the floor {held:.3f} V")
    assert found["a_gap_v"] > held + 0.2


def test_the_floor_lifts_node_a_and_node_b_with_it(cases):
    """M13 in triode ties node B to node A, so flooring A floors B: both lie 0.3 V higher with the change."""
    bare, chosen = cases["bare"], cases["chosen"]
    print(f"lowest A {bare['a_low_v']:.3f} -> {chosen['a_low_v']:.3f} V, "
          f"lowest B {bare['b_low_v']:.3f} -> {chosen['b_low_v']:.3f} V")
    assert chosen["a_low_v"] > bare["a_low_v"] + 0.3
    assert chosen["b_low_v"] > bare["b_low_v"] + 0.3
    assert abs(chosen["b_low_v"] - chosen["a_low_v"]) < 0.02 and abs(bare["b_low_v"] - bare["a_low_v"]) < 0.02


@pytest.mark.parametrize("case", ["bare", "chosen"])
def test_the_windup_figures_against_a_second_reading(cases, case):
    """The same figures read with numpy from the case file, within one 50 ns sample."""
    values = np.loadtxt(CASES / "windup" / f"{case}.txt", comments="#")
    t, vin, a, b, vcn = values.T
    window = (vin > 2.0) & (vin < 2.5)
    joined = (vin > 2.0) & (b - a < 0.2)
    found = cases[case]
    assert found["a_low_v"] == pytest.approx(a[window].min(), abs=0.01)
    assert found["b_low_v"] == pytest.approx(b[window].min(), abs=0.01)
    assert found["a_gap_v"] == pytest.approx((vcn - a)[window].max(), abs=0.01)
    assert found["t_lift_us"] == pytest.approx(t[joined].max() * 1e6, abs=SAMPLE_US)


@pytest.mark.parametrize("case, words", [
    ("garbled", "cannot be read"), ("missing", "cannot be read"), ("short", "spans 0 to 1.9e-05 s"),
])
def test_a_missing_short_or_garbled_windup_case_fails(case, words):
    with pytest.raises(SpiceError, match=words):
        windup(case)


# ------------------------------------------------------------------------------
# vinramp
# ------------------------------------------------------------------------------

def test_the_ramp_run_stops_20_us_after_the_40_us_ramp():
    text = (BENCHES / "vinramp.sp").read_text()
    assert re.search(r"^\.param tramp = 40u$", text, re.M)
    assert re.search(r"^\.csparam tstop = \{tramp \+ 20u\}$", text, re.M)
    assert re.search(r"^\.csparam tmax = \{max\(10n, tramp / 4000\)\}$", text, re.M)
    assert re.search(r"^tran 1n \$&tstop 0 \$&tmax$", text, re.M)


@pytest.mark.parametrize("case, peak, meets", [("peak_under", 2.574, True), ("peak_over", 2.576, False)])
def test_a_ramp_peak_just_under_and_over_the_row(case, peak, meets):
    found = vinramp(case)
    assert found["ramp_peak"] == pytest.approx(peak, abs=1e-6)
    assert (found["ramp_peak"] <= row("ramp_peak")["max"]) is meets


@pytest.mark.parametrize("case, end, inside", [("settled_low", 2.426, True), ("settled_under", 2.424, False)])
def test_a_ramp_end_just_inside_and_outside_the_band(case, end, inside):
    settled = row("ramp_settled")
    found = vinramp(case)
    assert found["ramp_end"] == pytest.approx(end, abs=1e-6)
    assert (settled["min"] <= found["ramp_end"] <= settled["max"]) is inside


@pytest.mark.parametrize("case, words", [
    ("garbled", "cannot be read"), ("missing", "cannot be read"), ("short", "spans 0 to 5.9e-05 s"),
])
def test_a_missing_short_or_garbled_ramp_fails(case, words):
    with pytest.raises(SpiceError, match=words):
        vinramp(case)


def test_a_ramp_without_its_stop_fails():
    """The deck's stop is a vector of its parameters, which the measure cannot read as a time."""
    with pytest.raises(SpiceError, match="is not a time"):
        vinramp("peak_under", stop=None)


def test_a_stop_given_for_a_deck_with_its_own_fails():
    with pytest.raises(SpiceError, match="so no stop is given"):
        on_waveform(BENCHES / "vindip.sp", "vout", ["dip_peak"], CASES / "vindip" / "peak_under.txt", stop=62e-6)


# ------------------------------------------------------------------------------
# vindip
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, peak, meets", [("peak_under", 2.574, True), ("peak_over", 2.576, False)])
def test_a_dip_peak_just_under_and_over_the_row(case, peak, meets):
    found = vindip(case)
    assert found["dip_peak"] == pytest.approx(peak, abs=1e-6)
    assert (found["dip_peak"] <= row("dip_peak")["max"]) is meets
    assert found["dip_low"] == pytest.approx(2.45, abs=1e-6)


def test_the_power_up_peak_is_not_the_dip_s():
    """A 2.6 V peak at 9 us, before the dip, is left to the startup rows."""
    assert vindip("powerup_over")["dip_peak"] == pytest.approx(2.574, abs=1e-6)


@pytest.mark.parametrize("case, end, inside", [("settled_low", 2.426, True), ("settled_under", 2.424, False)])
def test_a_dip_end_just_inside_and_outside_the_band(case, end, inside):
    settled = row("dip_settled")
    found = vindip(case)
    assert found["dip_end"] == pytest.approx(end, abs=1e-6)
    assert (settled["min"] <= found["dip_end"] <= settled["max"]) is inside


@pytest.mark.parametrize("case, words", [
    ("garbled", "cannot be read"), ("missing", "cannot be read"), ("short", "spans 0 to 6.1e-05 s"),
])
def test_a_missing_short_or_garbled_dip_fails(case, words):
    with pytest.raises(SpiceError, match=words):
        vindip(case)
