# ==============================================================================
# test_tech.py   Kit layers, rules and PCells
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from lumploadreg.tech import Kit, KitError, kit

ROOT = Path(__file__).resolve().parents[1]


def test_layers_from_the_kit(sg13g2):
    assert sg13g2.layer("Metal1.drawing") == (8, 0)
    assert sg13g2.layer("Metal1.text") == (8, 25)
    assert sg13g2.layer("ThickGateOx.drawing") == (44, 0)
    assert sg13g2.grid_nm == 5


def test_hv_range_from_the_kit(sg13g2):
    nmos, pmos = sg13g2.device_range("sg13_hv_nmos"), sg13g2.device_range("sg13_hv_pmos")
    assert (nmos.min_width, nmos.max_width, nmos.min_length, nmos.max_length) == (0.3, 10, 0.45, 10)
    assert (pmos.min_width, pmos.max_width, pmos.min_length, pmos.max_length) == (0.3, 10, 0.4, 10)


def test_unknown_device_model(sg13g2):
    with pytest.raises(KitError, match="no device model 'nokit_nmos'"):
        sg13g2.device_range("nokit_nmos")


def test_unknown_layer_and_rule(sg13g2):
    with pytest.raises(KitError, match="no layer 'Metal9.drawing'"):
        sg13g2.layer("Metal9.drawing")
    with pytest.raises(KitError, match="no rule 'nothing'"):
        sg13g2.rule("nothing")


def test_wrong_kit_name():
    with pytest.raises(KitError, match="'nokit' is not supported"):
        kit("nokit")


def test_kit_folder_missing(tmp_path):
    with pytest.raises(KitError, match="sg13g2.lyp is missing"):
        Kit("ihp-sg13g2", tmp_path)


def test_garbled_layer_table(kit_copy):
    with pytest.raises(KitError, match="no layer table"):
        kit_copy(layers="<layer-properties><properties>garbled")


def test_range_entry_missing(kit_copy):
    other = kit_copy({"nmosHV_maxL": None})
    with pytest.raises(KitError, match="no rule 'nmosHV_maxL'"):
        other.device_range("sg13_hv_nmos")


@pytest.mark.parametrize("value", ["ten", "", "10", "-1u", "0u", "10um", "1e1u"])
def test_range_entry_garbled(kit_copy, value):
    other = kit_copy({"pmosHV_minW": value})
    with pytest.raises(KitError, match="pmosHV_minW = .* is not a length"):
        other.device_range("sg13_hv_pmos")


def test_range_entry_upside_down(kit_copy):
    other = kit_copy({"nmosHV_minL": "12u"})
    with pytest.raises(KitError, match="minimum over its maximum"):
        other.device_range("sg13_hv_nmos")


def test_range_follows_the_kit(kit_copy):
    other = kit_copy({"nmosHV_maxL": "8u"})
    assert other.device_range("sg13_hv_nmos").max_length == 8


def test_device_outline(sg13g2):
    outline = sg13g2.outline("sg13_hv_nmos", "5u", "10u")
    assert outline.active.height() == 5000
    assert outline.gate.width() == 10000
    assert outline.strips[0].right < outline.gate.left < outline.gate.right < outline.strips[1].left


# ------------------------------------------------------------------------------
# rppd unit
# ------------------------------------------------------------------------------

def test_rppd_range_from_the_kit(sg13g2):
    rppd = sg13g2.device_range("rppd")
    assert (rppd.min_width, rppd.max_width, rppd.min_length, rppd.max_length) == (0.5, 1000, 0.5, 1000)


def test_range_in_millimetres(kit_copy):
    assert kit_copy({"rppd_maxL": "2m"}).device_range("rppd").max_length == 2000


def test_rppd_outline(sg13g2):
    outline = sg13g2.resistor_outline("rppd", "0.5u", "19.2u")
    assert (outline.body.width(), outline.body.height()) == (500, 19200)
    assert outline.heads[0].top <= outline.body.bottom < outline.body.top <= outline.heads[1].bottom


@pytest.mark.parametrize("width, length, ohms", [(0.5, 19.2, 10005.61), (1.0, 19.2, 5032.23)])
def test_unit_resistance(sg13g2, width, length, ohms):
    # 260 l / (w + 0.006) + 2 x 35 / w, lengths in um
    assert sg13g2.resistance("rppd", width, length) == pytest.approx(ohms, abs=0.01)


@pytest.mark.parametrize("key, value, message", [
    ("rppdG2_rspec", None, "no rule 'rppdG2_rspec'"),
    ("rppdG2_rspec", "abc", "is not a positive number"),
    ("rppdG2_rspec", "-260", "is not a positive number"),
    ("rppd_rzspec", "-35e-6", "is not a non-negative number"),
    ("rppdG2_lwd", "0.006um", "is not a non-negative number"),
])
def test_resistance_entry_missing_or_garbled(kit_copy, key, value, message):
    with pytest.raises(KitError, match=message):
        kit_copy({key: value}).resistance("rppd", 0.5, 19.2)


def test_unknown_resistor_model(sg13g2):
    with pytest.raises(KitError, match="no resistor model 'nokit_rppd'"):
        sg13g2.resistance("nokit_rppd", 0.5, 19.2)


# ------------------------------------------------------------------------------
# PCell library load
# ------------------------------------------------------------------------------

LOAD = """
import sys
sys.path.insert(0, {source!r})
from lumploadreg.tech import kit
kit().library()
print("loaded")
"""


def test_library_loads_beside_a_taken_temporary_name(tmp_path):
    """A folder in the way of the kit's fixed temporary module name, as another load would leave it."""
    (tmp_path / "via_stack_code_pre.py").mkdir()
    environment = dict(os.environ, TMPDIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-c", LOAD.format(source=str(ROOT / "src"))], env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and done.stdout.split()[-1] == "loaded", done.stdout + done.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["via_stack_code_pre.py"]
