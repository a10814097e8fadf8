# ==============================================================================
# conftest.py   Shared fixtures of the lumploadreg tests
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from lumploadreg.__main__ import main  # noqa: E402
from lumploadreg.tech import kit  # noqa: E402


@pytest.fixture(scope="session")
def sg13g2():
    return kit()


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell's views, written once into a scratch folder."""
    folder = tmp_path_factory.mktemp("build")
    assert main(["--gds", str(folder / "gds"), "--views", str(folder / "views")]) == 0
    return folder
