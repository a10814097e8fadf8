# ==============================================================================
# test_chargeshare.py   The charge-sharing drop against eq. (1) of the reference
# ==============================================================================

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lumploadreg.measure import at_corner
from lumploadreg.sizing.spice import SpiceError, corners, run

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "chargeshare.sp"

# Eq. (1) of *Very Fast Recovery Word-line Voltage Regulator for Multilevel
# Nonvolatile Memories*: VOUT x CWL / (CL + CWL), 2.5 V x 2 pF / 52 pF.
HAND_MV = 2.5 * 2e-12 / (50e-12 + 2e-12) * 1e3
SHARE = 0.05

# The driver's drain junctions add to the line's 2 pF, and its pull-up's
# gate coupling and the crowbar current of the 1 ns edge take a little more
# from CL, so the bench reads above eq. (1), by 1.1 mV at tt; the hand value
# is eq. (1) alone and the bound holds that.


@pytest.fixture(scope="module")
def drops():
    names = [corner.name for corner in corners()]
    with ThreadPoolExecutor(max_workers=len(names)) as pool:
        found = pool.map(lambda corner: run(at_corner(DECK, corner), ["drop_mv"])["drop_mv"], corners())
        return dict(zip(names, found))


def test_the_hand_value_is_the_reference_s():
    assert HAND_MV == pytest.approx(96.15, abs=0.01)


def test_the_drop_at_tt_lies_within_5_percent_of_eq_1(drops):
    for name, drop in drops.items():
        print(f"chargeshare {name}: drop {drop:.2f} mV, eq. (1) {HAND_MV:.2f} mV, {drop / HAND_MV - 1:+.2%}")
    assert abs(drops["tt"] / HAND_MV - 1) <= SHARE
    # the driver only adds to the charge CL gives up
    assert drops["tt"] >= HAND_MV


def test_the_drop_is_not_the_swapped_or_doubled_share(drops):
    """CL and CWL swapped would give 2404 mV, and a factor of 2 would fall outside 5 % either way."""
    for wrong in (2.5 * 50 / 52 * 1e3, 2 * HAND_MV, HAND_MV / 2):
        assert abs(drops["tt"] / wrong - 1) > 4 * SHARE


def test_a_deck_that_includes_a_missing_file_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nofile.sp\n.end\n")
    with pytest.raises(SpiceError, match="is not a file"):
        at_corner(deck, corners()[0])


def test_the_corner_s_models_replace_the_deck_s():
    text = at_corner(DECK, next(corner for corner in corners() if corner.name == "ss_hot_lowvin"))
    assert ".lib cornerMOShv.lib mos_ss" in text and "mos_tt" not in text and ".temp 125" in text
    assert ".subckt wldriver" in text and ".include" not in text


def test_parameters_are_set_after_the_deck_s_own_and_before_its_end():
    """ngspice keeps the last value of a parameter, so the run's value must come after the deck's default."""
    lines = at_corner(ROOT / "benches" / "wlstep.sp", corners()[0], {"iload": "1m"}).splitlines()
    assert lines.index(".param iload = 0") < lines.index(".param iload=1m") < lines.index(".end")


def test_a_deck_without_an_end_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nR1 a 0 1k\n")
    with pytest.raises(SpiceError, match="no .end line"):
        at_corner(deck, corners()[0])
