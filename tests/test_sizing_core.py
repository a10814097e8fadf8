# ==============================================================================
# test_sizing_core.py   Sized core netlist, its figures and its runs
# ==============================================================================

import math
from dataclasses import replace
from pathlib import Path

import pytest

from lumploadreg.netlist import devices, range_problems
from lumploadreg.sizing import core
from lumploadreg.design import Design, wlreg, without_windup
from lumploadreg.sizing.operating import Passives, passives, solve
from lumploadreg.sizing.spice import Corner, SpiceError, corners, run
from lumploadreg.units import FieldError

CASES = Path(__file__).resolve().parent / "cases" / "core"

# passives of the size the sizing finds at tt, for decks that need no run
PASSIVES = Passives(unit_ohms=9890.0, cc=2.4128e-12, cb=2.993e-13, cvcn=0.999e-12, bias_current=1.057e-6,
                    return_current=1.053e-6)


@pytest.fixture(scope="module")
def tt():
    return next(corner for corner in corners() if corner.name == "tt")


def _lines(text: str, first: str) -> list[str]:
    return [line for line in text.splitlines() if line.split()[:1] == [first]]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_netlist_holds_every_core_device_once_with_its_design_size(tt):
    design = wlreg()
    text = core.netlist(design, tt, PASSIVES)
    found = {device.instance: device for device in devices(text) if not device.instance.startswith("XD")}
    written = [line.split()[0] for line in text.splitlines() if line.startswith("XM")]

    expected = [device for device in design.devices if device.name not in core.BIAS]
    assert len(expected) == len(design.devices) - 9
    assert sorted(written) == sorted(f"X{device.name}" for device in expected)
    for device in expected:
        read = found[f"X{device.name}"]
        assert read.model == device.model
        assert read.width == pytest.approx(device.width_um, abs=1e-9)
        assert read.length == pytest.approx(device.length_um, abs=1e-9)
        assert read.fingers == device.fingers
        line = _lines(text, f"X{device.name}")[0].split()
        assert line[1:5] == [device.drain, device.gate, device.source, device.bulk]
    for name in core.BIAS:
        assert not _lines(text, f"X{name}")
    assert range_problems(text) == []


def test_netlist_bias_currents_divider_replica_and_capacitors(tt):
    design = wlreg()
    text = core.netlist(design, tt, PASSIVES)

    # MFN and MFC are each twice MB3's aspect
    feed, stack = _lines(text, "IFN")[0].split(), _lines(text, "IFC")[0].split()
    assert feed[1:3] == ["VIN", "VBN"] and float(feed[-1]) == pytest.approx(2 * PASSIVES.return_current, rel=1e-8)
    assert stack[1:3] == ["VIN", "VCN"] and float(stack[-1]) == pytest.approx(2 * PASSIVES.return_current, rel=1e-8)

    assert _lines(text, "XDIV") == ["XDIV SENSE FB VSS rdiv"]
    assert _lines(text, "VVSS") == ["VVSS VSS 0 0"] and _lines(text, "VSENSE") == ["VSENSE SENSE VOUT 0"]
    replica = [line for line in text.splitlines() if line.startswith("XRL")]
    assert len(replica) == design.replica_units
    assert replica[0].split()[1] == "RR" and replica[-1].split()[2] == "VBN"
    assert _lines(text, "XCC") == ["XCC A SENSE ccomp"] and _lines(text, "XCB") == ["XCB B VIN cbyp"]
    assert float(_lines(text, "CVCN")[0].split()[-1]) == pytest.approx(PASSIVES.cvcn, rel=1e-8)

    # no feed-forward unless the design asks for it
    def starting(netlist, prefix):
        return [line for line in netlist.splitlines() if line.startswith(prefix)]

    # Cff of the windup change to NFF, and no resistor; none without the change
    assert starting(text, "XCFF") == ["XCFF NFF SENSE cff"] and not starting(text, "XRFF")
    assert ".subckt cff NFF SENSE" in text
    bare = without_windup(design)
    assert not starting(core.netlist(bare, tt, PASSIVES), "XCFF")
    proposal = core.netlist(replace(bare, feedforward=(3, 2)), tt, PASSIVES)
    capacitors, resistors = starting(proposal, "XCFF"), starting(proposal, "XRFF")
    assert len(capacitors) == 3 and all(line.split()[1:4] == ["SENSE", "NFF", "cap_cmim"] for line in capacitors)
    assert "w=20u l=20u" in capacitors[0]
    assert len(resistors) == 2 and resistors[0].split()[1] == "FB" and resistors[-1].split()[2] == "NFF"

    # an ideal Cb in place of the cell, and no VSENSE for a probe
    probe = core.netlist(design, tt, PASSIVES, cb=1e-12, sense=False)
    assert _lines(probe, "CB") == ["CB B VIN 1e-12"] and not _lines(probe, "XCB")
    assert ".subckt cbyp" not in probe and not _lines(probe, "VSENSE")


