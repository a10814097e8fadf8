# ==============================================================================
# test_allowance.py   The node-B wiring allowance and its sensitivities
# ==============================================================================

import math
import shutil

import pytest

from lumploadreg.sizing.allowance import (PROBE_FARADS, AllowanceError, Point, Row, benches, budget, figure,
                                          rows, wired)
from lumploadreg.sizing.spice import ROOT, corners

PSRR = Row("psrr", "psrr", "psrr_20meg_db", None, -35.0, ({},), 1.0)
MARGIN = Row("phase_margin", "loop", "pm_deg", 50.0, None, ({"cload": "20p"},), 2.0)


def point(row: Row, base: float, vss: float, vin: float, corner: str = "tt") -> Point:
    return Point(row.name, corner, "default", base, {"VSS": vss, "VIN": vin})


# ------------------------------------------------------------------------------
# Rows of the specification
# ------------------------------------------------------------------------------

def test_the_rows_follow_the_specification():
    found = {row.name: row for row in rows()}
    assert set(found) == {"recovery", "phase_margin", "psrr"}
    assert (found["psrr"].high, found["psrr"].reserve) == (-35, 1.0)
    assert (found["recovery"].high, found["recovery"].reserve) == (50, 3.0)
    assert (found["phase_margin"].low, found["phase_margin"].reserve) == (50, 2.0)
    assert len(found["phase_margin"].points) == 6 and found["recovery"].points == ({},)


def test_a_missing_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text((ROOT / "signoff" / "wlreg.limits.toml").read_text().replace('name    = "psrr"',
                                                                                     'name    = "psrr_gone"'))
    with pytest.raises(AllowanceError, match="psrr"):
        rows(limits)


def test_a_garbled_specification_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]\nname = ")
    with pytest.raises(AllowanceError):
        rows(limits)
    with pytest.raises(AllowanceError):
        rows(tmp_path / "missing.toml")


def test_the_benches_follow_the_configuration(tmp_path):
    found = benches()
    assert found["loop"][1] == ("ugf", "fzero") and found["psrr"][0] == ROOT / "benches" / "psrr.sp"
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(AllowanceError, match="no bench"):
        benches(config)
    with pytest.raises(AllowanceError):
        benches(tmp_path / "missing.toml")


# ------------------------------------------------------------------------------
# The capacitor drawn into the deck
# ------------------------------------------------------------------------------

DECK = "title\n.subckt wlreg VIN VSS VREF VOUT\nR1 B VSS 1k\n.ends wlreg\n.subckt other A\n.ends other\n.end\n"


def test_the_capacitor_goes_into_every_wlreg_subcircuit():
    text = wired(DECK.replace(".subckt other A\n.ends other", ".subckt wlreg_probe A\n.ends wlreg_probe"), 40e-15,
                 "VIN")
    assert text.count("CWIRE B VIN 4e-14\n") == 2
    assert "CWIRE B VIN 4e-14\n.ends wlreg\n" in text and "CWIRE B VIN 4e-14\n.ends wlreg_probe\n" in text


def test_a_deck_without_wlreg_fails():
    with pytest.raises(AllowanceError, match="no wlreg"):
        wired("title\nR1 a 0 1k\n.end\n", 40e-15, "VSS")


@pytest.mark.parametrize("farads, side", [(0.0, "VSS"), (-1e-15, "VSS"), (math.nan, "VSS"), (40e-15, "nokit")])
def test_a_capacitor_that_is_not_positive_or_goes_elsewhere_fails(farads, side):
    with pytest.raises(AllowanceError):
        wired(DECK, farads, side)


# ------------------------------------------------------------------------------
# The budget
# ------------------------------------------------------------------------------

def test_the_budget_of_one_row_by_hand():
    # -37 dB, 0.8 dB worse with 40 fF to VSS: (2 - 1) dB / 0.02 dB/fF = 50 fF
    found = budget((PSRR,), (point(PSRR, -37.0, -36.2, -37.4),), PROBE_FARADS)
    assert found.femtofarads == pytest.approx(50.0)
    assert found.binding.per_ff == pytest.approx({"VSS": 0.02, "VIN": -0.01})


def test_a_margin_at_the_reserve_allows_nothing_and_just_inside_allows_a_little():
    at = budget((PSRR,), (point(PSRR, -36.0, -35.2, -36.4),), PROBE_FARADS)
    inside = budget((PSRR,), (point(PSRR, -36.02, -35.22, -36.42),), PROBE_FARADS)
    assert at.femtofarads == pytest.approx(0.0, abs=1e-9)
    assert inside.femtofarads == pytest.approx(1.0)


