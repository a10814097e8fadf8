# ==============================================================================
# test_kept_runs.py   ngspice logs kept for a deck and read again
# ==============================================================================

import pytest

from lumploadreg.sizing.spice import SpiceError, run

DECK = """kept run divider
V1 a 0 1
R1 a b 3k
R2 b 0 1k
.control
op
let vb = v(b)
print vb
.endc
.end
"""


@pytest.fixture
def kept(tmp_path, monkeypatch):
    folder = tmp_path / "runs"
    monkeypatch.setenv("LUMPLOADREG_RUNS", str(folder))
    return folder


def test_a_run_that_passed_is_kept_and_read_again(kept):
    assert run(DECK, ["vb"]) == {"vb": pytest.approx(0.25)}
    logs = list(kept.glob("*.log"))
    assert len(logs) == 1

    # The kept log, and not a new simulation, answers the second run.
    logs[0].write_text(logs[0].read_text().replace("vb = 2.5", "vb = 7.5"))
    assert run(DECK, ["vb"]) == {"vb": pytest.approx(0.75)}


def test_another_deck_is_simulated(kept):
    run(DECK, ["vb"])
    assert run(DECK.replace("3k", "1k"), ["vb"]) == {"vb": pytest.approx(0.5)}
    assert len(list(kept.glob("*.log"))) == 2


def test_a_run_that_failed_is_not_kept(kept):
    with pytest.raises(SpiceError):
        run(DECK, ["vc"])
    assert not list(kept.glob("*.log"))


def test_a_run_in_the_caller_s_folder_is_not_kept(kept, tmp_path):
    run(DECK, ["vb"], tmp_path / "own")
    assert (tmp_path / "own" / "run.log").is_file()
    assert not kept.exists() or not list(kept.glob("*.log"))


def test_nothing_is_kept_without_the_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("LUMPLOADREG_RUNS", raising=False)
    monkeypatch.chdir(tmp_path)
    assert run(DECK, ["vb"]) == {"vb": pytest.approx(0.25)}
    assert not list(tmp_path.rglob("*.log"))


def test_an_included_file_drawn_again_is_simulated_again(kept, tmp_path):
    divider = tmp_path / "divider.spice"
    divider.write_text("R1 a b 3k\nR2 b 0 1k\n")
    deck = DECK.replace("R1 a b 3k\nR2 b 0 1k\n", f".include {divider}\n")
    assert run(deck, ["vb"]) == {"vb": pytest.approx(0.25)}
    divider.write_text("R1 a b 1k\nR2 b 0 1k\n")
    assert run(deck, ["vb"]) == {"vb": pytest.approx(0.5)}