def test_a_design_missing_a_device_fails(tt):
    design = wlreg()
    with pytest.raises(FieldError):
        Design(devices=tuple(d for d in design.devices if d.name != "M13"), divider_units=(13, 12), bias_units=10,
               replica_units=6, cvcn="1 pF")

    # a design changed after its checks ran
    object.__setattr__(design, "devices", tuple(d for d in design.devices if d.name != "M13"))
    with pytest.raises(SpiceError, match="M13"):
        core.netlist(design, tt, PASSIVES)


@pytest.mark.parametrize("change", [{"cb": 0.0}, {"cb": math.nan}, {"design": (14, 11)}])
def test_netlist_refuses_bad_inputs(tt, change):
    design = wlreg()
    if "design" in change:
        design = Design(devices=design.devices, divider_units=change["design"], bias_units=10, replica_units=6,
                        cvcn="1 pF")
    with pytest.raises(SpiceError):
        core.netlist(design, tt, PASSIVES, cb=change.get("cb"))


def test_nodesets_cover_every_inner_net_and_need_them(tt):
    design = wlreg()
    nodes = {net: 1.0 for net in ("VOUT", "FB", "B", "RR", "A", "A2", "TAIL", "VBP", "VBN", "VCP", "VCN", "C",
                                  "D9", "D10", "NC1", "NFF")}
    lines = core.nodesets(design, nodes)
    assert ".nodeset v(SENSE)=1" in lines and len(lines) == len(nodes) + 1
    del nodes["NC1"]
    with pytest.raises(SpiceError, match="NC1"):
        core.nodesets(design, nodes)


def test_mismatch_header_and_seed(tt):
    assert core.header(tt) == tt.header()
    assert core.header(tt, mismatch=True).splitlines()[:3] == [
        ".lib cornerMOShv.lib mos_tt_mismatch", ".lib cornerRES.lib res_typ_mismatch", ".lib cornerCAP.lib cap_typ"]
    text = core.deck("title", tt, ["R1 a 0 1"], ["op"], mismatch=True, seed=7)
    assert text.splitlines()[0] == "title"
    assert text.index(".option seed=7") < text.index("R1 a 0 1")
    for seed in (0, -1, True, "3"):
        with pytest.raises(SpiceError):
            core.deck("title", tt, [], [], seed=seed)


def test_driver_inside_the_kit_range():
    pull_up, pull_down = core.driver()
    assert (pull_up.width_um, pull_up.length_um, pull_up.fingers) == (10.0, 0.45, 2)
    assert (pull_down.width_um, pull_down.length_um, pull_down.fingers) == (2.0, 0.45, 1)
    assert range_problems(pull_up.spice() + "\n" + pull_down.spice()) == []


# ------------------------------------------------------------------------------
# State
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vout, vin, expected", [
    (2.4249, 3.3, "other"), (2.425, 3.3, "regulating"), (2.575, 3.3, "regulating"), (2.5751, 3.3, "other"),
    (3.3 - 0.199, 3.3, "latched"), (3.3 - 0.201, 3.3, "other"), (2.5751, 2.7, "latched"), (2.4249, 2.6, "latched"),
])
def test_state_just_past_each_bound(vout, vin, expected):
    assert core.state(vout, vin) == expected


