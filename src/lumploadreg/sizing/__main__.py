# ==============================================================================
# __main__.py   Writes doc/sizing.rst from the sized design
# ==============================================================================

import sys
from dataclasses import replace

from ..doc import write
from ..tech import KitError
from ..units import FieldError
from .allowance import AllowanceError, measure
from .comparison import ComparisonError, compare
from .ekv import FitError
from .loop import LoopError
from .offset import MismatchError
from .prediction import PredictionError, predict
from .recovery import StepError
from .report import document
from .spice import SpiceError


def main(argv: list[str] | None = None) -> int:
    def make() -> str:
        prediction = predict()
        comparison = compare(prediction)
        return document(replace(prediction, wiring=measure()), comparison)

    return write(argv, "lumploadreg.sizing", make,
                 (AllowanceError, ComparisonError, FieldError, FitError, KitError, LoopError, MismatchError,
                  PredictionError, SpiceError, StepError))


if __name__ == "__main__":
    sys.exit(main())
