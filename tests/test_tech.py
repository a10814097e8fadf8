# ==============================================================================
# test_tech.py   Kit layers, rules and PCells
# ==============================================================================

from pathlib import Path

import pytest

from lumploadreg.tech import Kit, KitError, kit


def test_layers_from_the_kit(sg13g2):
    assert sg13g2.layer("Metal1.drawing") == (8, 0)
    assert sg13g2.layer("Metal1.text") == (8, 25)
    assert sg13g2.layer("ThickGateOx.drawing") == (44, 0)
    assert sg13g2.grid_nm == 5


def test_hv_minimums(sg13g2):
    assert sg13g2.minimum("sg13_hv_nmos", "L") == pytest.approx(0.45)
    assert sg13g2.minimum("sg13_hv_pmos", "L") == pytest.approx(0.40)
    assert sg13g2.minimum("sg13_hv_nmos", "W") == pytest.approx(0.30)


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


def test_garbled_layer_table(tmp_path, sg13g2):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout"
    (folder / "tech").mkdir(parents=True)
    (folder / "python" / "sg13g2_pycell_lib").mkdir(parents=True)
    (folder / "tech" / "sg13g2.lyp").write_text("<layer-properties><properties>garbled")
    rules = sg13g2.klayout / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    (folder / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json").write_text(rules.read_text())
    with pytest.raises(KitError, match="no layer table"):
        Kit("ihp-sg13g2", tmp_path)


def test_device_outline(sg13g2):
    outline = sg13g2.outline("sg13_hv_nmos", "5u", "20u")
    assert outline.active.height() == 5000
    assert outline.gate.width() == 20000
    assert outline.strips[0].right < outline.gate.left < outline.gate.right < outline.strips[1].left