@pytest.mark.parametrize("vout, vin", [(math.nan, 3.3), (2.5, math.inf), ("2.5", 3.3)])
def test_state_refuses_a_value_that_is_no_number(vout, vin):
    with pytest.raises(SpiceError):
        core.state(vout, vin)


def test_results_refuse_a_value_that_is_no_number():
    with pytest.raises(SpiceError):
        core.Step(math.nan, 1.0, 1.0, 2.0, 2.5, 0.0, True)
    with pytest.raises(SpiceError):
        core.Probe(2.5, ((1e6, math.nan),))
    with pytest.raises(SpiceError):
        core.Probe(2.5, ())
    with pytest.raises(SpiceError):
        core.Ramp("tt", 0.0, "regulating", 2.5, 3.3, {"B": math.nan}, 4e-5, 0.0, 2.5, {})


# ------------------------------------------------------------------------------
# Tables and the word-line step figures
# ------------------------------------------------------------------------------

def test_step_ripple_just_inside_the_band():
    step = core.recovery(core.table(CASES / "step_inside.txt"))
    leave = 3.002e-6 + 18e-9 * 0.055 / 0.070
    assert step.steady and step.vout_before == pytest.approx(2.5)
    assert step.t_recover_ns == pytest.approx((leave - 3.0005e-6) * 1e9, rel=1e-9)
    assert step.drop_mv == pytest.approx(80.0) and step.overshoot_mv == pytest.approx(10.0)
    assert step.b_min == pytest.approx(2.45)


def test_step_ripple_just_outside_the_band():
    step = core.recovery(core.table(CASES / "step_outside.txt"))
    leave = 3.030e-6 + 70e-9 * 0.0002 / 0.0252
    assert step.t_recover_ns == pytest.approx((leave - 3.0005e-6) * 1e9, rel=1e-6)


def test_step_that_never_settles_gives_the_window():
    assert core.recovery(core.table(CASES / "step_unsettled.txt")).t_recover_ns == 500


def test_step_not_steady_before_the_edge_gives_the_window():
    step = core.recovery(core.table(CASES / "step_unsteady.txt"))
    assert not step.steady and step.drift_mv == pytest.approx(2.0) and step.t_recover_ns == 500


def _waveform(hold: list[tuple[float, float]], window: list[tuple[float, float, float]]) -> core.Table:
    rows = [(t, v, 2.7) for t, v in hold] + window
    return core.Table({"time": [r[0] for r in rows], "v(vout)": [r[1] for r in rows], "v(b)": [r[2] for r in rows]})


SETTLED = [(3.01e-6, 2.45, 2.5), (3.1e-6, 2.5, 2.7), (3.5e-6, 2.5, 2.7)]


@pytest.mark.parametrize("drift, steady", [(0.0009, True), (0.0011, False)])
def test_step_drift_just_past_its_bound(drift, steady):
    step = core.recovery(_waveform([(2.5e-6, 2.5 - drift), (3.0e-6, 2.5)], SETTLED))
    assert step.steady is steady
    assert (step.t_recover_ns == 500) is not steady


@pytest.mark.parametrize("before, steady", [(2.4249, False), (2.4251, True), (2.5751, False)])
def test_step_before_the_edge_outside_the_vout_row_is_not_steady(before, steady):
    window = [(t, v - 2.5 + before, b) for t, v, b in SETTLED]
    step = core.recovery(_waveform([(2.5e-6, before), (3.0e-6, before)], window))
    assert step.steady is steady


@pytest.mark.parametrize("first, second", [(2.40, 2.44), (2.44, 2.40)])
def test_step_drop_and_node_b_take_the_lower_dip_in_either_order(first, second):
    window = [(3.01e-6, first, first), (3.02e-6, 2.49, 2.6), (3.03e-6, second, second), (3.5e-6, 2.5, 2.7)]
    step = core.recovery(_waveform([(2.5e-6, 2.5), (3.0e-6, 2.5)], window))
    assert step.drop_mv == pytest.approx(100.0) and step.b_min == pytest.approx(2.40)


