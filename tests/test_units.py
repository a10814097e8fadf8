# ==============================================================================
# test_units.py   Field checks of quantities
# ==============================================================================

import math
from dataclasses import replace

import pytest

from lumploadreg.cells import ccomp, mirror_fold, pair_in, rdiv, ring_n
from lumploadreg.primitives.pair import Half
from lumploadreg.primitives.resistor import Resistor
from lumploadreg.units import FieldError, Quantity, count, finite, length, plain, spice_length


def test_length_accepts_text_and_quantity():
    assert length("Cell", "width", "5 um", 5).to("um").magnitude == 5
    assert length("Cell", "width", Quantity(450, "nm"), 5).to("um").magnitude == pytest.approx(0.45)


def test_wrong_unit_names_field():
    with pytest.raises(FieldError, match=r"Cell\.width: .* not a \[length\]"):
        length("Cell", "width", "5 V", 5)


@pytest.mark.parametrize("value", ["0 um", "-1 um", Quantity(0, "m")])
def test_zero_or_negative_size(value):
    with pytest.raises(FieldError, match="width: .*not a positive length"):
        length("Cell", "width", value, 5)


@pytest.mark.parametrize("value", ["5 uu", "abc", "", 5.0, None, [5]])
def test_garbled_input(value):
    with pytest.raises(FieldError, match="Cell.width"):
        length("Cell", "width", value, 5)


def test_grid_step_just_past():
    assert length("Cell", "width", "5.005 um", 5)
    with pytest.raises(FieldError, match="off the 5 nm manufacturing grid"):
        length("Cell", "width", "5.004 um", 5)


def test_minimum_just_past():
    assert length("Cell", "length", "0.45 um", 5, 0.45)
    with pytest.raises(FieldError, match="under the kit's minimum of 0.45 um"):
        length("Cell", "length", "0.445 um", 5, 0.45)


def test_maximum_just_past():
    assert length("Cell", "length", "10 um", 5, maximum_um=10)
    with pytest.raises(FieldError, match="over the kit's maximum of 10 um"):
        length("Cell", "length", "10.005 um", 5, maximum_um=10)


@pytest.mark.parametrize("value", ["0.445 um", "10.005 um"])
def test_range_just_past_names_both_ends(value):
    assert length("Cell", "length", "0.45 um", 5, 0.45, 10)
    assert length("Cell", "length", "10 um", 5, 0.45, 10)
    with pytest.raises(FieldError, match=r"Cell\.length: .* is outside the kit's range of 0.45 to 10 um"):
        length("Cell", "length", value, 5, 0.45, 10)


def test_count():
    assert count("Cell", "units", 1) == 1
    for value in (0, -2, True, 1.0, "2"):
        with pytest.raises(FieldError, match="Cell.units"):
            count("Cell", "units", value)


def test_spice_length():
    assert spice_length(Quantity("5 um")) == "5u"
    assert spice_length(Quantity("450 nm")) == "0.45u"
    assert spice_length(Quantity("20 um")) == "20u"


def test_plain_name():
    assert plain("VOUT") and plain("R1_n3")
    for value in (None, 3, "1VOUT", "V OUT", "", ["VOUT"]):
        assert not plain(value)


def without_gate(row):
    """The branches of a device row, the last one with None for its gate net."""
    *others, last = row.branches
    return (*others, replace(last, gate=None))


@pytest.mark.parametrize("maker, change, field", [
    (mirror_fold, {"branches": without_gate(mirror_fold())}, "branches"),
    (pair_in, {"source": None}, "source"),
    (pair_in, {"first": Half("M1", None, "VREF")}, "first"),
    (rdiv, {"resistors": (Resistor("R1", 13, None, "FB"), Resistor("R2", 12, "FB", "VSS"))}, "resistors"),
    (ring_n, {"net": None}, "net"),
    (ccomp, {"top": None}, "top"),
])
def test_none_is_no_net(maker, change, field):
    with pytest.raises(FieldError, match=rf"\.{field}: "):
        replace(maker(), **change)


@pytest.mark.parametrize("value, expected", [(1, True), (-2.5, True), (0.0, True), (True, False), ("1", False),
                                             (math.nan, False), (math.inf, False), (None, False)])
def test_finite_takes_real_numbers_only(value, expected):
    assert finite(value) is expected
