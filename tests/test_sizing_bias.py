# ==============================================================================
# test_sizing_bias.py   Sized bias operating point against the predicted budget
# ==============================================================================

from dataclasses import replace

import pytest

from lumploadreg.cells import rbias, rdiv
from lumploadreg.design import wlreg
from lumploadreg.sizing.figures import deck
from lumploadreg.sizing.operating import solve
from lumploadreg.sizing.prediction import DROPOUT_VOLTS, DROPOUT_VOUT, quiescent
from lumploadreg.sizing.spice import SpiceError, corners, run

# The bias network as sized; MP, M5 and the amplifier core are stood in for
# by held nodes: the divider by a VOUT source, the amplifier by sources on
# the sink drains A and A2, node B by a source on MPR's gate.
BIAS = ("MB1", "MB2", "MB3", "MB4", "MS1", "MS2", "MS3", "MFN", "MBN", "MFC", "MC1", "MC1B",
        "MFP", "MC2", "MT", "M5D", "MPR", "M11", "M12")

# every device on VIN, each behind its own 0 V ammeter, source and bulk both
FEEDS = ("MB3", "MB4", "MS1", "MFC", "MFN", "MPR", "M5D", "MC2")

# free nets of the deck, started at the predicted no-load voltages so that
# the op leaves the beta multiplier's zero-current state aside
NODESET = ("NBN", "NBP", "NRB", "VBN", "VBP", "VCN", "NC1", "VCP", "RR", "X")

# each budget row of CornerPrediction.iq() and the op currents it sums
ROWS = {
    "Beta multiplier, MB3 and MB4": ("i_mb3", "i_mb4"),
    "Start-up pull-up MS1": ("i_ms1",),
    "Vcn stack through MFC": ("i_mfc",),
    "Sink reference feed MFN": ("i_mfn",),
    "Load replica MPR": ("i_mpr",),
    "Tail reference M5D through MT": ("i_m5d",),
    "Vcp stack MC2 through MFP": ("i_mc2",),
    "Sinks M11 and M12 (tail, M9 and M10 inside)": ("i_a", "i_a2"),
    "Divider through MP": ("i_vout",),
}

# The prediction solves the beta multiplier with every device at its own
# drain voltage and takes every other mirror ratio as exact.  A mirror output
# whose drain sits at another voltage than its diode moves by channel-length
# modulation: M5D and MC2 copy MBN from drains near VIN and carry about 0.9 %
# more, the sinks 0.3 %, MFN 0.3 % (measured at tt, op over prediction).  The
# beta multiplier and the divider hold no such mirror and agree to 1e-5, the
# fine bias grid's interpolation.  Rows within 2 % and the total within 1 %
# leave about one point for drift; a factor of 2 in any row breaks its bound.
BRANCH_TOLERANCE = 0.02
TOTAL_TOLERANCE = 0.01
BIAS_TOLERANCE = 1e-3

# the sweep's current at 2.775 V is the same model at the same point
DROPOUT_TOLERANCE = 0.005


@pytest.fixture(scope="module")
def tt():
    return next(corner for corner in corners() if corner.name == "tt")


@pytest.fixture(scope="module")
def predicted(typical):
    """The tt prediction; its idle state is solve(wlreg(), tt, 0.0)."""
    return typical.corners[0]


def units(prefix, start, end, count, array):
    width, length = array.unit_width.to("um").magnitude, array.unit_length.to("um").magnitude
    nets = [start] + [f"{prefix}_{k}" for k in range(1, count)] + [end]
    return [f"X{prefix}{k} {nets[k]} {nets[k + 1]} 0 rppd w={width:g}u l={length:g}u b=0" for k in range(count)]


def bias_deck(design, corner, nodes):
    """The op deck of the bias network and the names it prints."""
    lines = [f"VVIN VIN 0 {corner.vdd:g}", "VGND VSS 0 0", f"VDA A 0 {nodes['A']:.9g}",
             f"VDA2 A2 0 {nodes['A2']:.9g}", f"VDB B 0 {nodes['B']:.9g}",
             f"VVOUT VOUT 0 {design.vout.to('V').magnitude:g}"]
    for name in BIAS:
        device = design[name]
        if name in FEEDS:
            feed = f"VIN_{name}"
            lines += [f"VAM_{name} VIN {feed} 0", replace(device, source=feed, bulk=feed).spice()]
        else:
            lines.append(device.spice())
    lines += units("RB", "NRB", "VSS", design.bias_units, rbias())
    lines += units("RREP", "RR", "VBN", design.replica_units, rbias())
    lines += units("RDIV", "VOUT", "VSS", sum(design.divider_units), rdiv())
    lines.append(".nodeset " + " ".join(f"v({net})={nodes[net]:.6g}" for net in NODESET))
    lets = [f"let i_{name.lower()} = i(vam_{name.lower()})" for name in FEEDS]
    lets += ["let i_a = -i(vda)", "let i_a2 = -i(vda2)", "let i_vout = -i(vvout)", "let i_vin = -i(vvin)"]
    lets += [f"let v_{net.lower()} = v({net.lower()})" for net in NODESET]
    names = [line.split()[1] for line in lets]
    return deck("wlreg bias at tt", corner, lines, lets, names), names