@pytest.mark.parametrize("first, second", [(2.51, 2.52), (2.52, 2.51)])
def test_step_overshoot_takes_the_higher_peak_after_the_drop(first, second):
    # a rise ahead of the lowest point is no overshoot
    window = [(3.001e-6, 2.53, 2.7), (3.01e-6, 2.42, 2.4), (3.05e-6, first, 2.7), (3.1e-6, 2.5, 2.7),
              (3.2e-6, second, 2.7), (3.5e-6, 2.5, 2.7)]
    step = core.recovery(_waveform([(2.5e-6, 2.5), (3.0e-6, 2.5)], window))
    assert step.overshoot_mv == pytest.approx(20.0)


def test_step_table_that_misses_the_window_fails():
    with pytest.raises(SpiceError):
        core.recovery(_waveform([(2.5e-6, 2.5), (3.0e-6, 2.5)], [(3.2e-6, 2.5, 2.7)]))


@pytest.mark.parametrize("name", ["step_garbled.txt", "step_short_row.txt", "step_missing.txt"])
def test_garbled_or_missing_table_fails(name):
    with pytest.raises(SpiceError):
        core.table(CASES / name)


@pytest.mark.parametrize("text", [" time v\n", " time v v\n 1 2 3\n 2 3 4\n", " time v\n 2 1\n 1 1\n",
                                  " time v\n 1 1\n 2 nan\n"])
def test_table_refuses_short_repeated_falling_or_nan(tmp_path, text):
    (tmp_path / "data.txt").write_text(text)
    with pytest.raises(SpiceError):
        core.table(tmp_path / "data.txt")


# ------------------------------------------------------------------------------
# Start-up figures and sources
# ------------------------------------------------------------------------------

def _startup(name: str, **printed: float) -> core.Startup:
    data = core.table(CASES / name)
    vout = data["v(vout)"]
    values = {"vout_peak": max(vout), "vout_end": vout[-1]} | printed
    return core.startup_result("tt", None, data, values["vout_peak"], values["vout_end"])


def test_settle_band_is_the_startup_settled_row():
    assert core.settle_band() == (2.425, 2.575)


def test_startup_peak_just_inside_the_band_settles_on_the_way_up():
    found = _startup("startup_inside.txt")
    assert found.vout_peak == pytest.approx(2.5749) and found.vin_peak == pytest.approx(2.97)
    assert found.vout_end == pytest.approx(2.50) and found.vin_end == pytest.approx(3.30)
    assert found.t_settle_us == pytest.approx(8.0 + 0.025 / 0.1749, rel=1e-9)
    assert found.state == "regulating"


def test_startup_peak_just_outside_the_band_settles_after_it():
    found = _startup("startup_outside.txt")
    assert found.vout_peak == pytest.approx(2.5751)
    assert found.t_settle_us == pytest.approx(9.0 + 0.0001 / 0.0751, rel=1e-6)


def test_startup_that_never_settles_gives_the_run_length():
    found = _startup("startup_unsettled.txt")
    assert found.t_settle_us == pytest.approx(20.0) and found.state == "other"


def _ramp_table(vout: list[float]) -> core.Table:
    times = [k * 20e-6 / (len(vout) - 1) for k in range(len(vout))]
    return core.Table({"time": times, "v(vout)": vout, "v(vin)": [3.3 * t / 20e-6 for t in times]})


@pytest.mark.parametrize("last, settled", [(2.4249, False), (2.425, True), (2.575, True), (2.5751, False)])
def test_startup_end_just_past_each_bound_of_the_band(last, settled):
    found = core.startup_result("tt", 2500.0, _ramp_table([0.0, 1.0, 2.5, 2.5, last]), max(2.5, last), last)
    assert (found.t_settle_us < 20.0) is settled
    assert (found.t_settle_us == pytest.approx(20.0)) is not settled


