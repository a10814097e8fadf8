# ==============================================================================
# test_netlist.py   Kit size range scan of SPICE netlists
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from lumploadreg.netlist import NetlistError, devices, main, range_problems
from lumploadreg.tech import KitError, kit

ROOT = Path(__file__).resolve().parents[1]
VIEWS = sorted((ROOT / "views").glob("*.spice"))
PLANTED = "XBAD A G VSS VSS sg13_hv_nmos w=5u l=10.005u ng=1"


def device(model: str, width: str, length: str, fingers: str = "1") -> str:
    return f"XM1 D G S B {model} w={width} l={length} ng={fingers}\n"


# ------------------------------------------------------------------------------
# Committed views
# ------------------------------------------------------------------------------

def test_views_exist():
    assert VIEWS, "no committed views/*.spice"


@pytest.mark.parametrize("path", VIEWS, ids=lambda path: path.name)
def test_committed_view_in_range(path):
    text = path.read_text()
    assert range_problems(text, source=str(path)) == []

    # cross-check against a plain count of instance lines
    expected = [line for line in text.splitlines()
                if line.startswith(("X", "M")) and (" sg13_hv_nmos " in line or " sg13_hv_pmos " in line)]
    assert len(devices(text)) == len(expected)


def test_views_hold_devices():
    assert sum(len(devices(path.read_text())) for path in VIEWS) > 0


# ------------------------------------------------------------------------------
# Planted device
# ------------------------------------------------------------------------------

def test_planted_device_is_caught(tmp_path, capsys):
    for path in VIEWS:
        shutil.copy(path, tmp_path / path.name)
    target = tmp_path / VIEWS[0].name
    target.write_text(target.read_text() + PLANTED + "\n")

    problems = range_problems(target.read_text(), source=str(target))
    assert len(problems) == 1
    assert "XBAD" in problems[0] and "length 10.005 um" in problems[0] and "0.45 to 10 um" in problems[0]

    assert main([str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert f"fail {target}:" in output and "XBAD" in output
    assert main([str(tmp_path / path.name) for path in VIEWS[1:]]) == 0


# ------------------------------------------------------------------------------
# Limits just inside and just past
# ------------------------------------------------------------------------------

LIMITS = [
    # length at the maximum
    ("sg13_hv_nmos", "5u", "10u", "1", True),
    ("sg13_hv_nmos", "5u", "10.005u", "1", False),
    ("sg13_hv_pmos", "5u", "10u", "1", True),
    ("sg13_hv_pmos", "5u", "10.005u", "1", False),

    # length at the minimum
    ("sg13_hv_pmos", "5u", "0.4u", "1", True),
    ("sg13_hv_pmos", "5u", "0.395u", "1", False),
    ("sg13_hv_nmos", "5u", "0.45u", "1", True),
    ("sg13_hv_nmos", "5u", "0.445u", "1", False),
    ("sg13_hv_nmos", "5u", "450n", "1", True),
    ("sg13_hv_nmos", "5u", "445n", "1", False),

    # finger width at the minimum and maximum
    ("sg13_hv_nmos", "0.3u", "1u", "1", True),
    ("sg13_hv_nmos", "0.295u", "1u", "1", False),
    ("sg13_hv_pmos", "0.3u", "1u", "1", True),
    ("sg13_hv_pmos", "0.295u", "1u", "1", False),
    ("sg13_hv_nmos", "10u", "1u", "1", True),
    ("sg13_hv_nmos", "10.005u", "1u", "1", False),
    ("sg13_hv_pmos", "10u", "1u", "1", True),
    ("sg13_hv_pmos", "10.005u", "1u", "1", False),

    # w is the total of ng fingers
    ("sg13_hv_nmos", "20u", "1u", "2", True),
    ("sg13_hv_nmos", "20.01u", "1u", "2", False),
    ("sg13_hv_pmos", "20u", "1u", "2", True),
    ("sg13_hv_pmos", "20.01u", "1u", "2", False),
    ("sg13_hv_nmos", "0.6u", "1u", "2", True),
    ("sg13_hv_nmos", "0.59u", "1u", "2", False),

    # plain metres
    ("sg13_hv_nmos", "5e-6", "1e-5", "1", True),
    ("sg13_hv_nmos", "5e-6", "1.0005e-5", "1", False),
    ("sg13_hv_pmos", "1e-6", "2e-5", "1", False),
]


@pytest.mark.parametrize("model, width, length, fingers, inside", LIMITS,
                         ids=[f"{m[8:]}-w{w}-l{l}-ng{n}" for m, w, l, n, _ in LIMITS])
def test_limit(model, width, length, fingers, inside):
    text = device(model, width, length, fingers)
    assert len(devices(text)) == 1
    problems = range_problems(text)
    assert len(problems) == (0 if inside else 1), problems


def test_ng_defaults_to_one():
    assert range_problems("XM1 D G S B sg13_hv_nmos w=20u l=1u\n") != []
    assert devices("XM1 D G S B sg13_hv_nmos w=20u l=1u\n")[0].fingers == 1


def test_width_and_length_both_named():
    problems = range_problems(device("sg13_hv_pmos", "20u", "20u"), source="deck.spice")
    assert len(problems) == 1
    assert problems[0].startswith("deck.spice:1: XM1 sg13_hv_pmos")
    assert "finger width 20 um" in problems[0] and "length 20 um" in problems[0]


# ------------------------------------------------------------------------------
# Lines the scan reads and skips
# ------------------------------------------------------------------------------

def test_continuation_case_and_blanks():
    text = ("* over the range in a comment: XC D G S B sg13_hv_nmos w=5u l=20u\n"
            ".param l=20u\n"
            "XM1 D G S B\n"
            "* comment inside the statement\n"
            "+ SG13_HV_NMOS W = 5u\n"
            "+ L=20U NG=1\n"
            "mM2 D G S B sg13_hv_pmos w=5u l=1u ; was l=20u\n"
            "XM3 D G S B sg13_hv_pmos w=5u l=1u $ was l=20u\n")
    found = devices(text)
    assert [d.instance for d in found] == ["XM1", "mM2", "XM3"]
    problems = range_problems(text)
    assert len(problems) == 1 and problems[0].startswith("line 3: XM1")


def test_other_models_are_not_scanned():
    text = ("XA D G S B sg13_hv_nmos_rf w=5u l=20u\n"
            "XB D G S B sg13_lv_nmos w=5u l=20u\n"
            "R1 A B sg13_hv_nmos 1k\n"
            "XC A B mirror_fold\n")
    assert devices(text) == []


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "XM1 D G S B sg13_hv_nmos l=1u ng=1",
    "XM1 D G S B sg13_hv_nmos w=1u ng=1",
    "XM1 D G S B sg13_hv_nmos w=1u l=abc ng=1",
    "XM1 D G S B sg13_hv_nmos w=abc l=1u ng=1",
    "XM1 D G S B sg13_hv_nmos w=1u l= ng=1",
    "XM1 D G S B sg13_hv_nmos w=1u l=1u ng=",
    "XM1 D G S B sg13_hv_nmos w=1u l=1u ng=0",
    "XM1 D G S B sg13_hv_nmos w=1u l=1u ng=1.5",
    "XM1 D G S B sg13_hv_nmos w=1um l=1u ng=1",
    "XM1 D G S B sg13_hv_nmos w=1u l={lunit} ng=1",
    "XM1 D G S B sg13_hv_nmos w=1u l=0 ng=1",
    "XM1 D G S B sg13_hv_nmos w=1u l=1u=2u ng=1",
    "XM1 D G S B sg13_hv_nmos w=1u l=1u l=2u",
    "XM1 D G S B sg13_hv_nmos sg13_hv_pmos w=1u l=1u",
    "+ D G S B sg13_hv_nmos w=1u l=1u",
])
def test_garbled_line_fails(line):
    with pytest.raises(NetlistError, match="line 2"):
        range_problems("\n" + line + "\n")