@pytest.fixture(scope="module")
def bias_op(tt, predicted):
    text, names = bias_deck(wlreg(), tt, predicted.idle.nodes)
    return run(text, names)


@pytest.fixture(scope="module")
def loaded_op(tt, predicted):
    text, names = bias_deck(wlreg(), tt, predicted.states["1 mA"].nodes)
    return run(text, names)


def test_every_vin_device_is_behind_an_ammeter():
    design = wlreg()
    on_vin = {name for name in BIAS
              if "VIN" in (design[name].drain, design[name].gate, design[name].source, design[name].bulk)}
    assert on_vin == set(FEEDS)


def test_op_is_the_running_state(bias_op, predicted):
    assert bias_op["i_mb3"] == pytest.approx(predicted.passives.bias_current, rel=0.2)
    assert bias_op["v_x"] < 0.1
    assert bias_op["v_nbn"] == pytest.approx(predicted.idle.nodes["NBN"], abs=0.1)


def test_vin_current_is_the_sum_of_its_ammeters(bias_op):
    feeds = sum(bias_op[f"i_{name.lower()}"] for name in FEEDS)
    assert bias_op["i_vin"] == pytest.approx(feeds, rel=1e-6)


def test_every_branch_of_the_budget_matches_the_op(bias_op, predicted):
    budget = predicted.iq()
    assert set(budget) == set(ROWS)
    found = {row: sum(bias_op[name] for name in names) for row, names in ROWS.items()}
    off = {row: found[row] / budget[row] - 1 for row in ROWS}
    assert all(abs(value) < BRANCH_TOLERANCE for value in off.values()), off
    assert sum(found.values()) == pytest.approx(sum(budget.values()), rel=TOTAL_TOLERANCE)


def test_bias_currents_match_mb3_and_mb4(bias_op, predicted):
    assert bias_op["i_mb3"] == pytest.approx(predicted.passives.return_current, rel=BIAS_TOLERANCE)
    assert bias_op["i_mb4"] == pytest.approx(predicted.passives.bias_current, rel=BIAS_TOLERANCE)


def test_a_factor_of_two_in_any_branch_is_caught(bias_op, predicted):
    budget = predicted.iq()
    for row, names in ROWS.items():
        found = sum(bias_op[name] for name in names)
        for wrong in (2 * budget[row], budget[row] / 2):
            assert abs(found / wrong - 1) > BRANCH_TOLERANCE, row


@pytest.mark.parametrize("garble", [lambda line: line.replace(" VSS sg13_hv_nmos", " sg13_hv_nmos"),
                                    lambda line: line.replace("sg13_hv_nmos", "sg13_hv_nmoz")],
                         ids=["net_missing", "model_misspelt"])
def test_a_garbled_device_line_fails(tt, predicted, garble):
    text, names = bias_deck(wlreg(), tt, predicted.idle.nodes)
    line = wlreg()["MB1"].spice()
    assert line in text
    with pytest.raises(SpiceError):
        run(text.replace(line, garble(line)), names)


def test_a_missing_branch_name_fails(tt, predicted):
    text, names = bias_deck(wlreg(), tt, predicted.idle.nodes)
    with pytest.raises(SpiceError, match="i_nothing"):
        run(text, names + ["i_nothing"])


def test_dropout_agrees_with_a_vin_sweep(tt, predicted):
    """MP alone, gate at the 1 mA state's node A, drain at 2.475 V, VIN swept."""
    mp = wlreg()["MP"]
    assert (mp.source, mp.bulk, mp.drain, mp.gate) == ("VIN", "VIN", "VOUT", "B")
    need = predicted.states["1 mA"].load + predicted.idle.currents["MP"]
    point = DROPOUT_VOUT + DROPOUT_VOLTS
    text = "\n".join([
        "wlreg dropout sweep at tt", tt.header().rstrip("\n"),
        f"VVIN VIN 0 {point:g}", f"VB B 0 {predicted.states['1 mA'].nodes['A']:.9g}",
        f"VVOUT VOUT 0 {DROPOUT_VOUT:g}", mp.spice(),
        ".control", "set num_threads=1", f"dc VVIN {DROPOUT_VOUT:g} {tt.vdd:g} 1m", "let imp = -i(vvin)",
        f"meas dc d_vin when imp={need:.9g}", f"meas dc d_current find imp at={point:g}",
        "print d_vin d_current", ".endc", ".end", ""])
    found = run(text, ["d_vin", "d_current"])
    assert (found["d_vin"] - DROPOUT_VOUT < DROPOUT_VOLTS) == (predicted.dropout_current > need)
    assert found["d_current"] == pytest.approx(predicted.dropout_current, rel=DROPOUT_TOLERANCE)


