# ==============================================================================
# test_windup.py   The start-up windup change against the rows it may cost
# ==============================================================================

from concurrent.futures import ThreadPoolExecutor

import pytest

from lumploadreg.design import WINDUP, wlreg, without_windup
from lumploadreg.sizing import core
from lumploadreg.sizing.prediction import predict
from lumploadreg.sizing.spice import corners

# The worst corner of each row that the earlier attempts cost, on the sized
# core with and without the change: the recovery at no load, the phase margin
# at 1 mA and 20 pF, and the supply rejection at no load.
RECOVERY_CORNER = "ss_hot_lowvin"
MARGIN_CORNER = "sf_hot_highvin"
PSRR_CORNER = "ff_cold_highvin"

# The floors and the diodes add a few fF at nodes A, A2 and FB and are off,
# so the change may move each figure by noise only.  The bounds lie far under
# what the earlier attempts cost (6 deg of margin, 1.8 mV of settling) and
# over the 0.1 deg that the change moved the margin at tt.
MARGIN_DEG = 0.5
RECOVERY_SHARE = 0.05
PSRR_DB = 0.5


@pytest.fixture(scope="module")
def runs():
    """Recovery, margin and rejection at their worst corners, with and without the change."""
    chosen = wlreg()
    bare = without_windup(chosen)
    names = (RECOVERY_CORNER, MARGIN_CORNER, PSRR_CORNER)
    cells = {cell.corner.name: cell for cell in
             predict(locked=tuple(c for c in corners() if c.name in names)).corners}

    def jobs(design):
        recovery, margin, supply = (cells[name] for name in names)
        return [
            lambda: core.step(design, recovery.corner, 0.0, recovery.passives, recovery.idle.nodes).t_recover_ns,
            lambda: core.tian(design, margin.corner, 1e-3, 20e-12, margin.passives,
                              margin.states["1 mA"].nodes).phase_margin,
            lambda: core.psrr(design, supply.corner, 0.0, supply.passives, supply.idle.nodes),
        ]

    with ThreadPoolExecutor(max_workers=6) as pool:
        found = list(pool.map(lambda job: job(), jobs(chosen) + jobs(bare)))
    return dict(zip(("recovery", "margin", "psrr"), zip(found[:3], found[3:])))


def test_the_change_is_in_the_design_and_out_of_the_bare_one():
    chosen, bare = wlreg(), without_windup(wlreg())
    assert all(name in chosen.names for name in WINDUP) and chosen.cff_units == 4
    assert not any(name in bare.names for name in WINDUP) and bare.cff_units == 0


def test_the_recovery_at_its_worst_corner_stays(runs):
    chosen, bare = runs["recovery"]
    print(f"recovery at {RECOVERY_CORNER}, no load: {chosen:.2f} ns with the change, {bare:.2f} ns without")
    assert chosen == pytest.approx(bare, rel=RECOVERY_SHARE)


def test_the_phase_margin_at_its_worst_point_stays(runs):
    chosen, bare = runs["margin"]
    print(f"phase margin at {MARGIN_CORNER}, 1 mA, 20 pF: {chosen:.2f} deg with the change, {bare:.2f} deg without")
    assert chosen == pytest.approx(bare, abs=MARGIN_DEG)


def test_the_supply_rejection_at_its_worst_corner_stays(runs):
    chosen, bare = runs["psrr"]
    print(f"PSRR at {PSRR_CORNER}, no load, 20 MHz: {chosen:.2f} dB with the change, {bare:.2f} dB without")
    assert chosen == pytest.approx(bare, abs=PSRR_DB)
