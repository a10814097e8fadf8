# ==============================================================================
# fields.py   Kit and unit size checks shared by the primitives
# ==============================================================================

from typing import Any

from ..units import FieldError, count, length, plain


def unit_size(primitive: Any, owner: str, model: str) -> None:
    """Give the primitive the default kit if it has none, and hold its unit inside the kit's range."""
    from ..tech import kit as default_kit

    if primitive.kit is None:
        object.__setattr__(primitive, "kit", default_kit())
    grid, span = primitive.kit.grid_nm, primitive.kit.device_range(model)
    object.__setattr__(primitive, "unit_width", length(
        owner, "unit_width", primitive.unit_width, grid, span.min_width, span.max_width))
    object.__setattr__(primitive, "unit_length", length(
        owner, "unit_length", primitive.unit_length, grid, span.min_length, span.max_length))


def named_units(owner: str, field: str, parts: Any, kind: type, reserved: str) -> None:
    """Hold a tuple of parts of repeated units, each of kind, under a new plain name other than reserved."""
    if not isinstance(parts, tuple) or not parts:
        raise FieldError(owner, field, f"needs a tuple of at least one {kind.__name__}")
    names = set()
    for part in parts:
        if not isinstance(part, kind):
            raise FieldError(owner, field, f"{part!r} is not a {kind.__name__}")
        if not plain(part.name) or part.name in names or part.name == reserved:
            raise FieldError(owner, field, f"{kind.__name__.lower()} name {part.name!r} is not a new plain name")
        names.add(part.name)
        count(owner, f"{field}[{part.name}].units", part.units)
