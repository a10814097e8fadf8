# ==============================================================================
# fields.py   Kit and unit size checks shared by the primitives
# ==============================================================================

from typing import Any

from ..units import length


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
