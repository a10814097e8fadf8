# ==============================================================================
# ekv.py   EKV drain currents fitted to the kit's models
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from ..design import Sized
from ..units import finite
from .spice import Corner, SpiceError, run

BOLTZMANN_OVER_Q = 8.617333262e-5

# Residual evaluations of one start, and the relative change at which the
# fit stops.  The slope factor n is held above 0.5.
FIT_EVALUATIONS = 2000
FIT_TOLERANCE = 1e-10
LOWER = ([-np.inf, -np.inf, 0.5, -np.inf, -np.inf], np.inf)

# A fit whose log current misses a sample by more than this is refused: the
# step model would then integrate a current the kit's model does not give.
FIT_LIMIT = 0.25


class FitError(ValueError):
    """Samples that cannot be fitted, or a fit that misses them."""


def thermal(celsius: float) -> float:
    """kT/q in volt."""
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def _softplus(x: float) -> float:
    return x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))


def _sigmoid(x: float) -> float:
    return 1 / (1 + math.exp(-x)) if x > -700 else 0.0


@dataclass(frozen=True)
class Sample:
    """One drain current of the kit's model at four terminal voltages."""

    gate: float
    drain: float
    source: float
    bulk: float
    current: float

    def __post_init__(self):
        for name in ("gate", "drain", "source", "bulk", "current"):
            if not finite(getattr(self, name)):
                raise FitError(f"sample {name} {getattr(self, name)!r} is not a number")
        if self.current <= 0:
            raise FitError(f"sample current {self.current!r} is not positive")


@dataclass(frozen=True)
class Ekv:
    """The EKV drain current with a mobility reduction and a drain-lowered threshold.

    I = Is [F((Vp - Vs)/Ut) - F((Vp - Vd)/Ut)] / (1 + theta sqrt(F((Vp - Vx)/Ut)))

    with F(x) = ln^2(1 + exp(x/2)), Vp = (Vg - VT0 + sigma |Vd - Vs|)/n, Vx the
    lower of drain and source, and every voltage taken from the bulk,
    sign-turned for a pmos.  The mobility term holds the strong-inversion end
    of a short channel, where plain EKV runs high, and sigma the drain's pull
    on the threshold of a 0.5 um one.
    """

    channel: str
    specific: float
    threshold: float
    slope: float
    theta: float
    dibl: float
    ut: float

    def __post_init__(self):
        if self.channel not in ("n", "p"):
            raise FitError(f"channel {self.channel!r} is neither n nor p")
        for name in ("specific", "threshold", "slope", "theta", "dibl", "ut"):
            if not finite(getattr(self, name)):
                raise FitError(f"{name} {getattr(self, name)!r} is not a number")
        if self.specific <= 0 or self.slope <= 0 or self.ut <= 0 or self.theta < 0:
            raise FitError(f"EKV figures out of range: Is {self.specific}, n {self.slope}, theta {self.theta}, "
                           f"Ut {self.ut}")

    def _terms(self, gate: float, drain: float, source: float, bulk: float) -> tuple[float, float]:
        sign = 1.0 if self.channel == "n" else -1.0
        pinch = (sign * (gate - bulk) - self.threshold + self.dibl * abs(drain - source)) / self.slope
        forward = _softplus((pinch - sign * (source - bulk)) / (2 * self.ut)) ** 2
        reverse = _softplus((pinch - sign * (drain - bulk)) / (2 * self.ut)) ** 2
        return forward, reverse

    def current(self, gate: float, drain: float, source: float, bulk: float) -> float:
        """Drain current, positive into the drain of an nmos and out of the drain of a pmos."""
        forward, reverse = self._terms(gate, drain, source, bulk)
        return self.specific * (forward - reverse) / (1 + self.theta * math.sqrt(max(forward, reverse)))


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def _model(figures: np.ndarray, channel: str, ut: float) -> Ekv:
    return Ekv(channel, math.exp(figures[0]), *(float(f) for f in (figures[1], figures[2], figures[3] ** 2,
                                                                 figures[4])), ut)