# The node voltages follow from the same devices at currents within 1 % of the
# op's, so a diode moves by under n UT ln(1.01), about 0.5 mV in weak
# inversion and less above it; 5 mV leaves room and still catches a wrong
# node, which is off by a gate voltage.
VOLTAGE_TOLERANCE = 5e-3


@pytest.mark.parametrize("net", [net for net in NODESET if net not in ("X", "RR")])
def test_node_voltages_match_the_op(bias_op, predicted, net):
    assert bias_op[f"v_{net.lower()}"] == pytest.approx(predicted.idle.nodes[net], abs=VOLTAGE_TOLERANCE)


def test_node_x_matches_the_op(bias_op, predicted):
    assert bias_op["v_x"] == pytest.approx(predicted.idle.startup_x, rel=0.05)


# At 1 mA the replica is limited by RREP and feeds most of the sink
# reference, and the same tolerances hold.
def test_loaded_replica_and_sinks_match_the_op(loaded_op, predicted):
    state = predicted.states["1 mA"]
    assert loaded_op["i_mpr"] == pytest.approx(state.replica, rel=BRANCH_TOLERANCE)
    assert loaded_op["i_a"] + loaded_op["i_a2"] == pytest.approx(state.currents["M11"] + state.currents["M12"],
                                                                 rel=BRANCH_TOLERANCE)
    assert loaded_op["v_vbn"] == pytest.approx(state.nodes["VBN"], abs=VOLTAGE_TOLERANCE)
    assert state.currents["MBN"] > 4 * predicted.idle.currents["MBN"]


def test_vcn_share_by_hand(predicted):
    m13, m14, mc1 = (predicted.idle[name] for name in ("M13", "M14", "MC1"))
    coupled = m13.cgs + m13.cgsol + m13.cgdol + max(m13.cgd, 0.0)
    total = predicted.passives.cvcn + (m13.cgg + m13.cgsol + m13.cgdol) + (m14.cgg + m14.cgsol + m14.cgdol) \
        + (mc1.cgg + mc1.cgsol + mc1.cgdol)
    assert predicted.coupling() == pytest.approx(coupled / total, rel=1e-12)
    assert 0.01 < predicted.coupling() < 0.25


def test_node_b_capacitance_by_hand(predicted):
    op = predicted.idle
    parts = predicted.node_b()
    mp, mpr, m9c, m13 = (op[name] for name in ("MP", "MPR", "M9C", "M13"))
    by_hand = (predicted.passives.cb + mp.cgg + mp.cgsol + mp.cgdol + mpr.cgg + mpr.cgsol + mpr.cgdol
               + m9c.cjd + m9c.cgdol + max(m9c.cgd, 0.0) + m13.cjd + m13.cgdol + max(m13.cgd, 0.0))
    assert sum(parts.values()) == pytest.approx(by_hand, rel=1e-12)
    assert [loop.network.cb for loop in predicted.loops if loop.variant == "W" and loop.load == 0][0] == \
        pytest.approx(by_hand, rel=1e-12)


# ------------------------------------------------------------------------------
# The budget at the kept crossing
# ------------------------------------------------------------------------------
# The iq bench reads the whole VIN current of the block at the end of its ramp,
# the budget the branches that the sizing solves.  Where no branch is missing
# the two agree within 5 %; the divider alone is a fifth of the total and the
# sinks half, so a budget without either lies far outside.

KEPT = "ss_hot_highvin_bcs"
BENCH_TOLERANCE = 0.05


@pytest.fixture(scope="module")
def kept_budget():
    corner = next(corner for corner in corners() if corner.name == KEPT)
    return corner, quiescent(solve(wlreg(), corner, 0.0))


def test_the_budget_at_the_kept_crossing_is_the_iq_bench(kept_budget, bench_figures):
    corner, budget = kept_budget
    bench = bench_figures("iq", corner, {}, ["iq_ua"])["iq_ua"] * 1e-6
    print(f"{KEPT}: budget {sum(budget.values()) * 1e6:.2f} uA, iq bench {bench * 1e6:.2f} uA")
    assert sum(budget.values()) == pytest.approx(bench, rel=BENCH_TOLERANCE)


@pytest.mark.parametrize("row", ["Divider through MP", "Sinks M11 and M12 (tail, M9 and M10 inside)"])
def test_a_budget_without_a_large_branch_misses_the_bench(kept_budget, bench_figures, row):
    corner, budget = kept_budget
    bench = bench_figures("iq", corner, {}, ["iq_ua"])["iq_ua"] * 1e-6
    assert abs((sum(budget.values()) - budget[row]) / bench - 1) > BENCH_TOLERANCE
