# ==============================================================================
# test_resistor.py   ResistorArray netlist, pattern, chains and field checks
# ==============================================================================

import re
from dataclasses import replace

import klayout.db as db
import pytest

from lumploadreg.cells import rbias, rdiv
from lumploadreg.checks import centroid_problems, resistor_chains
from lumploadreg.gdsread import CheckError
from lumploadreg.plan import Device, Pin, Plan, write_gds
from lumploadreg.primitives.row import DUMMY
from lumploadreg.primitives.resistor import Resistor
from lumploadreg.design import wlreg
from lumploadreg.units import FieldError

UNIT = re.compile(r"X(\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+) b=(\S+)")


def units(text):
    lines = [line for line in text.splitlines() if line.startswith("X")]
    found = [UNIT.fullmatch(line) for line in lines]
    assert all(found), lines
    return [match.groups() for match in found]


def walk(found, name, start):
    """Nodes met from start through every unit of one resistor, one unit at a time."""
    left = [(u[1], u[2]) for u in found if u[0].rsplit("_", 1)[0] == name]
    here, path = start, [start]
    while left:
        step = [ends for ends in left if here in ends]
        assert len(step) == 1, f"{name}: {len(step)} units meet at node {here}"
        left.remove(step[0])
        here = step[0][1] if step[0][0] == here else step[0][0]
        path.append(here)
    return path


def mean_slot(pattern, name):
    places = [k for k, unit in enumerate(pattern) if unit == name]
    return sum(places) / len(places)


def chain_units(gds, kit):
    return {name: chain.units for name, chain in resistor_chains(gds, kit).items()}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_rdiv_netlist():
    text = rdiv().spice()
    assert ".subckt rdiv VOUT FB VSS\n" in text
    assert text.rstrip().endswith(".ends rdiv")
    found = units(text)
    assert len(found) == 27
    assert all(u[3:] == ("VSS", "rppd", "0.5u", "19.2u", "0") for u in found)

    # R1 and R2 in series through FB
    r1 = walk(found, "R1", "VOUT")
    r2 = walk(found, "R2", "FB")
    assert len(r1) == 14 and r1[-1] == "FB"
    assert len(r2) == 13 and r2[-1] == "VSS"
    inner = r1[1:-1] + r2[1:-1]
    assert len(set(inner)) == len(inner) == 23
    assert not set(inner) & {"VOUT", "FB", "VSS"}

    dummies = [u for u in found if u[0].startswith(f"{DUMMY}_")]
    assert len(dummies) == 2 and all(u[1:3] == ("VSS", "VSS") for u in dummies)


def test_rbias_netlist():
    design = wlreg()
    text = rbias().spice()
    assert ".subckt rbias NRB RR VBN VSS\n" in text
    assert text.rstrip().endswith(".ends rbias")
    found = units(text)
    assert len(found) == design.bias_units + design.replica_units + 2
    assert all(u[3:] == ("VSS", "rppd", "0.5u", "19.2u", "0") for u in found)

    # RB from NRB to VSS and RREP from RR to VBN, no node shared
    bias = walk(found, "RB", "NRB")
    replica = walk(found, "RREP", "RR")
    assert len(bias) == design.bias_units + 1 and bias[-1] == "VSS"
    assert len(replica) == design.replica_units + 1 and replica[-1] == "VBN"
    assert len(set(bias + replica)) == len(bias) + len(replica)
    dummies = [u for u in found if u[0].startswith(f"{DUMMY}_")]
    assert len(dummies) == 2 and all(u[1:3] == ("VSS", "VSS") for u in dummies)


def test_no_multiplier_on_units():
    for make in (rdiv, rbias):
        assert " m=" not in make().spice()


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def test_rdiv_pattern():
    pattern = rdiv().pattern()
    assert len(pattern) == 27
    assert pattern[0] == pattern[-1] == DUMMY and pattern.count(DUMMY) == 2
    assert pattern[1:-1] == ["R1", "R2"] * 12 + ["R1"]
    assert mean_slot(pattern, "R1") == mean_slot(pattern, "R2") == 13