def test_a_margin_past_the_reserve_allows_nothing():
    past = budget((PSRR,), (point(PSRR, -35.5, -34.7, -35.9),), PROBE_FARADS)
    assert past.femtofarads == 0.0
    assert not past.holds(0.0, 0.0)


def test_the_binding_place_is_found_in_both_orders():
    wide, narrow = point(PSRR, -40.0, -39.0, -40.4, "tt"), point(PSRR, -37.0, -36.0, -37.4, "ff_cold_highvin")
    for order in ((wide, narrow), (narrow, wide)):
        found = budget((PSRR,), order, PROBE_FARADS)
        assert found.binding.corner == "ff_cold_highvin" and found.femtofarads == pytest.approx(40.0)


def test_the_binding_row_is_found_in_both_orders():
    psrr = point(PSRR, -37.0, -36.0, -37.4)
    margin = point(MARGIN, 56.0, 55.0, 55.5)
    for chosen in ((PSRR, MARGIN), (MARGIN, PSRR)):
        found = budget(chosen, (psrr, margin), PROBE_FARADS)
        assert found.binding.row == "psrr" and found.femtofarads == pytest.approx(40.0)
    margin = point(MARGIN, 52.5, 51.5, 52.0)
    for chosen in ((PSRR, MARGIN), (MARGIN, PSRR)):
        assert budget(chosen, (psrr, margin), PROBE_FARADS).binding.row == "phase_margin"


def test_a_row_that_vss_wiring_does_not_spoil_gives_no_bound():
    found = budget((MARGIN,), (point(MARGIN, 60.0, 60.5, 60.2),), PROBE_FARADS)
    assert found.femtofarads == math.inf


def test_the_split_budget_counts_vin_wiring_against_vss_wiring():
    found = budget((PSRR,), (point(PSRR, -37.0, -36.2, -37.4),), PROBE_FARADS)
    assert found.holds(50.0, 0.0) and not found.holds(51.0, 0.0)
    assert found.holds(60.0, 20.0) and not found.holds(60.0, 19.0)


@pytest.mark.parametrize("wired_values", [{"VSS": math.nan, "VIN": -37.4}, {"VIN": -37.4}])
def test_a_missing_or_garbled_figure_fails(wired_values):
    with pytest.raises(AllowanceError):
        budget((PSRR,), (Point("psrr", "tt", "default", -37.0, wired_values),), PROBE_FARADS)


def test_a_row_with_no_point_fails():
    with pytest.raises(AllowanceError, match="no point"):
        budget((PSRR, MARGIN), (point(PSRR, -37.0, -36.2, -37.4),), PROBE_FARADS)


# ------------------------------------------------------------------------------
# The sensitivity against a second simulation
# ------------------------------------------------------------------------------

# The rejection in dB grows more slowly than the capacitance, so the slope of
# 40 fF over-predicts 80 fF by 0.22 dB at ff_cold_highvin, on the safe side.
LINEAR_MISS = "listed miss: the 40 fF slope over-predicts psrr with 80 fF drawn by 0.22 dB, past 0.2 dB"


@pytest.fixture(scope="module")
def slope():
    corner = next(c for c in corners() if c.name == "ff_cold_highvin")
    row = next(r for r in rows() if r.name == "psrr")
    base = figure(row, corner, {})
    return corner, row, base, (figure(row, corner, {}, PROBE_FARADS, "VSS") - base) / (PROBE_FARADS * 1e15)


@pytest.mark.parametrize("femtofarads", [40, pytest.param(80, marks=pytest.mark.xfail(strict=True,
                                                                                        reason=LINEAR_MISS))])
def test_the_sensitivity_against_a_capacitor_drawn_into_a_copy_of_the_netlist(slope, tmp_path, femtofarads):
    # the capacitor goes into a copy of the committed netlist, not into the deck
    corner, row, base, per_ff = slope
    benches, views = tmp_path / "benches", tmp_path / "views"
    shutil.copytree(ROOT / "benches", benches)
    views.mkdir()
    text = (ROOT / "views" / "wlreg.spice").read_text()
    assert text.count(".ends wlreg\n") == 1
    (views / "wlreg.spice").write_text(text.replace(".ends wlreg\n", f"CDRAWN B VSS {femtofarads}f\n.ends wlreg\n"))
    drawn = figure(row, corner, {}, decks={"psrr": (benches / "psrr.sp", ())})
    print(f"psrr at ff_cold_highvin: {base:.3f} dB, slope {per_ff:.4f} dB/fF, {femtofarads} fF drawn {drawn:.3f} dB "
          f"against {base + femtofarads * per_ff:.3f} dB by the slope")
    assert per_ff > 0
    assert abs(drawn - (base + femtofarads * per_ff)) <= 0.2
