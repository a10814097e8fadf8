# ==============================================================================
# __main__.py   Writes the SPICE, GDS and LEF view of every cell
# ==============================================================================

import argparse
import sys
from pathlib import Path

from .cells import CELLS, SIZES
from .plan import lef_text, write_gds
from .regulator import BLOCKS
from .tech import KitError
from .units import FieldError

HEADER = "* Written by lumploadreg (python -m lumploadreg) from the {name} object; do not edit.\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="lumploadreg", description="write the views of the wlreg cells")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--views", type=Path, default=Path("build/views"))
    parser.add_argument("--spice-only", action="store_true", help="write the SPICE views alone, no GDS or LEF")
    parser.add_argument("cells", nargs="*", default=list(CELLS) + list(SIZES) + list(BLOCKS))
    args = parser.parse_args(argv)

    makers = CELLS | SIZES | BLOCKS
    unknown = [name for name in args.cells if name not in makers]
    if unknown:
        print(f"lumploadreg: no cell named {', '.join(unknown)}", file=sys.stderr)
        return 2
    args.views.mkdir(parents=True, exist_ok=True)
    try:
        for name in args.cells:
            primitive = makers[name]()

            # the block has a netlist and no layout yet
            if name in BLOCKS or args.spice_only:
                (args.views / f"{name}.spice").write_text(HEADER.format(name=name) + primitive.spice())
                print(f"lumploadreg: wrote {name}")
                continue
            plan = primitive.plan()
            write_gds(plan, primitive.kit, args.gds / f"{name}.gds")
            (args.views / f"{name}.spice").write_text(HEADER.format(name=name) + primitive.spice())
            (args.views / f"{name}.lef").write_text(
                HEADER.format(name=name).replace("*", "#", 1) + lef_text(plan, primitive.kit))
            print(f"lumploadreg: wrote {name}")
    except (FieldError, KitError) as error:
        print(f"lumploadreg: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
