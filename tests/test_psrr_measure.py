# ==============================================================================
# test_psrr_measure.py   The psrr bench's reading against a linear divider by hand
# ==============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from lumploadreg.measure import at_corner
from lumploadreg.sizing.spice import SpiceError, corners, run

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "psrr.sp"
FIGURES = ["psrr_20meg_db", "psrr_20meg_1ma_db"]

# the deck's frequency and load capacitance
HERTZ = 20e6
CL = 50e-12

# R1 from VIN to VOUT and R2 to VSS: 3.3 V x 3.125 / 4.125 = 2.5 V, inside the band
R1, R2 = 1e3, 3.125e3


def divider(tmp_path: Path, top: float, bottom: float, title: str = "a linear divider") -> Path:
    """The psrr deck beside a wlreg that is two resistors, and a nodeset of none."""
    (tmp_path / "benches").mkdir()
    (tmp_path / "views").mkdir()
    shutil.copy(DECK, tmp_path / "benches" / "psrr.sp")
    (tmp_path / "benches" / "regulating.inc").write_text("* no inner nets\n")
    (tmp_path / "views" / "wlreg.spice").write_text("\n".join([
        f"* {title}", ".subckt wlreg VIN VSS VREF VOUT", f"R1 VIN VOUT {top:g}", f"R2 VOUT VSS {bottom:g}",
        "RREF VREF VSS 1meg", ".ends wlreg", ""]))
    return tmp_path / "benches" / "psrr.sp"


def by_hand(top: float, bottom: float) -> float:
    """VOUT over VIN of R1 over R2 in parallel with CL, in dB."""
    lower = 1 / (1 / bottom + 2j * np.pi * HERTZ * CL)
    return float(20 * np.log10(abs(lower / (top + lower))))


def tt():
    return next(corner for corner in corners() if corner.name == "tt")


def test_the_reading_of_a_divider_is_the_hand_value(tmp_path):
    """R1 1 kOhm, R2 3.125 kOhm and CL 50 pF: -16.15 dB at 20 MHz, where the resistors alone give -2.41 dB."""
    found = run(at_corner(divider(tmp_path, R1, R2), tt()), FIGURES)
    hand = by_hand(R1, R2)
    print(f"psrr of the divider: {found['psrr_20meg_db']:.3f} dB, by hand {hand:.3f} dB")
    assert found["psrr_20meg_db"] == pytest.approx(hand, abs=0.01)
    # R1 and R2 swapped, or CL left out, lie far off
    assert abs(found["psrr_20meg_db"] - by_hand(R2, R1)) > 3
    assert abs(found["psrr_20meg_db"] - 20 * np.log10(R2 / (R1 + R2))) > 3


def test_a_vout_outside_the_band_reads_0_db(tmp_path):
    """At 1 mA the divider's VOUT falls to 1.74 V, and with R2 of 1 kOhm it sits at 1.65 V: both print 0 dB."""
    loaded = run(at_corner(divider(tmp_path, R1, R2), tt()), FIGURES)
    assert loaded["psrr_20meg_1ma_db"] == pytest.approx(0.0, abs=1e-12)
    (tmp_path / "low").mkdir()
    low = run(at_corner(divider(tmp_path / "low", R1, 1e3), tt()), FIGURES)
    assert low["psrr_20meg_db"] == pytest.approx(0.0, abs=1e-12)


def test_the_deck_reads_20_mhz_on_a_cl_of_50_pf():
    text = DECK.read_text()
    assert text.count("ac lin 1 20meg 20meg") == 2 and "CL vout 0 50p" in text
    assert "VVIN vin 0 DC {vdd} AC 1" in text


def test_a_garbled_block_fails_instead_of_reading(tmp_path):
    deck = divider(tmp_path, R1, R2)
    (tmp_path / "views" / "wlreg.spice").write_text(".subckt wlreg VIN VSS VREF VOUT\nR1 VIN VOUT\n.ends\n")
    with pytest.raises(SpiceError):
        run(at_corner(deck, tt()), FIGURES)
