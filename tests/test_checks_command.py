# ==============================================================================
# test_checks_command.py   Exit status and error lines of the checks command
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from lumploadreg.checks import main

SOURCE = Path(__file__).resolve().parents[1] / "src"


def run(*arguments: str, root: str | None = None) -> subprocess.CompletedProcess:
    environment = {**os.environ, "PYTHONPATH": str(SOURCE), "PDK": "ihp-sg13g2",
                   "PDK_ROOT": root or os.environ.get("PDK_ROOT", "/opt/pdk")}
    return subprocess.run([sys.executable, "-m", "lumploadreg.checks", *arguments], capture_output=True,
                          text=True, env=environment, timeout=300)


def lines(result: subprocess.CompletedProcess, start: str) -> list[str]:
    return [line for line in result.stdout.splitlines() if line.startswith(start)]


def errors(result: subprocess.CompletedProcess) -> list[str]:
    """Lines naming an error on either stream; the kit's PCell library logs warnings to stdout."""
    return [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    missing = tmp_path / "nofile.gds"
    result = run(str(missing))
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert errors(result) == [f"error {missing}: no such GDS file"]
    assert lines(result, "checks:") == ["checks: 0 of 1 layouts clean"]


@pytest.mark.parametrize("content", [b"not a gds file\n", b"\x00\x06\x00\x02" + b"garbled" * 8])
def test_garbled_file(tmp_path, content):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(content)
    result = run(str(garbled))
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert len(errors(result)) == 1
    assert errors(result)[0].startswith(f"error {garbled}: unreadable GDS")
    assert lines(result, "checks:") == ["checks: 0 of 1 layouts clean"]


def test_folder_named_as_gds(tmp_path):
    folder = tmp_path / "folder.gds"
    folder.mkdir()
    result = run(str(folder))
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert errors(result) == [f"error {folder}: no such GDS file"]


def test_empty_top_cell(tmp_path, sg13g2):
    empty = tmp_path / "empty.gds"
    layout = sg13g2.layout()
    layout.create_cell("empty")
    layout.write(str(empty))
    result = run(str(empty))
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert errors(result) == [f"error {empty}: top cell empty is empty"]


def test_bad_file_fails_beside_a_good_one(built, tmp_path):
    missing = tmp_path / "nofile.gds"
    result = run(str(missing), str(built / "gds" / "mirror_top.gds"))
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert errors(result) == [f"error {missing}: no such GDS file"]
    assert len(lines(result, "pass mirror_top:")) == 1
    assert lines(result, "checks:") == ["checks: 1 of 2 layouts clean"]


def test_missing_kit(built, tmp_path):
    result = run(str(built / "gds" / "mirror_top.gds"), root=str(tmp_path))
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert len(errors(result)) == 1 and errors(result)[0].startswith("error ")
    assert not lines(result, "pass")


# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [("--bogus",), ("--bogus", "nofile.gds"), ()])
def test_usage_error(arguments):
    result = run(*arguments)
    assert result.returncode == 2
    assert "Traceback" not in result.stderr
    assert len(errors(result)) == 1
    assert result.stderr.startswith("usage: lumploadreg.checks")
    assert not lines(result, "pass") and not lines(result, "checks:")


@pytest.mark.parametrize("arguments", [["--bogus"], ["--bogus", "nofile.gds"], []])
def test_usage_error_in_process(arguments, capsys):
    assert main(arguments) == 2
    assert capsys.readouterr().err.startswith("usage: lumploadreg.checks")


# ------------------------------------------------------------------------------
# Good layout
# ------------------------------------------------------------------------------

def test_good_gds_passes(built):
    result = run(str(built / "gds" / "mirror_top.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Traceback" not in result.stderr
    assert not errors(result)
    assert len(lines(result, "pass mirror_top:")) == 1
    assert lines(result, "checks:") == ["checks: 1 of 1 layouts clean"]
