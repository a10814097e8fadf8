# ==============================================================================
# test_oplog.py   The way to each operating point, read from ngspice logs
# ==============================================================================

from pathlib import Path

import pytest

from lumploadreg.oplog import ordinary, ways
from lumploadreg.sizing.spice import SpiceError

# ngspice logs of the project's runs at ff_cold_highvin: direct.txt of loop
# (signoff sim, CL 50 pF, no load) with the nodeset fitted over the corners,
# fallback.txt of loop and mixed.txt of psrr (signoff sim) with the nodeset
# of tt alone that benches/regulating.inc held up to commit dc1e443
CASES = Path(__file__).parent / "cases" / "oplog"


def test_a_direct_run_is_ordinary():
    assert ordinary(CASES / "direct.txt") == ["direct"] * 4


def test_the_transient_fallback_fails():
    with pytest.raises(SpiceError, match="analysis 1 reached its operating point only by ngspice's transient"):
        ordinary(CASES / "fallback.txt")


def test_each_analysis_keeps_its_own_way():
    """gmin stepping that ends in a solution stays ordinary; the fallback after it is found in its place."""
    text = (CASES / "mixed.txt").read_text()
    assert ways(text) == ["gmin", "gmin", "transient", "transient"]
    with pytest.raises(SpiceError, match="analysis 3 reached"):
        ordinary(CASES / "mixed.txt")


def test_a_log_cut_short_fails(tmp_path):
    text = (CASES / "direct.txt").read_text()
    cut = tmp_path / "cut.log"
    cut.write_text(text[:text.index("gain_db")])
    with pytest.raises(SpiceError, match="cut short"):
        ordinary(cut)


def test_an_analysis_without_its_rows_fails(tmp_path):
    text = (CASES / "direct.txt").read_text()
    first = text.index("No. of Data Rows")
    broken = tmp_path / "broken.log"
    broken.write_text(text[:first] + text[text.index("\n", first) + 1:])
    with pytest.raises(SpiceError, match="analysis 1 ended without its data rows"):
        ordinary(broken)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(SpiceError, match="cannot be read"):
        ordinary(tmp_path / "none.log")


def test_a_log_without_an_analysis_fails(tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text("Note: No compatibility mode selected!\nCircuit: nothing\n")
    with pytest.raises(SpiceError, match="no analysis"):
        ordinary(garbled)