def test_rdiv_chains_follow_the_pattern():
    array = rdiv()
    chains = array.chains()
    assert chains["R1"] == list(range(1, 26, 2))
    assert chains["R2"] == list(range(2, 25, 2))
    assert array.nodes(array.resistors[0])[0] == ("VOUT", "R1_n1")
    assert array.nodes(array.resistors[1])[-1] == ("R2_n11", "VSS")


def test_unit_moved_from_r2_to_r1(built, tmp_path, sg13g2):
    array = replace(rdiv(), resistors=(Resistor("R1", 14, "VOUT", "FB"), Resistor("R2", 11, "FB", "VSS")))
    pattern = array.pattern()
    assert pattern[0] == pattern[-1] == DUMMY
    assert pattern.count("R1") == 14 and pattern.count("R2") == 11
    assert mean_slot(pattern, "R1") == mean_slot(pattern, "R2") == 13

    gds = tmp_path / "rdiv_14_11.gds"
    write_gds(array.plan(), sg13g2, gds)
    assert chain_units(gds, sg13g2) == {"FB-VOUT": 14, "FB-VSS": 11}
    assert centroid_problems(gds, sg13g2) == []
    assert chain_units(built / "gds" / "rdiv.gds", sg13g2) == {"FB-VOUT": 13, "FB-VSS": 12}


# ------------------------------------------------------------------------------
# Common centroid from GDS
# ------------------------------------------------------------------------------

def test_built_rdiv_chains(built, sg13g2):
    gds = built / "gds" / "rdiv.gds"
    assert centroid_problems(gds, sg13g2) == []
    chains = resistor_chains(gds, sg13g2)
    assert {name: chain.units for name, chain in chains.items()} == {"FB-VOUT": 13, "FB-VSS": 12}
    assert (chains["FB-VOUT"].start, chains["FB-VOUT"].end) == ("FB", "VOUT")
    assert (chains["FB-VSS"].start, chains["FB-VSS"].end) == ("FB", "VSS")


def test_built_rbias_chain(built, sg13g2):
    gds = built / "gds" / "rbias.gds"
    design = wlreg()
    assert chain_units(gds, sg13g2) == {"NRB-VSS": design.bias_units, "RR-VBN": design.replica_units}
    assert centroid_problems(gds, sg13g2) == []


def test_rdiv_centroid_by_hand(built, sg13g2):
    array = rdiv()
    plan = array.plan()
    device = plan.devices[0]
    body = sg13g2.resistor_outline(device.model, device.width, device.length).body
    pitch = plan.devices[1].at.disp.x - plan.devices[0].at.disp.x
    assert pitch > 0

    # both chains centred on slot 13 of 27
    x = device.at.disp.x + (body.left + body.right) / 2 + 13 * pitch
    y = device.at.disp.y + (body.bottom + body.top) / 2
    for chain in resistor_chains(built / "gds" / "rdiv.gds", sg13g2).values():
        assert chain.centroid == pytest.approx((x, y), abs=sg13g2.grid_nm)


# One R1 unit of thirteen moved by n grid steps takes the FB-VOUT centroid
# n / 13 steps along. The check allows one grid step, so moves of up to
# thirteen steps pass and fourteen or more must be reported.
@pytest.mark.parametrize("steps", [1, -1, 2, 13, -13, 14, -14, 26])
def test_moved_r1_unit(tmp_path, sg13g2, steps):
    array = rdiv()
    plan = array.plan()
    index = array.pattern().index("R1")
    device = plan.devices[index]
    plan.devices[index] = replace(device, at=db.Trans(steps * sg13g2.grid_nm, 0) * device.at)
    gds = tmp_path / "moved.gds"
    write_gds(plan, sg13g2, gds)

    chains = resistor_chains(gds, sg13g2)
    assert {name: chain.units for name, chain in chains.items()} == {"FB-VOUT": 13, "FB-VSS": 12}
    offset = chains["FB-VOUT"].centroid[0] - chains["FB-VSS"].centroid[0]
    assert offset == pytest.approx(steps * sg13g2.grid_nm / 13)
    problems = centroid_problems(gds, sg13g2)
    if abs(steps) <= 13:
        assert problems == []
    else:
        assert len(problems) == 1 and "FB-VOUT" in problems[0] and "FB-VSS" in problems[0]