def test_garbled_file_fails_the_command(tmp_path, capsys):
    path = tmp_path / "garbled.spice"
    path.write_text("XM1 D G S B sg13_hv_nmos w=abc l=1u\n")
    assert main([str(path)]) == 2
    assert f"error {path}:1" in capsys.readouterr().out


def test_missing_file_fails_the_command(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice")]) == 2
    assert main([str(VIEWS[0]), str(tmp_path / "absent.spice")]) == 2
    assert "absent.spice: no such netlist" in capsys.readouterr().out


def test_empty_folder_fails_the_command(tmp_path):
    assert main([str(tmp_path)]) == 2


def test_no_files_fails_the_command():
    assert main([]) == 2


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def test_kit_range_missing(kit_copy):
    broken = kit_copy({"nmosHV_maxL": None})
    with pytest.raises(KitError, match="nmosHV_maxL"):
        range_problems(device("sg13_hv_nmos", "1u", "1u"), broken)


def test_kit_range_garbled(kit_copy):
    broken = kit_copy({"nmosHV_maxL": "ten"})
    with pytest.raises(KitError, match="nmosHV_maxL"):
        range_problems(device("sg13_hv_nmos", "1u", "1u"), broken)


def test_kit_range_read_from_the_kit(kit_copy):
    wider = kit_copy({"nmosHV_maxL": "20u"})
    assert range_problems(device("sg13_hv_nmos", "1u", "15u"), wider) == []
    assert len(range_problems(device("sg13_hv_nmos", "1u", "15u"))) == 1


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        range_problems(device("sg13_hv_nmos", "1u", "1u"), kit("nokit"))
