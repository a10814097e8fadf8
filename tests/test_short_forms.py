# ==============================================================================
# test_short_forms.py   Short forms of the benches against their fine forms
# ==============================================================================

import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lumploadreg.sizing.spice import corners

ROOT = Path(__file__).resolve().parents[1]
LOADS = ("0", "1m")

# dc runs its ramp at a largest step of 50 ns, which the 400 mismatch
# samples take, and the quiet row reads dc again at 10 ns.  VOUT has settled
# to microvolts long before it is read at 20 us, so the step moves it by
# thousandths of a millivolt.  0.5 mV is a fifteenth of one sigma of the
# mismatch spread that the samples read (7 to 8 mV) and under a fiftieth of
# the lowest sample's distance to the row; a run that stopped on the ramp or
# a VOUT read before the load is applied lies tens of millivolts away.
VOLTS = 0.5e-3
FINE = {"tmax": "10n"}


@pytest.fixture(scope="module")
def dc_forms(bench_figures):
    jobs = [(corner, load, fine) for corner in corners() for load in LOADS for fine in (False, True)]

    def one(job):
        corner, load, fine = job
        params = {"iload": load} | (FINE if fine else {})
        return bench_figures("dc", corner, params, ["vout", "vb"])

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        found = list(pool.map(one, jobs))
    return {(corner.name, load, fine): figures for (corner, load, fine), figures in zip(jobs, found)}


@pytest.mark.parametrize("load", LOADS)
@pytest.mark.parametrize("corner", [corner.name for corner in corners()])
@pytest.mark.parametrize("figure", ["vout", "vb"])
def test_dc_at_its_short_step_reads_as_at_its_fine_step(dc_forms, corner, load, figure):
    short, fine = dc_forms[(corner, load, False)][figure], dc_forms[(corner, load, True)][figure]
    assert abs(short - fine) < VOLTS, (corner, load, figure, short, fine)


def test_the_quiet_row_reads_the_fine_step():
    """The quiet row looks for ringing of several MHz, which a 50 ns step can damp away."""
    rows = tomllib.loads((ROOT / "signoff" / "wlreg.toml").read_text())["spec"]
    quiet = next(row for row in rows if row["name"] == "quiet")
    assert quiet["figure"] == "dc.vout_pp_mv" and quiet["at"]["tmax"] == FINE["tmax"]


def test_the_deck_s_own_step_is_the_short_one():
    deck = (ROOT / "benches" / "dc.sp").read_text()
    assert ".param tmax  = 50n" in deck and "tran 1n 20u 0 $&tmax" in deck