# ------------------------------------------------------------------------------
# Inputs that cannot be measured
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path, sg13g2):
    with pytest.raises(CheckError, match="no such GDS file"):
        resistor_chains(tmp_path / "absent.gds", sg13g2)


def test_garbled_file(tmp_path, sg13g2):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"rdiv VOUT FB VSS, not a GDS stream\n" * 8)
    with pytest.raises(CheckError, match="unreadable GDS"):
        resistor_chains(gds, sg13g2)


def test_zero_byte_file(tmp_path, sg13g2):
    gds = tmp_path / "blank.gds"
    gds.write_bytes(b"")
    with pytest.raises(CheckError, match="blank.gds: unreadable GDS"):
        resistor_chains(gds, sg13g2)


def test_empty_top_cell(tmp_path, sg13g2):
    layout = sg13g2.layout()
    layout.create_cell("empty")
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    with pytest.raises(CheckError, match="no rppd unit in empty"):
        resistor_chains(gds, sg13g2)


# ------------------------------------------------------------------------------
# Field checks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    ({"unit_length": "10 kOhm"}, r"unit_length: cannot read '10 kOhm'"),
    ({"unit_length": "10 kohm"}, r"unit_length: 10 kiloohm is not a \[length\]"),
    ({"unit_length": "0 um"}, r"unit_length: 0 micrometer is not a positive length"),
    ({"unit_length": "nineteen um"}, r"unit_length: cannot read 'nineteen um'"),
    ({"unit_width": "0.495 um"}, r"unit_width: 0.495 micrometer is outside the kit's range of 0.5 to 1000 um"),
    ({"resistors": (Resistor("R1", 0, "VOUT", "FB"),)}, r"resistors\[R1\]\.units: 0 is under the minimum of 1"),
    ({"resistors": (Resistor("R1", 13, "FB", "FB"),)}, r"resistors: R1 starts and ends on FB"),
    ({"resistors": (Resistor("R1", 13, "VOUT", "FB"), Resistor("R1", 12, "FB", "VSS"))},
     r"resistors: resistor name 'R1' is not a new plain name"),
    ({"resistors": ()}, r"resistors: needs a tuple of at least one Resistor"),
    ({"resistors": [Resistor("R1", 13, "VOUT", "FB")]}, r"resistors: needs a tuple"),
    ({"resistors": (("R1", 13, "VOUT", "FB"),)}, r"resistors: .* is not a Resistor"),
    ({"dummies": 0}, r"dummies: 0 is under the minimum of 1"),
])
def test_field_errors(change, message):
    with pytest.raises(FieldError, match=rf"ResistorArray rdiv\.{message}"):
        replace(rdiv(), **change)


def test_minimum_width_passes():
    assert replace(rdiv(), unit_width="0.5 um").unit_width.to("nm").magnitude == pytest.approx(500)


# A net spelt like an inner node must be refused, because the netlist would
# join it to the middle of the other chain.
def test_net_named_like_an_inner_node():
    with pytest.raises(FieldError, match=r"ResistorArray rdiv\.resistors: net R1_n1 of R2 is named like a node"):
        replace(rdiv(), resistors=(Resistor("R1", 3, "VOUT", "FB"), Resistor("R2", 2, "R1_n1", "VSS")))


def test_unit_loop_off_every_labelled_net(tmp_path, sg13g2):
    # two units joined head to head at both ends, beside one unit from A to B
    outline = sg13g2.resistor_outline("rppd", "0.5u", "5u")
    plan = Plan("loop")
    for k in range(3):
        plan.devices.append(Device("rppd", "0.5u", "5u", db.Trans(k * 3000, 0)))
    heads = [[head.transformed(device.at) for head in outline.heads] for device in plan.devices]
    for side in (0, 1):
        plan.add("Metal1.drawing", heads[1][side] + heads[2][side])
    for net, head in (("A", heads[0][0]), ("B", heads[0][1])):
        plan.pins.append(Pin(net, "Metal1.drawing", head))
    gds = tmp_path / "loop.gds"
    write_gds(plan, sg13g2, gds)
    with pytest.raises(CheckError, match="in no chain that starts on a labelled net"):
        resistor_chains(gds, sg13g2)