def _residuals(figures: np.ndarray, channel: str, ut: float, samples: list[Sample]) -> list[float]:
    model = _model(figures, channel, ut)
    found = []
    for s in samples:
        current = model.current(s.gate, s.drain, s.source, s.bulk)
        found.append(math.log(current / s.current) if current > 0 else -50.0)
    return found


def _start(channel: str, ut: float, samples: list[Sample], guess: float) -> np.ndarray:
    """Is scaled so the largest sample is met, VT0 at the guess, n 1.3, theta 0.09 and no sigma."""
    figures = np.array([0.0, guess, 1.3, 0.3, 0.0])
    largest = max(samples, key=lambda s: s.current)
    scale = _model(figures, channel, ut).current(largest.gate, largest.drain, largest.source, largest.bulk)
    if scale > 0:
        figures[0] = math.log(largest.current / scale)
    return figures


def fit(samples: list[Sample], channel: str, ut: float, threshold: float) -> Ekv:
    """Is, VT0, n, theta and sigma that fit the log of every sample's current.

    threshold is a first guess of VT0 from the bulk; the fit starts from it
    and from 0.2 V to either side, and the best end is kept.
    """
    if len(samples) < 10:
        raise FitError(f"{len(samples)} samples are too few for five figures")
    if not finite(threshold):
        raise FitError(f"the threshold guess {threshold!r} is not a number")
    best = None
    for guess in (threshold, threshold - 0.2, threshold + 0.2):
        found = least_squares(_residuals, _start(channel, ut, samples, guess), args=(channel, ut, samples),
                              bounds=LOWER, max_nfev=FIT_EVALUATIONS, ftol=FIT_TOLERANCE, xtol=FIT_TOLERANCE,
                              gtol=FIT_TOLERANCE)
        if found.status < 0:
            raise FitError(f"the EKV fit stopped: {found.message}")
        if best is None or found.cost < best.cost:
            best = found

    figures = best.x
    worst = max(abs(r) for r in _residuals(figures, channel, ut, samples))
    if worst > FIT_LIMIT:
        raise FitError(f"the EKV fit misses a sample by {worst:.3f} in log current, over {FIT_LIMIT}")
    return _model(figures, channel, ut)


# ------------------------------------------------------------------------------
# Samples from the kit's model
# ------------------------------------------------------------------------------

def samples(device: Sized, corner: Corner, biases: list[tuple[float, float, float, float]]) -> list[Sample]:
    """The kit model's drain current of the device at each (gate, drain, source, bulk), one op run."""
    if not biases:
        raise FitError("no bias point to sample")
    lines, lets, names = [], [], []
    size = f"{device.model} w={device.width_um:g}u l={device.length_um:g}u ng={device.fingers}"
    for k, (gate, drain, source, bulk) in enumerate(biases):
        lines += [f"VG{k} g{k} 0 {gate:.9g}", f"VD{k} d{k} 0 {drain:.9g}", f"VS{k} s{k} 0 {source:.9g}",
                  f"VB{k} b{k} 0 {bulk:.9g}", f"XE{k} d{k} g{k} s{k} b{k} {size}"]
        lets.append(f"let e_{k} = abs(i(vd{k}))")
        names.append(f"e_{k}")
    prints = [f"print {' '.join(names[i:i + 8])}" for i in range(0, len(names), 8)]
    deck = "\n".join([f"wlreg sizing {corner.name} {device.name} currents", corner.header().rstrip("\n"), *lines,
                      ".control", "set num_threads=1", "op", *lets, *prints, ".endc", ".end", ""])
    values = run(deck, names)
    try:
        return [Sample(*bias, values[name]) for bias, name in zip(biases, names)]
    except FitError as error:
        raise SpiceError(f"{corner.name} {device.name}: {error}") from None
