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
EXPECTED = {"r_unit_to_r1": {"rdiv"}, "dead_bias": {"startup_n", "wlreg"}, "m13_quarter": {"pair_cg"},
            "m13_quarter_pm": {"pair_cg"}, "cc_to_b": {"wlreg"}}


def netlist_faults() -> list[dict]:
    entries = tomllib.loads((ROOT / "signoff" / "wlreg.toml").read_text())["fault"]
    return [entry for entry in entries if entry.get("build") == "make netlists"]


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
    """Every SPICE view of a copy of the project for each patch, after make netlists, by file name."""
    views = {}
    for entry in netlist_faults():
        patch = ROOT / entry["patch"]
        if not patch.is_file():
            continue
        copy = tmp_path_factory.mktemp(entry["name"]) / "project"
        shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__"))
        subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
        done = subprocess.run(["make", "-s", "-o", f"{VENV}/installed", f"VENV={VENV}", "netlists"], cwd=copy,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stderr[-2000:]
        views[entry["name"]] = {path.name: path.read_text() for path in sorted((copy / "views").glob("*.spice"))}
    return views


def test_every_netlist_fault_has_its_expected_change():
    names = {entry["name"] for entry in netlist_faults()}
    assert set(EXPECTED) <= names


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_the_patch_changes_only_the_expected_cells(faulted, name):
    clean = subcircuits((ROOT / "views" / "wlreg.spice").read_text())
    changed = subcircuits(faulted[name]["wlreg.spice"])
    assert sorted(clean) == sorted(changed)
    assert {cell for cell in clean if clean[cell] != changed[cell]} == EXPECTED[name]


def test_r_unit_to_r1_moves_one_unit_from_r2_to_r1(faulted):
    clean = subcircuits((ROOT / "views" / "wlreg.spice").read_text())["rdiv"]
    changed = subcircuits(faulted["r_unit_to_r1"]["wlreg.spice"])["rdiv"]
    assert (units(clean, "R1"), units(clean, "R2")) == (13, 12)
    assert (units(changed, "R1"), units(changed, "R2")) == (14, 11)


def test_dead_bias_moves_the_injector_s_drain_alone(faulted):
    """MS2's drain leaves NBP for X; startup_n loses the NBP port and the block's instance follows."""
    clean, changed = (subcircuits(text) for text in ((ROOT / "views" / "wlreg.spice").read_text(),
                                                     faulted["dead_bias"]["wlreg.spice"]))
    assert [line for line in clean["startup_n"] if line.startswith("XMS2")] == [
        "XMS2_1 NBP X VSS VSS sg13_hv_nmos w=4u l=4u ng=1"]
    assert [line for line in changed["startup_n"] if line.startswith("XMS2")] == [
        "XMS2_1 X X VSS VSS sg13_hv_nmos w=4u l=4u ng=1"]
    assert [line for line in clean["startup_n"] if not line.startswith("XMS2")] == [
        line for line in changed["startup_n"] if not line.startswith("XMS2")]
    assert [line for line in clean["wlreg"] if line not in changed["wlreg"]] == [
        "Xstartup_n X NBP NBN VSS startup_n"]
    assert [line for line in changed["wlreg"] if line not in clean["wlreg"]] == ["Xstartup_n X NBN VSS startup_n"]


@pytest.mark.parametrize("name", ["m13_quarter", "m13_quarter_pm"])
def test_m13_quarter_leaves_m13_at_a_quarter_and_every_other_line_of_every_view(faulted, name):
    """Over every rebuilt view, 12 units of M13 become 3 and nothing else moves, M14 included."""
    clean = {path.name: path.read_text() for path in sorted((ROOT / "views").glob("*.spice"))}
    changed = faulted[name]
    assert sorted(changed) == sorted(clean)
    moved = set()
    for name in clean:
        before, after = subcircuits(clean[name]), subcircuits(changed[name])
        assert sorted(before) == sorted(after), name
        for cell in before:
            others = [sorted(line for line in lines if not line.startswith("XM13_")) for lines in (before[cell],
                                                                                                  after[cell])]
            assert others[0] == others[1], (name, cell)
            if before[cell] != after[cell]:
                moved.add((name, cell))
                assert (units(before[cell], "M13"), units(after[cell], "M13")) == (12, 3)
                assert {line.split(" ", 1)[1] for line in after[cell] if line.startswith("XM13_")} == {
                    "B VCN A VSS sg13_hv_nmos w=10u l=0.5u ng=1"}
    assert moved == {("pair_cg.spice", "pair_cg"), ("wlreg.spice", "pair_cg"), ("wlreg_probe.spice", "pair_cg")}


def test_cc_to_b_moves_the_inner_plate_of_cc_alone(faulted):
    """The ccomp instance leaves node A for node B; every cell and every other instance stays."""
    clean, changed = (subcircuits(text) for text in ((ROOT / "views" / "wlreg.spice").read_text(),
                                                     faulted["cc_to_b"]["wlreg.spice"]))
    assert [line for line in clean["wlreg"] if line not in changed["wlreg"]] == ["Xccomp A VOUT ccomp"]
    assert [line for line in changed["wlreg"] if line not in clean["wlreg"]] == ["Xccomp B VOUT ccomp"]
