# ==============================================================================
# test_divider.py   Divider ratio of rdiv from its netlist and in ngspice
# ==============================================================================

import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from lumploadreg.cells import rbias, rdiv
from lumploadreg.netlist import (NetlistError, chain_resistance, divider_problems, divider_ratio,
                                 resistor_units)
from lumploadreg.primitives.resistor import Resistor
from lumploadreg.design import wlreg
from lumploadreg.tech import KitError

ROOT = Path(__file__).resolve().parents[1]
RATIO = 13 / 12

DECK = """rdiv at VOUT 2.5 V
.lib cornerRES.lib res_typ
.include rdiv.spice
VOUT VOUT 0 2.5
VSS VSS 0 0
X1 VOUT FB VSS rdiv
.control
set num_threads=1
op
print v(FB) i(VOUT)
.endc
.end
"""


def committed(name):
    return (ROOT / "views" / f"{name}.spice").read_text()


# ------------------------------------------------------------------------------
# Ratio from the netlist
# ------------------------------------------------------------------------------

def test_rdiv_ratio_is_13_over_12(sg13g2):
    assert divider_ratio(committed("rdiv"), "VOUT", "FB", "VSS", sg13g2) == pytest.approx(RATIO, rel=1e-12)
    assert divider_problems(committed("rdiv"), "VOUT", "FB", "VSS", RATIO, sg13g2) == []


def test_unit_moved_from_r2_to_r1_is_caught(sg13g2):
    moved = replace(rdiv(), resistors=(Resistor("R1", 14, "VOUT", "FB"), Resistor("R2", 11, "FB", "VSS")))
    text = moved.spice()
    assert divider_ratio(text, "VOUT", "FB", "VSS", sg13g2) == pytest.approx(14 / 11, rel=1e-12)
    problems = divider_problems(text, "VOUT", "FB", "VSS", RATIO, sg13g2)
    assert len(problems) == 1 and "1.272727" in problems[0]

    # VOUT would sit at VREF x 25/11
    assert 1.2 * (1 + divider_ratio(text, "VOUT", "FB", "VSS", sg13g2)) == pytest.approx(2.727, abs=1e-3)


@pytest.mark.parametrize("unit", ["R1_5", "R2_5"])
def test_one_unit_a_grid_step_longer(sg13g2, unit):
    # one 5 nm step on one unit moves the ratio by about 2e-5, over the 1e-6 slack
    text = re.sub(rf"^(X{unit} .* l=)19\.2u", r"\g<1>19.205u", committed("rdiv"), flags=re.M)
    assert text != committed("rdiv")
    assert len(divider_problems(text, "VOUT", "FB", "VSS", RATIO, sg13g2)) == 1


def test_one_unit_under_the_slack(sg13g2):
    text = re.sub(r"^(XR1_5 .* l=)19\.2u", r"\g<1>19.2001u", committed("rdiv"), flags=re.M)
    assert divider_problems(text, "VOUT", "FB", "VSS", RATIO, sg13g2) == []


def test_ratio_sense(sg13g2):
    ratio = divider_ratio(committed("rdiv"), "VOUT", "FB", "VSS", sg13g2)
    inverse = divider_ratio(committed("rdiv"), "VSS", "FB", "VOUT", sg13g2)
    assert ratio > 1 > inverse
    assert ratio * inverse == pytest.approx(1, rel=1e-12)


def test_rbias_chains_hold_the_sized_units(sg13g2):
    design = wlreg()
    unit = sg13g2.resistance("rppd", 0.5, 19.2)
    assert chain_resistance(committed("rbias"), "NRB", "VSS", sg13g2) == pytest.approx(
        design.bias_units * unit, rel=1e-12)
    assert chain_resistance(committed("rbias"), "RR", "VBN", sg13g2) == pytest.approx(
        design.replica_units * unit, rel=1e-12)
    assert len(resistor_units(rbias().spice())) == design.bias_units + design.replica_units + 2


def test_unit_resistance_by_hand(sg13g2):
    # 260 ohm/sq x 19.2 / 0.506 um of body and 2 x 35 ohm um / 0.5 um of heads
    assert sg13g2.resistance("rppd", 0.5, 19.2) == pytest.approx(9865.61 + 140.0, abs=0.01)


# ------------------------------------------------------------------------------
# Netlists that cannot be read
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line, message", [
    ("XR1 A B VSS rppd l=19.2u b=0", "no w="),
    ("XR1 A B VSS rppd w=half l=19.2u b=0", "not a SPICE number"),
    ("XR1 A B VSS rppd w=0 l=19.2u b=0", "not a positive length"),
    ("XR1 A B rppd w=0.5u l=19.2u b=0", "2 nodes"),
    ("XR1 A B VSS rppd w=0.5u l=19.2u b=2", "b=2"),
])
def test_garbled_unit(line, message):
    with pytest.raises(NetlistError, match=message):
        resistor_units(line + "\n")


def test_broken_chain(sg13g2):
    text = committed("rdiv").replace("XR1_7 R1_n6 R1_n7", "XR1_7 R1_n6 R1_nX")
    with pytest.raises(NetlistError, match="0 chains of units join VOUT to FB"):
        divider_ratio(text, "VOUT", "FB", "VSS", sg13g2)


def test_missing_net(sg13g2):
    with pytest.raises(NetlistError, match="no resistor unit ends on OUT"):
        divider_ratio(committed("rdiv"), "OUT", "FB", "VSS", sg13g2)


def test_garbled_kit_entry(kit_copy):
    other = kit_copy({"rppdG2_rspec": "two hundred"})
    with pytest.raises(KitError, match="rppdG2_rspec = .two hundred. is not a positive number"):
        divider_ratio(committed("rdiv"), "VOUT", "FB", "VSS", other)


# ------------------------------------------------------------------------------
# Second simulation in ngspice
# ------------------------------------------------------------------------------

def test_rdiv_in_ngspice(tmp_path, sg13g2):
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    (tmp_path / "rdiv.spice").write_text(committed("rdiv"))
    (tmp_path / "deck.sp").write_text(DECK)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(re.findall(r"^(v\(fb\)|i\(vout\)) = (\S+)$", done.stdout, re.M))
    assert set(values) == {"v(fb)", "i(vout)"}, done.stdout
    tap, current = float(values["v(fb)"]), -float(values["i(vout)"])

    # VOUT = VREF x 25/12 puts FB at 1.2 V
    assert tap == pytest.approx(1.2, abs=1e-4)
    assert (2.5 - tap) / tap == pytest.approx(RATIO, rel=1e-4)

    # The model adds its own 6 nm width delta on top of the subcircuit's, so
    # it simulates each unit about 1.2 % under the PCell's formula.
    unit = 2.5 / current / 25
    assert unit == pytest.approx(sg13g2.resistance("rppd", 0.5, 19.2), rel=0.02)
    assert unit == pytest.approx(9890, rel=0.002)