@pytest.mark.parametrize("vout, top", [([0.0, 2.62, 2.5, 2.60, 2.5], 1), ([0.0, 2.60, 2.5, 2.62, 2.5], 3)])
def test_startup_takes_the_higher_peak_in_either_order(vout, top):
    data = _ramp_table(vout)
    found = core.startup_result("tt", None, data, 2.62, 2.5)
    assert found.vout_peak == 2.62 and found.vin_peak == pytest.approx(data["v(vin)"][top])


@pytest.mark.parametrize("printed", [{"vout_peak": 2.5739}, {"vout_end": 2.501}])
def test_startup_table_against_another_printed_value_fails(printed):
    with pytest.raises(SpiceError, match="printed"):
        _startup("startup_inside.txt", **printed)


@pytest.mark.parametrize("vout, end", [([0.0, 2.5, 2.5], 15e-6), ([2.5, 2.5, 2.5], 20e-6)])
def test_startup_table_that_stops_early_or_starts_late_fails(vout, end):
    data = _ramp_table(vout)
    start = 1e-6 if vout[0] else 0.0
    times = [start, end / 2, end]
    with pytest.raises(SpiceError, match="spans"):
        core.startup_result("tt", None, core.Table({"time": times, "v(vout)": vout, "v(vin)": data["v(vin)"]}),
                            max(vout), vout[-1])


@pytest.mark.parametrize("name", ["startup_garbled.txt", "startup_missing.txt"])
def test_startup_garbled_or_missing_table_fails(name):
    with pytest.raises(SpiceError):
        _startup(name)


def _pwl(line: str) -> list[tuple[float, float]]:
    values = [float(value) for value in line[line.index("PWL(") + 4:line.index(")")].split()]
    return list(zip(values[::2], values[1::2]))


def _value(points: list[tuple[float, float]], moment: float) -> float:
    return core._at([t for t, _ in points], [v for _, v in points], moment)


@pytest.mark.parametrize("corner", corners(), ids=lambda corner: corner.name)
def test_startup_vref_reaches_vref_exactly_at_vin_1v5(corner):
    supply, reference = core.startup_sources(wlreg(), corner)
    assert supply.startswith("VVIN VIN 0 PWL(") and reference.startswith("VVREF VREF 0 PWL(")
    vin, vref = _pwl(supply), _pwl(reference)
    assert vin == [(0.0, 0.0), (10e-6, corner.vdd)]
    assert len(vref) == 2 and vref[0] == (0.0, 0.0) and vref[1][1] == 1.2
    knee = vref[1][0]
    assert _value(vin, knee) == pytest.approx(1.5, abs=1e-9)
    for share in (0.25, 0.5, 0.9):
        assert _value(vref, share * knee) == pytest.approx(1.2 * _value(vin, share * knee) / 1.5, abs=1e-9)


def test_startup_refuses_a_supply_below_the_knee_and_a_bad_load(tt):
    low = Corner("low", "tt", 1.5, 27)
    with pytest.raises(SpiceError, match="knee"):
        core.startup_sources(wlreg(), low)
    for ohms in (0.0, -2500.0, math.nan, math.inf):
        with pytest.raises(SpiceError):
            core._startup_deck(wlreg(), tt, ohms, PASSIVES)


def test_startup_deck_load_resistor_only_when_asked(tt):
    loaded, unloaded = (core._startup_deck(wlreg(), tt, ohms, PASSIVES) for ohms in (2500.0, None))
    assert _lines(loaded, "RLOAD") == ["RLOAD VOUT 0 2500"] and not _lines(unloaded, "RLOAD")
    assert not _lines(loaded, "ILOAD") and ".option method=gear" in loaded
    assert _lines(loaded, "CL") == ["CL VOUT 0 5e-11"]


# The slower ramps and the VIN dip: the same deck with another VIN and window

