# ==============================================================================
# units.py   Quantities with units and their field checks
# ==============================================================================

import math
import re
from typing import Any

import pint

ureg = pint.UnitRegistry()
Quantity = ureg.Quantity

# a plain SPICE net or instance name
NET = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def finite(value: Any) -> bool:
    """A real int or float that is neither infinite nor NaN; a bool or a string never is."""
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def plain(value: Any) -> bool:
    """A string that is a plain SPICE net or instance name; None or a number never is."""
    return isinstance(value, str) and NET.match(value) is not None


class FieldError(ValueError):
    """A field of a primitive holds a value it must not."""

    def __init__(self, owner: str, field: str, message: str):
        super().__init__(f"{owner}.{field}: {message}")
        self.owner = owner
        self.field = field


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def quantity(owner: str, field: str, value: Any, dimension: str) -> Quantity:
    """Return value as a Quantity of the given dimension, or raise FieldError."""
    if isinstance(value, str):
        try:
            value = Quantity(value)
        except Exception as error:
            raise FieldError(owner, field, f"cannot read {value!r} as a quantity ({error})") from None
    if not isinstance(value, Quantity):
        raise FieldError(owner, field, f"needs a quantity with units of {dimension}, got {value!r}")
    if not value.check(dimension):
        raise FieldError(owner, field, f"{value} is not a {dimension} ({value.dimensionality})")
    return value


def length(owner: str, field: str, value: Any, grid_nm: int, minimum_um: float | None = None,
           maximum_um: float | None = None) -> Quantity:
    """A positive length on the manufacturing grid, from minimum_um to maximum_um."""
    value = quantity(owner, field, value, "[length]")
    nm = value.to("nm").magnitude
    if not nm > 0:
        raise FieldError(owner, field, f"{value} is not a positive length")
    if abs(nm / grid_nm - round(nm / grid_nm)) > 1e-6:
        raise FieldError(owner, field, f"{value} is off the {grid_nm} nm manufacturing grid")
    low = minimum_um is not None and nm < minimum_um * 1000 - 1e-6
    high = maximum_um is not None and nm > maximum_um * 1000 + 1e-6
    if (low or high) and minimum_um is not None and maximum_um is not None:
        raise FieldError(owner, field, f"{value} is outside the kit's range of {minimum_um:g} to {maximum_um:g} um")
    if low:
        raise FieldError(owner, field, f"{value} is under the kit's minimum of {minimum_um:g} um")
    if high:
        raise FieldError(owner, field, f"{value} is over the kit's maximum of {maximum_um:g} um")
    return value


def count(owner: str, field: str, value: Any, minimum: int = 1) -> int:
    """A whole number of at least minimum."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise FieldError(owner, field, f"needs a whole number, got {value!r}")
    if value < minimum:
        raise FieldError(owner, field, f"{value} is under the minimum of {minimum}")
    return value


def to_dbu(value: Quantity) -> int:
    """Length in database units of 1 nm."""
    return int(round(value.to("nm").magnitude))


def spice_length(value: Quantity) -> str:
    """Length as a SPICE number in micrometres, such as 5u or 0.45u."""
    microns = round(value.to("um").magnitude, 4)
    text = f"{microns:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"
