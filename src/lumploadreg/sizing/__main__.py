# ==============================================================================
# __main__.py   Writes doc/sizing.rst from the sized design
# ==============================================================================

import sys
from pathlib import Path

from ..tech import KitError
from ..units import FieldError
from .loop import LoopError
from .prediction import PredictionError, predict
from .report import document
from .spice import SpiceError

USAGE = "usage: python -m lumploadreg.sizing OUTPUT.rst"


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0].startswith("-"):
        print(USAGE, file=sys.stderr)
        return 2
    output = Path(argv[0])
    if output.is_dir():
        print(f"lumploadreg.sizing: {output} is a folder, not an .rst file\n{USAGE}", file=sys.stderr)
        return 2
    try:
        text = document(predict())
    except (FieldError, KitError, LoopError, PredictionError, SpiceError) as error:
        print(f"lumploadreg.sizing: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"lumploadreg.sizing: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