def test_the_profiles_are_the_vinramp_and_vindip_benches(tt):
    """40 and 400 us ramps ending 20 us later; the dip from the supply to 2.6 V at 30 us, back by 42 us, end 62 us."""
    ramps, dip = core.PROFILES[:2], core.PROFILES[2]
    assert [(p.rise, p.end, p.after) for p in ramps] == [(40e-6, 60e-6, 0.0), (400e-6, 420e-6, 0.0)]
    assert dip.points(3.3) == [(0.0, 0.0), (10e-6, 3.3), (30e-6, 3.3), (31e-6, 2.6), (41e-6, 2.6), (42e-6, 3.3)]
    assert (dip.end, dip.after) == (62e-6, 30e-6)
    deck = core._startup_deck(wlreg(), tt, None, PASSIVES, ramps[1])
    supply, reference = (_lines(deck, name)[0] for name in ("VVIN", "VVREF"))
    assert _pwl(supply) == [(0.0, 0.0), (400e-6, 3.3)]
    assert _value(_pwl(supply), _pwl(reference)[1][0]) == pytest.approx(1.5, abs=1e-9)
    assert "tran 1e-09 0.00042 0 1e-07" in deck and "at=0.00042" in deck and "from=0 to=0.00042" in deck
    assert [profile.largest_step for profile in (core.POWER_UP, *core.PROFILES)] == pytest.approx([10e-9, 10e-9, 100e-9, 10e-9])


@pytest.mark.parametrize("changes", [{"rise": 0.0}, {"end": 9e-6}, {"after": 70e-6},
                                     {"later": ((5e-6, 2.6),)}, {"end": math.nan}])
def test_a_profile_whose_times_do_not_rise_fails(changes):
    fields = {"name": "bad", "rise": 10e-6, "end": 20e-6} | changes
    with pytest.raises(SpiceError, match="do not rise"):
        core.Profile(**fields)


@pytest.mark.parametrize("vout, top", [([0.0, 2.62, 2.5, 2.55, 2.5], 3), ([0.0, 2.55, 2.5, 2.62, 2.5], 3)])
def test_a_dip_s_peak_is_read_after_the_power_up_in_either_order(vout, top):
    """The window opens at the third of five samples, 10 us: a higher peak before it is left out."""
    profile = core.Profile("dip", 5e-6, 20e-6, after=10e-6)
    data = _ramp_table(vout)
    found = core.startup_result("tt", None, data, vout[top], 2.5, profile)
    assert found.vout_peak == vout[top] and found.vin_peak == pytest.approx(data["v(vin)"][top])


# ------------------------------------------------------------------------------
# Line-step figures and source
# ------------------------------------------------------------------------------

def test_line_source_steps_2v9_to_3v6_and_back_with_1us_edges():
    line = core.line_source()
    assert line.startswith("VVIN VIN 0 PWL(")
    assert _pwl(line) == [(0.0, 2.9), (2e-6, 2.9), (3e-6, 3.6), (7e-6, 3.6), (8e-6, 2.9), (12e-6, 2.9)]
    assert core.line_holds() == (2e-6, 7e-6, 12e-6)


def test_linestep_figures_from_a_table():
    found = core.linestep_result("tt", 0.0, core.table(CASES / "linestep_case.txt"))
    assert found.vout_start == 2.5
    assert found.up_mv == pytest.approx(8.0) and found.down_mv == pytest.approx(5.0)
    assert found.dev_mv == pytest.approx(8.0)
    assert found.holds == pytest.approx((2.5001, 2.5002, 2.5003))


def _line_table(vout: list[float]) -> core.Table:
    times = [k * 12e-6 / (len(vout) - 1) for k in range(len(vout))]
    return core.Table({"time": times, "v(vout)": vout})


@pytest.mark.parametrize("vout, up, down", [([2.5, 2.508, 2.5, 2.495, 2.5], 8.0, 5.0),
                                            ([2.5, 2.505, 2.5, 2.492, 2.5], 5.0, 8.0)])
def test_linestep_takes_the_larger_excursion_in_either_direction(vout, up, down):
    found = core.linestep_result("tt", 1e-3, _line_table(vout))
    assert (found.up_mv, found.down_mv, found.dev_mv) == pytest.approx((up, down, 8.0))


@pytest.mark.parametrize("start, fails", [(2.4249, True), (2.425, False), (2.575, False), (2.5751, True)])
def test_linestep_start_just_past_each_bound_of_the_vout_row(start, fails):
    data = _line_table([start, start + 0.005, start])
    if fails:
        with pytest.raises(SpiceError, match="outside"):
            core.linestep_result("tt", 0.0, data)
    else:
        assert core.linestep_result("tt", 0.0, data).dev_mv == pytest.approx(5.0)


