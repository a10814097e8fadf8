# ==============================================================================
# loopfit.py   Pole-zero fit of a swept loop gain
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

from .core import crossings
from .spice import SpiceError
from .loop import Network

# The band runs from four decades under the sweep's crossover to one decade
# over it.  The gain and the dominant pole only part where |T| is still
# flat, so the band reaches down past the dominant pole.  Above a decade
# over the crossover the poles that the model leaves out (node C, the
# devices' own) bend the phase past -180 deg and would pull the higher pole.
UNDER, OVER = 1e4, 10.0

# least points in the band for five parameters, each point giving a real
# and an imaginary residual
MINIMUM_POINTS = 25

# A fitted pole or zero more than a decade outside the band is not seen by
# the sweep, which is what a fit that ran off to a degenerate gain and pole
# pair looks like.
REACH = 10.0

# relative tolerance of a band edge against the sweep's own frequencies
EDGE = 1e-9

# search range of the hand crossover, in Hz
LOWEST_HZ, HIGHEST_HZ = 1e-3, 1e15


class LoopFitError(ValueError):
    """A sweep that is garbled or too short to fit, or a fit that did not settle."""


@dataclass(frozen=True)
class Fit:
    """T(s) = gain (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)(1 + s/wp3)) fitted to one sweep.

    The poles and the zero are in Hz, the poles rising.  The crossover is
    the sweep's own first fall of |T| through one.  The residual is the root
    mean square of |ln(model / sweep)| over the band, so 0.05 reads as about
    5 % in magnitude and 3 deg in phase.
    """

    gain: float
    zero: float
    poles: tuple[float, float, float]
    crossover: float
    band: tuple[float, float]
    points: int
    residual: float

    def ratio(self, hertz) -> np.ndarray:
        """The fitted T at each frequency in Hz."""
        return _model(np.log([self.gain, self.zero, *self.poles]), np.asarray(hertz, dtype=float))

    @property
    def fast(self) -> float:
        """Unity crossing of the fast path's asymptote gain wp1 wp2 / wz above the two low poles, in Hz."""
        return self.gain * self.poles[0] * self.poles[1] / self.zero

    @property
    def split(self) -> tuple[float, float, float]:
        """The poles of the main loop with the fast path closed, |s| / 2 pi in Hz, rising.

        T is the sum of the main loop gain / D(s) and the fast path
        gain (s/wz) / D(s), so the main loop with the fast path closed is
        gain / (D(s) + gain s/wz), whose second pole is the secondary pole
        of eq. (4).  A complex pair is given twice, at its natural frequency.
        """
        polynomial = np.poly1d([1.0])
        for pole in self.poles:
            polynomial = polynomial * np.poly1d([1 / pole, 1.0])
        polynomial = polynomial + np.poly1d([self.gain / self.zero, 0.0])
        magnitudes = sorted(float(abs(root)) for root in np.roots(polynomial.coeffs))
        return magnitudes[0], magnitudes[1], magnitudes[2]


def _model(parameters: np.ndarray, hertz: np.ndarray) -> np.ndarray:
    gain, zero, *poles = np.exp(parameters)
    s = 1j * hertz
    value = gain * (1 + s / zero)
    for pole in poles:
        value = value / (1 + s / pole)
    return value


def _residuals(parameters: np.ndarray, hertz: np.ndarray, values: np.ndarray) -> np.ndarray:
    error = np.log(_model(parameters, hertz) / values)
    return np.concatenate([error.real, error.imag])


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def crossing(frequencies, values) -> float:
    """The first fall of |T| through one, placed by the sizing's own crossing search, in Hz."""
    frequencies, values = sweep(frequencies, values)
    magnitude = np.abs(values)
    if magnitude[0] <= 1:
        raise LoopFitError(f"|T| = {magnitude[0]:.3g} at {frequencies[0]:.3g} Hz, the sweep starts under one")
    if not np.any(magnitude <= 1):
        raise LoopFitError(f"|T| stays over one up to {frequencies[-1]:.3g} Hz, the sweep does not cross")

    # the search wants |T| under one at the sweep's end, so the sweep stops
    # at the first point under one
    last = int(np.flatnonzero(magnitude <= 1)[0]) + 1
    try:
        return float(crossings(list(frequencies[:last]), list(values[:last])).crossings[0][0])
    except SpiceError as error:
        raise LoopFitError(str(error)) from None


