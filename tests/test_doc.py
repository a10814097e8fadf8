# ==============================================================================
# test_doc.py   Primitive tables of doc/primitives.rst
# ==============================================================================

import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from lumploadreg.cells import CELLS, SIZES, rdiv
from lumploadreg.checks import centroids
from lumploadreg.doc import main, resistor_row
from lumploadreg.primitives.row import DeviceRow
from lumploadreg.primitives.pair import DiffPair
from lumploadreg.primitives.resistor import ResistorArray
from lumploadreg.tech import KitError

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "doc" / "primitives.rst"
CENTROID = re.compile(r"(\w+) \((-?[0-9]+\.[0-9]{3}), (-?[0-9]+\.[0-9]{3})\)")

# rdiv unit by hand, 0.5/19.2 um: 260 * 19.2 / 0.506 of body and 2 * 35e-6 / 0.5e-6 of heads
RDIV_UNIT_OHM = 9865.6 + 140


def table_rows(text: str) -> dict[str, str]:
    """Text of every list-table row, keyed by its first cell."""
    rows = {}
    for block in re.split(r"\n   \* - ", text)[1:]:
        block = block.split("\n\n")[0]
        rows[block.split("\n")[0]] = block
    return rows


def measured_name(primitive, name: str) -> str:
    """The name under which checks.centroids finds a device: its drain net, or its chain's two nets."""
    if isinstance(primitive, DeviceRow):
        return next(branch.drain for branch in primitive.branches if branch.name == name)
    if isinstance(primitive, DiffPair):
        return next(half.drain for half in primitive.halves if half.name == name)
    resistor = next(resistor for resistor in primitive.resistors if resistor.name == name)
    return "-".join(sorted((resistor.start, resistor.end)))


def units_of(primitive, name: str) -> int:
    """The unit count of a device, the weight of its centroid."""
    if isinstance(primitive, DeviceRow):
        return next(branch.units for branch in primitive.branches if branch.name == name)
    return 1


# every cell whose table row prints centroids
MEASURED = [name for name, maker in {**CELLS, **SIZES}.items()
            if isinstance(maker(), (DeviceRow, DiffPair, ResistorArray))]


# The rows and centroids are read from a document written from the cells now,
# and test_committed_document_is_current holds the committed one to it.
@pytest.fixture(scope="module")
def written(tmp_path_factory):
    output = tmp_path_factory.mktemp("doc") / "primitives.rst"
    assert main([str(output)]) == 0
    return output.read_text()


# ------------------------------------------------------------------------------
# Committed document
# ------------------------------------------------------------------------------

def test_committed_document_is_current(tmp_path):
    output = tmp_path / "doc" / "primitives.rst"
    assert main([str(output)]) == 0
    assert COMMITTED.is_file(), f"{COMMITTED} is missing"
    assert output.read_text() == COMMITTED.read_text()


def test_every_cell_has_a_row(written):
    rows = table_rows(written)
    assert set(CELLS) | set(SIZES) <= set(rows)


# ------------------------------------------------------------------------------
# Centroids against the built GDS
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", MEASURED)
def test_printed_centroids_match_gds(built, sg13g2, written, name):
    primitive = {**CELLS, **SIZES}[name]()
    printed = CENTROID.findall(table_rows(written)[primitive.name])
    if isinstance(primitive, DeviceRow):
        names = [branch.name for branch in primitive.branches]
    elif isinstance(primitive, DiffPair):
        names = [half.name for half in primitive.halves]
    else:
        names = [resistor.name for resistor in primitive.resistors]
    assert sorted(name for name, _, _ in printed) == sorted(names)

    # devices on one drain net (the floors of floor_ff on VIN) are measured
    # together, at the centroid of all their units
    measured = centroids(built / "gds" / f"{primitive.name}.gds", sg13g2)
    groups: dict[str, list[tuple[float, float, float]]] = {}
    for name, x, y in printed:
        groups.setdefault(measured_name(primitive, name), []).append((units_of(primitive, name), float(x), float(y)))
    assert sorted(measured) == sorted(groups)
    for net, members in groups.items():
        total = sum(weight for weight, _, _ in members)
        x = sum(weight * x for weight, x, _ in members) / total
        y = sum(weight * y for weight, _, y in members) / total
        actual = measured[net]
        assert abs(x * 1000 - actual[0]) <= sg13g2.grid_nm, (net, x, actual)
        assert abs(y * 1000 - actual[1]) <= sg13g2.grid_nm, (net, y, actual)


# ------------------------------------------------------------------------------
# Unit resistance
# ------------------------------------------------------------------------------

def test_rdiv_unit_resistance(sg13g2):
    array = rdiv()
    assert abs(sg13g2.resistance("rppd", 0.5, 19.2) - RDIV_UNIT_OHM) <= 1
    assert (array.unit_width.to("um").magnitude, array.unit_length.to("um").magnitude) == (0.5, 19.2)
    assert "10.006 kOhm nominal" in table_rows(COMMITTED.read_text())["rdiv"]


@pytest.mark.parametrize("key", ["rppdG2_rspec", "rppdG2_lwd", "rppd_rzspec"])
def test_resistance_key_missing(kit_copy, key):
    other = kit_copy({key: None})
    with pytest.raises(KitError, match=f"no rule '{key}'"):
        resistor_row("rdiv", replace(rdiv(), kit=other))


@pytest.mark.parametrize("key", ["rppdG2_rspec", "rppdG2_lwd", "rppd_rzspec"])
@pytest.mark.parametrize("value", ["abc", "", "260 ohm", "0.006um", "nan", "-1"])
def test_resistance_key_garbled(kit_copy, key, value):
    other = kit_copy({key: value})
    with pytest.raises(KitError, match=f"rule {key} = .* is not a"):
        resistor_row("rdiv", replace(rdiv(), kit=other))


def test_sheet_resistance_of_zero(kit_copy):
    other = kit_copy({"rppdG2_rspec": "0"})
    with pytest.raises(KitError, match="rppdG2_rspec = '0' is not a positive number"):
        other.resistance("rppd", 0.5, 19.2)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_no_argument(capsys):
    assert main([]) == 2
    assert capsys.readouterr().err.startswith("usage: python -m lumploadreg.doc OUTPUT.rst")


def test_folder_as_output(tmp_path, capsys):
    assert main([str(tmp_path)]) == 2
    assert "usage:" in capsys.readouterr().err


def test_no_argument_from_the_shell():
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    run = subprocess.run([sys.executable, "-m", "lumploadreg.doc"], capture_output=True, text=True, env=env)
    assert run.returncode != 0
    assert "usage:" in run.stderr