def test_linestep_table_that_stops_early_fails():
    data = core.Table({"time": [0.0, 6e-6, 11.9e-6], "v(vout)": [2.5, 2.505, 2.5]})
    with pytest.raises(SpiceError, match="spans"):
        core.linestep_result("tt", 0.0, data)


@pytest.mark.parametrize("name", ["startup_garbled.txt", "linestep_missing.txt"])
def test_linestep_garbled_or_missing_table_fails(name):
    with pytest.raises(SpiceError):
        core.linestep_result("tt", 0.0, core.table(CASES / name))


def test_new_results_refuse_a_value_that_is_no_number():
    with pytest.raises(SpiceError):
        core.Startup("tt", None, math.nan, 2.6, 2.5, 3.3, 8.0, "regulating")
    with pytest.raises(SpiceError):
        core.Startup("tt", math.inf, 2.6, 2.6, 2.5, 3.3, 8.0, "regulating")
    with pytest.raises(SpiceError):
        core.Startup("tt", None, 2.6, 2.6, 2.5, 3.3, 8.0, "stuck")
    with pytest.raises(SpiceError):
        core.LineStep("tt", 0.0, 2.5, 8.0, 8.0, 5.0, (2.5, math.nan, 2.5))
    with pytest.raises(SpiceError):
        core.LineStep("tt", 0.0, 2.5, 8.0, 8.0, 5.0, (2.5, 2.5))


# ------------------------------------------------------------------------------
# Crossings of the loop gain
# ------------------------------------------------------------------------------

def _polar(magnitude: float, degrees: float) -> complex:
    return magnitude * complex(math.cos(math.radians(degrees)), math.sin(math.radians(degrees)))


@pytest.mark.parametrize("phases, margins", [((-100, -30), (80, 115, 150)), ((-30, -100), (150, 115, 80))])
def test_crossings_each_seen_and_the_lowest_taken_in_either_order(phases, margins):
    values = [_polar(10, phases[0]), _polar(0.5, phases[0]), _polar(2, phases[1]), _polar(0.5, phases[1])]
    found = core.crossings([1.0, 10.0, 100.0, 1000.0], values)
    assert [round(m, 6) for _, m in found.crossings] == list(margins)
    assert found.phase_margin == pytest.approx(80)
    share = math.log(10) / (math.log(10) - math.log(0.5))
    assert found.crossings[0][0] == pytest.approx(10 ** share, rel=1e-9)
    assert found.crossover == found.crossings[margins.index(80)][0]


def test_crossings_follow_the_phase_past_minus_180():
    values = [_polar(100, -10), _polar(10, -180), _polar(0.1, -200)]
    assert core.crossings([1.0, 10.0, 100.0], values).phase_margin == pytest.approx(-10.0)


@pytest.mark.parametrize("values", [[0.5, 0.1], [10, 2], [10, 0], [10, complex(math.nan, 0)], [10]])
def test_crossings_refuse_a_loop_without_a_crossing_or_a_number(values):
    with pytest.raises(SpiceError):
        core.crossings([10.0 ** k for k in range(len(values))], [complex(v) for v in values])


# Two poles with a known return ratio: B driven from SENSE, MP's stand-in
# sinking from VOUT, the loop broken between VOUT and SENSE.
LINEAR = """G1 0 B SENSE 0 1e-3
RB B 0 1e6
CB B 0 {cb!r}
GMP VOUT 0 B 0 1e-3
RO VOUT 0 1e3
CL VOUT 0 {cl!r}
RD SENSE 0 1e6
"""


