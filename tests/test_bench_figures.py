# ==============================================================================
# test_bench_figures.py   Bench figures read from sign-off's run logs
# ==============================================================================

import pytest

from conftest import _folder, _read
from lumploadreg.sizing.spice import corners

TT = next(corner for corner in corners() if corner.name == "tt")

LOG = """Circuit: * run at tt, 3.3 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 2007
vout_pp             =  1.765438e-04 from=  1.800000e-05 to=  2.000000e-05
vout_pp_mv = 1.7654380000e-01
vb                  =  2.699223e+00
vout                =  2.499432e+00
Note: Simulation executed from .control section
"""


def test_the_folder_is_named_as_sign_off_names_it():
    assert _folder("dc", TT, {}) == "tt"
    assert _folder("dc", TT, {"iload": "0", "tmax": "10n"}) == "tt_iload_0_tmax_10n"
    assert _folder("loop", TT, {"cload": "50p", "iload": "1m"}) == "tt_cload_50p_iload_1m"


def test_printed_and_measured_figures_are_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert _read(log, ["vout", "vb", "vout_pp_mv"]) == {"vout": 2.499432, "vb": 2.699223, "vout_pp_mv": 0.1765438}


@pytest.mark.parametrize("text", [LOG.replace("vout                =  2.499432e+00\n", ""),
                                  LOG + "vout                =  2.5e+00\n",
                                  LOG.replace("2.499432e+00", "nan")])
def test_a_missing_twice_printed_or_garbled_figure_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(AssertionError):
        _read(log, ["vout"])


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(AssertionError, match="no run log"):
        _read(tmp_path / "run.log", ["vout"])
