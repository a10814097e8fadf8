# ==============================================================================
# conftest.py   Shared fixtures of the lumploadreg tests
# ==============================================================================

import json
import math
import os
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from lumploadreg.__main__ import main  # noqa: E402
from lumploadreg.design import wlreg as sized  # noqa: E402
from lumploadreg.measure import at_corner  # noqa: E402
from lumploadreg.powerup import powerup  # noqa: E402
from lumploadreg.sizing.prediction import predict  # noqa: E402
from lumploadreg.sizing.spice import corners, run  # noqa: E402
from lumploadreg.tech import Kit, kit  # noqa: E402


@pytest.fixture(scope="session")
def sg13g2():
    return kit()


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell's views, as make wrote them, or written once into a scratch folder."""
    given = os.environ.get("LUMPLOADREG_BUILD")
    if given:
        folder = Path(given)
        assert (folder / "gds").is_dir() and (folder / "views").is_dir(), f"{folder} holds no built views"
        return folder
    folder = tmp_path_factory.mktemp("build")
    assert main(["--gds", str(folder / "gds"), "--views", str(folder / "views")]) == 0
    return folder


@pytest.fixture(scope="session")
def ramp_ends():
    """The written block at the end of the dc ramp, at every locked corner and load, run once."""
    design = sized()
    jobs = [(corner, load) for corner in corners() for load in (0.0, 1e-3)]
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        ends = list(pool.map(lambda job: powerup(design, *job), jobs))
    return {(corner.name, load): end for (corner, load), end in zip(jobs, ends)}


@pytest.fixture(scope="session")
def typical():
    """The sizing's prediction at tt alone, shared by the sizing tests."""
    return predict(locked=tuple(corner for corner in corners() if corner.name == "tt"))


@pytest.fixture
def kit_copy(tmp_path, sg13g2):
    """Make a kit under tmp_path from the real one, with rules changed (None deletes one)."""

    def make(changes=None, layers=None):
        folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout"
        (folder / "tech").mkdir(parents=True)
        (folder / "python" / "sg13g2_pycell_lib").mkdir(parents=True)
        rules = json.loads((sg13g2.klayout / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json").read_text())
        for key, value in (changes or {}).items():
            if value is None:
                del rules["techParams"][key]
            else:
                rules["techParams"][key] = value
        (folder / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json").write_text(json.dumps(rules))
        (folder / "tech" / "sg13g2.lyp").write_text(layers or (sg13g2.klayout / "tech" / "sg13g2.lyp").read_text())
        return Kit("ihp-sg13g2", tmp_path)

    return make


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------
# make test runs sign-off before the unit tests and names its folder in
# LUMPLOADREG_SIGNOFF, so a test that holds a bench's figure at a point that
# sign-off has just simulated reads that run's log.  Without the folder the
# test runs the deck itself, with the corner's models and supply.

def _folder(bench: str, corner, params: dict[str, str]) -> str:
    """The name that sign-off gives the run of a bench at a corner and parameters."""
    point = " ".join([corner.name, *(f"{name}={value}" for name, value in params.items())])
    return re.sub(r"[^\w.+-]", "_", point)


def _read(log: Path, names: list[str]) -> dict[str, float]:
    """Each figure of a bench's log, printed or measured, exactly once and finite."""
    assert log.is_file(), f"no run log {log}"
    text = log.read_text()
    figures = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
        assert len(values) == 1, f"{log}: {name} printed {len(values)} times, expected once"
        figures[name] = float(values[0])
        assert math.isfinite(figures[name]), f"{log}: {name} = {values[0]}"
    return figures


@pytest.fixture(scope="session")
def bench_figures(tmp_path_factory):
    """The figures of one bench at one corner and its row's parameters, in the row's order."""
    given = os.environ.get("LUMPLOADREG_SIGNOFF")
    base = tmp_path_factory.mktemp("benches")

    def figures(bench: str, corner, params: dict[str, str], names: list[str],
                may_fail: tuple[str, ...] = ()) -> dict[str, float]:
        name = _folder(bench, corner, params)
        if given:
            return _read(Path(given) / "spec" / bench / name / "run.log", names)
        folder = Path(tempfile.mkdtemp(prefix=f"{bench}-{name}-", dir=base))
        deck = at_corner(ROOT / "benches" / f"{bench}.sp", corner, dict(params, vdd=f"{corner.vdd:g}"))
        run(deck, [], folder, may_fail)
        return _read(folder / "run.log", names)

    return figures
