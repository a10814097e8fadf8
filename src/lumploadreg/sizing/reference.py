# ==============================================================================
# reference.py   Eqs. (1) and (2) of the reference regulator
# ==============================================================================

from ..units import finite


def _positive(**values: float) -> None:
    for name, value in values.items():
        if not finite(value) or value <= 0:
            raise ValueError(f"{name} = {value!r} is not a positive number")


def drop(word_line: float, load: float, volts: float) -> float:
    """Eq. (1), exact: the output drop when a discharged word line shares the charge of the load."""
    _positive(word_line=word_line, load=load, volts=volts)
    return word_line / (load + word_line) * volts


def drop_approximate(word_line: float, load: float, volts: float) -> float:
    """Eq. (1), the approximate form CWL / CL x V that the reference states."""
    _positive(word_line=word_line, load=load, volts=volts)
    return word_line / load * volts


def output(reference: float, upper: float, lower: float) -> float:
    """Eq. (2): the regulated output VBG (1 + R1 / R2)."""
    _positive(reference=reference, upper=upper, lower=lower)
    return reference * (1 + upper / lower)
