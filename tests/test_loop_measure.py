# ==============================================================================
# test_loop_measure.py   The loop bench's reading against a two-pole loop by hand
# ==============================================================================

import cmath
import math
import shutil
import tomllib
from pathlib import Path

import pytest
from scipy.optimize import brentq

from lumploadreg.measure import at_corner
from lumploadreg.sizing.spice import SpiceError, corners, run

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "loop.sp"
FIGURES = ["pm_deg", "ugf_mhz", "gain_db"]


def may_fail() -> tuple[str, ...]:
    """The loop bench's may_fail, as the sign-off configuration gives it."""
    benches = tomllib.loads((ROOT / "signoff" / "wlreg.toml").read_text())["bench"]
    return tuple(next(bench for bench in benches if bench["name"] == "loop")["may_fail"])


def probe(deck: Path, names: list[str], params: dict[str, str] | None = None) -> dict[str, float]:
    return run(at_corner(deck, tt(), params), names, may_fail=may_fail())

# A linear loop in place of wlreg_probe: A (2.5 V - SENSE) through a pole of
# R1 C1 drives VOUT through R2 into the deck's CL, and SENSE is loaded by RS
# as the divider loads it, so the probe sees a current.  With SENSE on VOUT
# the loop gain is A / (1 + s/p1) x Z / (R2 + Z), Z being CL beside RS, and
# VOUT rests near 2.5 V.
GAIN = 1000.0
R1, C1 = 1e3, 159.155e-9
R2, RS = 1e3, 100e3
CL = 50e-12


def network(tmp_path: Path, gain: float, level: float = 2.5) -> Path:
    """The loop deck beside a wlreg_probe that is the linear loop, and a nodeset of none."""
    (tmp_path / "benches").mkdir(parents=True)
    (tmp_path / "views").mkdir()
    shutil.copy(DECK, tmp_path / "benches" / "loop.sp")
    (tmp_path / "benches" / "regulating.inc").write_text("* no inner nets\n")
    (tmp_path / "views" / "wlreg_probe.spice").write_text("\n".join([
        "* a linear two-pole loop", ".subckt wlreg_probe VIN VSS VREF VOUT SENSE", f"VX X VSS {level:g}",
        f"E1 N1 VSS X SENSE {gain:g}", f"R1 N1 N2 {R1:g}", f"C1 N2 VSS {C1:g}", "E2 N3 VSS N2 VSS 1",
        f"R2 N3 VOUT {R2:g}", f"RS SENSE VSS {RS:g}", "RIN VIN VSS 1meg", "RREF VREF VSS 1meg", ".ends wlreg_probe", ""]))
    return tmp_path / "benches" / "loop.sp"


def loop(gain: float, hertz: float) -> complex:
    """T of the linear loop at one frequency."""
    s = 2j * math.pi * hertz
    load = RS / (1 + s * RS * CL)
    return gain / (1 + s * R1 * C1) * load / (R2 + load)


def by_hand(gain: float) -> tuple[float, float]:
    """Crossover in Hz and phase margin in degrees of the linear loop."""
    crossover = brentq(lambda f: abs(loop(gain, f)) - 1, 1e3, 1e9)
    return crossover, 180 + math.degrees(cmath.phase(loop(gain, crossover)))


def tt():
    return next(corner for corner in corners() if corner.name == "tt")


@pytest.mark.parametrize("gain", [GAIN, 2 * GAIN])
def test_the_margin_of_a_two_pole_loop_is_the_hand_value(tmp_path, gain):
    """Poles at 1 kHz and 3.2 MHz: about 73 deg at 0.95 MHz for A of 1000 and 62 deg at 1.7 MHz for 2000."""
    found = probe(network(tmp_path, gain), FIGURES + ["fzero_mhz"], {"cload": "50p"})
    crossover, margin = by_hand(gain)
    print(f"A {gain:g}: pm {found['pm_deg']:.2f} deg against {margin:.2f} by hand, "
          f"crossover {found['ugf_mhz']:.3f} MHz against {crossover / 1e6:.3f}")
    assert found["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert found["ugf_mhz"] == pytest.approx(crossover / 1e6, rel=0.03)
    assert found["gain_db"] == pytest.approx(20 * math.log10(abs(loop(gain, 1.0))), abs=0.01)
    # no zero brings the phase back up through -135 deg
    assert found["fzero_mhz"] == 0


def test_the_two_gains_are_told_apart():
    """A factor of 2 in the loop moves the margin by 11 deg, far outside the 1 deg bound."""
    assert by_hand(GAIN)[1] - by_hand(2 * GAIN)[1] > 10


def test_a_loop_that_never_crosses_reads_0_deg(tmp_path):
    """A of 0.9 stays under one everywhere; VOUT rests at 1.18 V, outside the band, as well."""
    found = probe(network(tmp_path, 0.9), FIGURES)
    assert found["pm_deg"] == 0 and found["ugf_mhz"] == 0


def test_a_vout_outside_the_band_reads_0_deg(tmp_path):
    """The loop of A 1000 resting at 2.6 V crosses over as before and still prints 0 deg."""
    found = probe(network(tmp_path, GAIN, level=2.6), FIGURES)
    assert found["pm_deg"] == 0 and found["ugf_mhz"] == 0 and found["gain_db"] == 0


def test_the_zero_is_printed_at_no_load_only(tmp_path):
    found = probe(network(tmp_path, GAIN), FIGURES, {"iload": "1m"})
    with pytest.raises(SpiceError, match="fzero_mhz printed 0 times"):
        probe(network(tmp_path / "loaded", GAIN), FIGURES + ["fzero_mhz"], {"iload": "1m"})
    assert found["pm_deg"] > 0


def test_a_garbled_block_fails(tmp_path):
    deck = network(tmp_path, GAIN)
    (tmp_path / "views" / "wlreg_probe.spice").write_text(".subckt wlreg_probe VIN VSS VREF VOUT SENSE\nE1\n.ends\n")
    with pytest.raises(SpiceError):
        probe(deck, FIGURES)


def test_a_failed_measure_outside_may_fail_still_fails():
    from lumploadreg.sizing.spice import parse
    log = "Error: measure  ugf  when(WHEN) : out of interval\npm_deg = 0\n"
    assert parse(log, ["pm_deg"], may_fail=("ugf",)) == {"pm_deg": 0.0}
    with pytest.raises(SpiceError, match="ngspice failed"):
        parse(log, ["pm_deg"], may_fail=("fzero",))
    with pytest.raises(SpiceError, match="ngspice failed"):
        parse(log.replace("measure  ugf", "measure  ugf_other"), ["pm_deg"], may_fail=("ugf",))