def test_tian_on_two_poles_by_hand(tt, tmp_path):
    rout = 1e3 * 1e6 / (1e3 + 1e6)
    first, second = 1e3, 1e6
    cb, cl = 1 / (2 * math.pi * 1e6 * first), 1 / (2 * math.pi * rout * second)
    gain = 1e-3 * 1e6 * 1e-3 * rout
    text = core.deck("two poles", tt, LINEAR.format(cb=cb, cl=cl).splitlines() + core.TIAN,
                     core.tian_control(core.SWEEP))
    run(text, ["vout_op", "vout_again"], tmp_path)
    found = core.loop_gain(core.table(tmp_path / "loop.txt"))

    a, b = first ** 2, second ** 2
    x = 2 * a * b * (gain ** 2 - 1) / ((a + b) + math.sqrt((a + b) ** 2 + 4 * a * b * (gain ** 2 - 1)))
    crossover = math.sqrt(x)
    margin = 180 - math.degrees(math.atan(crossover / first)) - math.degrees(math.atan(crossover / second))
    assert len(found.crossings) == 1
    assert found.crossover == pytest.approx(crossover, rel=5e-3)
    assert found.phase_margin == pytest.approx(margin, abs=0.2)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def regulating(tt):
    design = wlreg()
    passive = passives(design, tt)
    return design, passive, solve(design, tt, 0.0, passive)


def test_ramp_at_tt_reaches_the_regulating_state(tt, regulating):
    design, passive, predicted = regulating
    found = core.ramp(design, tt, 0.0, passive)
    assert found.state == "regulating"
    assert found.vout == pytest.approx(2.5, abs=0.010)
    assert found.nodes["B"] == pytest.approx(predicted.nodes["B"], abs=0.020)
    assert found.currents["MP"] == pytest.approx(predicted.currents["MP"], rel=0.02)


def test_startup_at_tt_ends_regulating(tt, regulating):
    design, passive, _ = regulating
    found = core.startup(design, tt, None, passive)
    assert found.state == "regulating" and found.vout_end == pytest.approx(2.5, abs=0.010)
    assert found.vin_end == pytest.approx(tt.vdd) and found.vout_peak >= found.vout_end
    assert 0 < found.vin_peak <= tt.vdd and found.t_settle_us < 20.0


def test_linestep_at_tt_starts_and_ends_regulating(tt, regulating):
    design, passive, point = regulating
    found = core.linestep(design, tt, 0.0, passive, point.nodes)
    assert found.vout_start == pytest.approx(2.5, abs=0.010)
    assert found.dev_mv == max(found.up_mv, found.down_mv) > 0
    assert found.holds == pytest.approx((found.vout_start,) * 3, abs=1e-3)


PAIR = """VD d 0 1
VG g 0 1
X1 d g 0 0 sg13_hv_nmos w=1u l=1u ng=1
X2 d g 0 0 sg13_hv_nmos w=1u l=1u ng=1
VR1 r1 0 1
XR1 r1 0 0 rppd w=0.5u l=19.2u b=0
VR2 r2 0 1
XR2 r2 0 0 rppd w=0.5u l=19.2u b=0
"""
DRAWS = ["op", "let m_one = @n.x1.nsg13_hv_nmos[ids]", "let m_two = @n.x2.nsg13_hv_nmos[ids]",
         "let r_one = i(vr1)", "let r_two = i(vr2)", "print m_one m_two r_one r_two"]


def test_mismatch_seeds_repeat_and_draw_per_instance(tt):
    names = ["m_one", "m_two", "r_one", "r_two"]
    runs = [run(core.deck("pair", tt, PAIR.splitlines(), DRAWS, mismatch=True, seed=seed), names)
            for seed in (1, 1, 2)]
    assert runs[0] == runs[1] and runs[0] != runs[2]
    for values in runs:
        assert values["m_one"] != values["m_two"] and values["r_one"] != values["r_two"]

    # the same on the core
    first, again = core.mismatch(wlreg(), tt, 0.0, PASSIVES, [1, 2], workers=2), \
        core.mismatch(wlreg(), tt, 0.0, PASSIVES, [1], workers=1)
    assert first[0] == again[0] and first[0] != first[1]


def test_mismatch_refuses_repeated_seeds(tt):
    with pytest.raises(SpiceError):
        core.mismatch(wlreg(), tt, 0.0, PASSIVES, [1, 1])
