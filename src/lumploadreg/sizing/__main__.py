# ==============================================================================
# __main__.py   Writes doc/sizing.rst from the sized design
# ==============================================================================

import sys

from ..doc import write
from ..tech import KitError
from ..units import FieldError
from .loop import LoopError
from .prediction import PredictionError, predict
from .report import document
from .spice import SpiceError


def main(argv: list[str] | None = None) -> int:
    return write(argv, "lumploadreg.sizing", lambda: document(predict()),
                 (FieldError, KitError, LoopError, PredictionError, SpiceError))


if __name__ == "__main__":
    sys.exit(main())
