# ==============================================================================
# test_operating_points.py   The benches' operating points against the VIN ramp
# ==============================================================================

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lumploadreg.measure import at_corner
from lumploadreg.oplog import ordinary
from lumploadreg.sizing.spice import corners, run

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CORNER = next(corner for corner in corners() if corner.name == "ff_cold_highvin")
LOADS = {"0": 0.0, "1m": 1e-3}

# nodes of the comparison, by their names in the ramp and in a bench
NODES = {"VOUT": "vout", "A": "xdut.a", "B": "xdut.b", "VCN": "xdut.vcn"}

# The operating point has no creep of Cff through MD1, which leaves VOUT up to
# 0.5 mV low at the end of the ramp at this corner; 5 mV is under a tenth of
# the band that a bench accepts as regulating, and the latched state puts
# node B 2.5 V away.
TOLERANCE = 5e-3


def at_rest(deck: str, load: str) -> str:
    """The bench at the corner with its control section cut to one operating point, its nodes printed."""
    text = at_corner(BENCHES / deck, CORNER, {"iload": load, "vdd": CORNER.vdd})
    lets = [f"let op_{name.lower()} = v({node})\nprint op_{name.lower()}" for name, node in NODES.items()]
    control = ".control\nop\n" + "\n".join(lets) + "\n.endc"
    return re.sub(r"(?ms)^\.control$.*?^\.endc$", lambda _: control, text, count=1)


@pytest.fixture(scope="module")
def rests():
    jobs = [(deck, load) for deck in ("loop.sp", "psrr.sp", "wlstep.sp") for load in LOADS]
    names = [f"op_{name.lower()}" for name in NODES]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        found = list(pool.map(lambda job: run(at_rest(*job), names), jobs))
    return dict(zip(jobs, found))


@pytest.mark.parametrize("deck", ["loop.sp", "psrr.sp", "wlstep.sp"])
@pytest.mark.parametrize("load", list(LOADS))
def test_the_bench_starts_where_the_ramp_ends(rests, ramp_ends, deck, load):
    end = ramp_ends[(CORNER.name, LOADS[load])]
    found = {name: rests[(deck, load)][f"op_{name.lower()}"] for name in NODES}
    print(f"{deck} {load}: " + ", ".join(f"{name} {(found[name] - end.nodes[name]) * 1e3:+.2f} mV" for name in NODES))
    for name in NODES:
        assert abs(found[name] - end.nodes[name]) < TOLERANCE, (deck, load, name, found[name], end.nodes[name])


@pytest.fixture(scope="module")
def loop_logs(tmp_path_factory):
    """The loop deck run whole at the corner, CL 50 pF, at each load, with its ngspice log kept."""
    def one(load):
        folder = tmp_path_factory.mktemp(f"loop-{load}")
        run(at_corner(BENCHES / "loop.sp", CORNER, {"iload": load, "cload": "50p", "vdd": CORNER.vdd}), ["pm_deg"], folder,
            ("ugf", "fzero"))
        return folder / "run.log"

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(LOADS, pool.map(one, LOADS)))


@pytest.mark.parametrize("load", list(LOADS))
def test_the_loop_deck_reaches_its_operating_points_on_the_ordinary_path(loop_logs, load):
    assert len(ordinary(loop_logs[load])) == 4


@pytest.mark.parametrize("load", list(LOADS))
def test_the_loop_deck_needs_no_stepping_at_all(loop_logs, load):
    """The nodeset of every corner lands Newton on the state at once, without gmin or source stepping."""
    assert set(ordinary(loop_logs[load])) == {"direct"}
