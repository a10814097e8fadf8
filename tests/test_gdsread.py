# ==============================================================================
# test_gdsread.py   Import order of the own layout checks
# ==============================================================================

import ast
import os
import subprocess
import sys
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parents[1] / "src"
PACKAGE = SOURCE / "lumploadreg"


def imported(text: str) -> set[str]:
    """Every module and name that a lumploadreg module imports, relative imports resolved one level deep."""
    tree = ast.parse(text)
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = "lumploadreg" if node.level else ""
            name = ".".join(part for part in (base, node.module or "") if part)
            found.add(name)
            found.update(f"{name}.{alias.name}" for alias in node.names)
    return found


def imported_by(module: str) -> set[str]:
    return imported((PACKAGE / f"{module}.py").read_text())


# ------------------------------------------------------------------------------
# Import order
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("module", ["gdsread", "rules", "structure"])
def test_no_import_of_checks(module):
    assert "lumploadreg.checks" not in imported_by(module)


def test_gdsread_imports_no_check():
    assert not imported_by("gdsread") & {"lumploadreg.checks", "lumploadreg.rules", "lumploadreg.structure"}


def test_checks_imports_downward():
    assert {"lumploadreg.gdsread", "lumploadreg.rules", "lumploadreg.structure"} <= imported_by("checks")
    assert "lumploadreg.gdsread.read_drawn" in imported_by("rules")
    assert "lumploadreg.gdsread.straight_units" in imported_by("structure")


@pytest.mark.parametrize("text", ["from .checks import CheckError\n", "from . import checks\n",
                                  "import lumploadreg.checks\n", "def main():\n    from .checks import main\n"])
def test_every_form_of_import_is_seen(text):
    assert "lumploadreg.checks" in imported(text)


def test_rules_and_structure_load_before_checks():
    script = ("import sys\n"
              "import lumploadreg.rules, lumploadreg.structure\n"
              "assert 'lumploadreg.checks' not in sys.modules, 'checks was loaded'\n"
              "import lumploadreg.checks\n"
              "from lumploadreg.gdsread import CheckError\n"
              "assert lumploadreg.rules.CheckError is CheckError\n"
              "print('loaded')\n")
    environment = {**os.environ, "PYTHONPATH": str(SOURCE)}
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, env=environment,
                         timeout=120)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[-1] == "loaded"