def sweep(frequencies, values) -> tuple[np.ndarray, np.ndarray]:
    """The sweep as arrays, one finite nonzero T at each finite rising frequency."""
    try:
        hertz = np.asarray(frequencies, dtype=float)
        gains = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise LoopFitError(f"the sweep is not numbers ({error})") from None
    if hertz.ndim != 1 or gains.ndim != 1:
        raise LoopFitError(f"the sweep has {hertz.ndim} and {gains.ndim} dimensions, expected one each")
    if len(hertz) != len(gains):
        raise LoopFitError(f"{len(hertz)} frequencies and {len(gains)} values")
    if len(hertz) < 2:
        raise LoopFitError(f"{len(hertz)} points, a sweep needs two at least")
    if not (np.all(np.isfinite(hertz)) and np.all(np.isfinite(gains))):
        raise LoopFitError("a frequency or a value of the sweep is not finite")
    if hertz[0] <= 0 or np.any(np.diff(hertz) <= 0):
        raise LoopFitError("the frequencies are not positive and rising")
    if np.any(gains == 0):
        raise LoopFitError("a value of the sweep is zero")
    return hertz, gains


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit(frequencies, values) -> Fit:
    """The pole-zero model fitted by least squares to T over the band about the sweep's crossover.

    The sweep must start four decades under its crossover and end one
    decade over it, with MINIMUM_POINTS in the band between.
    """
    hertz, gains = sweep(frequencies, values)
    crossover = crossing(hertz, gains)
    low, high = crossover / UNDER, crossover * OVER
    if hertz[0] > low * (1 + EDGE):
        raise LoopFitError(f"the sweep starts at {hertz[0]:.4g} Hz, over {low:.4g} Hz, four decades under "
                           f"its crossover at {crossover:.4g} Hz")
    if hertz[-1] < high * (1 - EDGE):
        raise LoopFitError(f"the sweep ends at {hertz[-1]:.4g} Hz, under {high:.4g} Hz, a decade over "
                           f"its crossover at {crossover:.4g} Hz")
    inside = (hertz >= low * (1 - EDGE)) & (hertz <= high * (1 + EDGE))
    count = int(np.count_nonzero(inside))
    if count < MINIMUM_POINTS:
        raise LoopFitError(f"{count} points between {low:.4g} and {high:.4g} Hz, the fit needs {MINIMUM_POINTS}")
    hertz, gains = hertz[inside], gains[inside]

    # Start from a zero under the crossover, a higher pole over it and two low
    # poles, set apart so that the fit can part them, whose product puts
    # |T| at one at the crossover.
    gain = float(np.abs(gains[0]))
    zero = crossover / 3
    low_pole = math.sqrt(crossover * zero / gain)
    start = np.log([gain, zero, low_pole / 3, low_pole * 3, crossover * OVER])
    result = least_squares(_residuals, start, args=(hertz, gains), method="lm", x_scale="jac", max_nfev=5000)
    if not (result.success and np.all(np.isfinite(result.x))):
        raise LoopFitError(f"the fit did not settle ({result.message})")

    gain, zero, *poles = (float(value) for value in np.exp(result.x))
    poles.sort()
    for name, value in [("zero", zero)] + [(f"pole {k + 1}", pole) for k, pole in enumerate(poles)]:
        if not low / REACH <= value <= high * REACH:
            raise LoopFitError(f"the fitted {name} at {value:.4g} Hz lies over a decade outside the band "
                               f"{low:.4g} to {high:.4g} Hz")
    error = np.log(_model(result.x, hertz) / gains)
    residual = float(np.sqrt(np.mean(np.abs(error) ** 2)))
    return Fit(gain, zero, (poles[0], poles[1], poles[2]), crossover, (low, high), count, residual)


# ------------------------------------------------------------------------------
# Hand crossover
# ------------------------------------------------------------------------------

def hand_crossover(network: Network) -> float:
    """Where |T| = 1 with node A held by M13's source up to its own pole, in Hz.

    Above the poles of OUT and node B, T(s) = gmp (beta gm1 + s Cc / (1 + s/wA))
    / (s^2 CB CL'), with CL' = CL + Cc (the network's CL holds MP's drain)
    and wA = gm13 / (Cc + CA), so |T| = 1 where
    gmp sqrt((beta gm1)^2 + (w Cc)^2 / (1 + (w/wA)^2)) = w^2 CB CL'.
    """
    n = network
    main = n.beta * n.gm1
    node_a = 2 * math.pi * n.node_a
    loaded = n.cl + n.cc

    def excess(x: float) -> float:
        w = math.exp(x)
        fast = (w * n.cc) ** 2 / (1 + (w / node_a) ** 2)
        return math.log(n.gmp * math.sqrt(main ** 2 + fast) / (w ** 2 * n.cb * loaded))

    low, high = math.log(2 * math.pi * LOWEST_HZ), math.log(2 * math.pi * HIGHEST_HZ)
    if not excess(low) > 0 > excess(high):
        raise LoopFitError(f"|T| does not fall through one between {LOWEST_HZ:g} and {HIGHEST_HZ:g} Hz")
    return math.exp(brentq(excess, low, high, xtol=1e-12)) / (2 * math.pi)
