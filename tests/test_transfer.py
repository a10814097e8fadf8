# ==============================================================================
# test_transfer.py   The 20 MHz transfer script on known networks and on wlreg
# ==============================================================================

import cmath
import math

import pytest

from lumploadreg.sizing.spice import SpiceError, corners
from lumploadreg.sizing.supply import PSRR_HZ
from lumploadreg.sizing.transfer import BENCH, GATE_SOURCE, Transfer, block, document, measure, rows

TT = next(corner for corner in corners() if corner.name == "tt")

# an RC divider from VIN: 10 kOhm to MID, 10 kOhm and 1 pF from MID to ground
DIVIDER = ["VVIN vin 0 DC 1 AC 1", "R1 vin mid 10k", "R2 mid 0 10k", "C1 mid 0 1p"]


def by_hand(hertz: float) -> complex:
    lower = 1 / (1 / 10e3 + 2j * math.pi * hertz * 1e-12)
    return lower / (10e3 + lower)


def test_the_divider_against_the_hand_transfer():
    level, values = measure("rc divider", TT, DIVIDER, {"MID": "v(mid)", "VIN": "v(vin)"}, "v(mid)")
    expected = by_hand(PSRR_HZ)
    print(f"MID {20 * math.log10(abs(values['MID'])):.3f} dB {math.degrees(cmath.phase(values['MID'])):.2f} deg, "
          f"by hand {20 * math.log10(abs(expected)):.3f} dB {math.degrees(cmath.phase(expected)):.2f} deg")
    assert level == pytest.approx(0.5, abs=1e-6)
    assert abs(20 * math.log10(abs(values["MID"]) / abs(expected))) <= 0.1
    assert abs(math.degrees(cmath.phase(values["MID"] / expected))) <= 1.0
    assert values["VIN"] == pytest.approx(1.0)


def test_the_divider_at_a_second_frequency():
    _, values = measure("rc divider", TT, DIVIDER, {"MID": "v(mid)"}, "v(mid)", hertz=1e6)
    assert abs(values["MID"] / by_hand(1e6) - 1) <= 0.01


def test_a_net_that_the_circuit_lacks_fails():
    with pytest.raises(SpiceError, match="gone"):
        measure("rc divider", TT, DIVIDER, {"MID": "v(mid)", "GONE": "v(gone)"}, "v(mid)")


def test_a_failed_operating_point_fails():
    # two sources of different value across the same node
    broken = DIVIDER + ["VSECOND vin 0 DC 2"]
    with pytest.raises(SpiceError):
        measure("rc divider", TT, broken, {"MID": "v(mid)"}, "v(mid)")


@pytest.mark.parametrize("hertz", [0.0, -1.0, float("nan")])
def test_a_frequency_that_is_not_positive_fails(hertz):
    with pytest.raises(SpiceError):
        measure("rc divider", TT, DIVIDER, {"MID": "v(mid)"}, "v(mid)", hertz=hertz)


def test_no_net_to_probe_fails():
    with pytest.raises(SpiceError, match="no net"):
        measure("rc divider", TT, DIVIDER, {}, "v(mid)")


def test_a_bench_that_does_not_regulate_fails(tmp_path):
    # the psrr bench with VREF at 1.0 V puts VOUT near 2.08 V, outside the band
    bench = tmp_path / "psrr.sp"
    text = BENCH.read_text().replace("VVREF vref 0 DC 1.2", "VVREF vref 0 DC 1.0")
    text = text.replace("../views/wlreg.spice", str(BENCH.parents[1] / "views" / "wlreg.spice"))
    text = text.replace("regulating.inc", str(BENCH.parent / "regulating.inc"))
    bench.write_text(text)
    with pytest.raises(SpiceError, match="outside"):
        block(TT, 0.0, bench)


def test_the_block_at_tt_gives_b_less_vin_and_every_net():
    found = block(TT, 0.0)
    assert found.nets[GATE_SOURCE] == pytest.approx(found.nets["B"] - 1.0, abs=1e-6)
    assert -45 < found.decibels("VOUT") < -35
    assert abs(found.nets["VCP"]) == pytest.approx(1.0, abs=0.05)


def test_a_block_run_that_lacks_a_net_fails():
    block_run = Transfer("tt", 0.0, 2.5, {GATE_SOURCE: -0.3 + 0j, "VOUT": 0.01j, "A": 0.5 + 0j})
    core_run = Transfer("tt", 0.0, 2.5, {GATE_SOURCE: -0.25 + 0j, "VOUT": 0.008j})
    with pytest.raises(KeyError):
        rows(block_run, core_run)


def test_the_document_names_its_run():
    nets = {net: 0.5 + 0.1j for net in (GATE_SOURCE, "VOUT", "A", "A2", "B", "C", "D9", "D10", "FB", "TAIL", "VBN",
                                         "VBP", "VCN", "VCP", "NBN", "NBP", "NC1", "NFF", "NRB", "RR", "X")}
    core_nets = {net: value for net, value in nets.items() if net not in ("NBN", "NBP", "NRB", "X")}
    text = document([(Transfer("tt", 0.0, 2.5, nets), Transfer("tt", 0.0, 2.5, core_nets))], "commit abc1234",
                    "2026-12-25")
    assert "commit abc1234" in text and "2026-12-25" in text
    assert "   * - NBN\n     - -5.9\n     - 11\n     - -\n     - -" in text
