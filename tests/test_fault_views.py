# ==============================================================================
# test_fault_views.py   Netlist faults reach the rebuilt views
# ==============================================================================

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VENV = ROOT / ".venv"

# what each netlist patch must change in views/wlreg.spice, and nothing else
EXPECTED = {"r_unit_to_r1": {"rdiv"}}


def netlist_faults() -> list[dict]:
    entries = tomllib.loads((ROOT / "signoff" / "wlreg.toml").read_text())["fault"]
    return [entry for entry in entries if entry.get("build") == "make views"]


def subcircuits(text: str) -> dict[str, list[str]]:
    """Every subcircuit of a view by name, its lines without comments."""
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = []
        elif words and words[0].lower() == ".ends":
            name = None
        elif name and words and not words[0].startswith("*"):
            cells[name].append(line)
    return cells


def units(lines: list[str], device: str) -> int:
    return sum(1 for line in lines if re.match(rf"X{device}_[0-9]+\s", line))


@pytest.fixture(scope="module")
def faulted(tmp_path_factory):
    """views/wlreg.spice of a copy of the project for each patch, after make views."""
    views = {}
    for entry in netlist_faults():
        patch = ROOT / entry["patch"]
        if not patch.is_file():
            continue
        copy = tmp_path_factory.mktemp(entry["name"]) / "project"
        shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__"))
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
        done = subprocess.run(["make", "-s", "-o", f"{VENV}/installed", f"VENV={VENV}", "views"], cwd=copy,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stderr[-2000:]
        views[entry["name"]] = (copy / "views" / "wlreg.spice").read_text()
    return views


def test_every_netlist_fault_has_its_expected_change():
    names = {entry["name"] for entry in netlist_faults()}
    assert set(EXPECTED) <= names


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_the_patch_changes_only_the_expected_cells(faulted, name):
    clean = subcircuits((ROOT / "views" / "wlreg.spice").read_text())
    changed = subcircuits(faulted[name])
    assert sorted(clean) == sorted(changed)
    assert {cell for cell in clean if clean[cell] != changed[cell]} == EXPECTED[name]


def test_r_unit_to_r1_moves_one_unit_from_r2_to_r1(faulted):
    clean = subcircuits((ROOT / "views" / "wlreg.spice").read_text())["rdiv"]
    changed = subcircuits(faulted["r_unit_to_r1"])["rdiv"]
    assert (units(clean, "R1"), units(clean, "R2")) == (13, 12)
    assert (units(changed, "R1"), units(changed, "R2")) == (14, 11)
