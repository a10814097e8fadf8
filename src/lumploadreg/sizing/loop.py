# ==============================================================================
# loop.py   Three-node return ratio at SENSE and the reference's poles
# ==============================================================================

import cmath
import math
from dataclasses import dataclass

from scipy.optimize import brentq

from ..design import Design
from ..units import finite
from .operating import Operating

# frequency range and grid of the crossover search, and the crossing's
# resolution in log frequency
LOWEST_HZ, HIGHEST_HZ, PER_DECADE = 1.0, 1e11, 200
CROSSING_XTOL = 1e-12
CROSSING_ITERATIONS = 100


class LoopError(ValueError):
    """A network whose return ratio has no crossover, or figures that cannot form one."""


@dataclass(frozen=True)
class Network:
    """The small-signal network of nodes A, B and OUT with the loop broken at SENSE.

    The wlreg architecture writes the return ratio as

        T(s) = gmp / (GL + s CL) x [beta gm1 + s Cc gm13 / (gm13 + s (Cc + CA))] / (GB + s CB)

    with GL the divider and MP's output conductance.  At the break, OUT also
    carries the admittance of the sense side, the divider and Cc into node A,
    so the return ratio puts Ysense(s) in place of the divider's GL share.
    """

    gmp: float
    gout: float
    gdiv: float
    cl: float
    beta: float
    gm1: float
    gm13: float
    cc: float
    ca: float
    gb: float
    cb: float

    def __post_init__(self):
        for name, value in vars(self).items():
            if not finite(value):
                raise LoopError(f"{name} = {value!r} is not a number")
            if value <= 0:
                raise LoopError(f"{name} = {value!r} is not positive")
        if self.beta >= 1:
            raise LoopError(f"beta = {self.beta} is not a divider ratio under one")

    @property
    def gl(self) -> float:
        return self.gout + self.gdiv

    def closed(self, hertz: float) -> complex:
        """The architecture's closed form, OUT loaded by GL and CL alone."""
        s = 2j * math.pi * hertz
        return self.gmp / (self.gl + s * self.cl) * self._amplifier(s)

    def ratio(self, hertz: float) -> complex:
        """The return ratio at SENSE, OUT loaded by the sense side as well."""
        s = 2j * math.pi * hertz
        sense = self.gdiv + s * self.cc * (self.gm13 + s * self.ca) / (self.gm13 + s * (self.cc + self.ca))
        return self.gmp / (self.gout + s * self.cl + sense) * self._amplifier(s)

    def _amplifier(self, s: complex) -> complex:
        fast = s * self.cc * self.gm13 / (self.gm13 + s * (self.cc + self.ca))
        return (self.beta * self.gm1 + fast) / (self.gb + s * self.cb)

    # the reference's figures, in Hz
    @property
    def p1(self) -> float:
        """Eq. (3): dominant pole 1 / ((gmp ROUT) Cc RB)."""
        return self.gl * self.gb / (self.gmp * self.cc) / (2 * math.pi)

    @property
    def p2(self) -> float:
        """Eq. (4): secondary pole gmp Cc / (CB (Cc + CL))."""
        return self.gmp * self.cc / (self.cb * (self.cc + self.cl)) / (2 * math.pi)

    @property
    def zero(self) -> float:
        """Main-loop zero beta gm1 / Cc."""
        return self.beta * self.gm1 / self.cc / (2 * math.pi)

    @property
    def unity(self) -> float:
        """Eq. (5) right side: gm1 / Cc."""
        return self.gm1 / self.cc / (2 * math.pi)

    @property
    def eq6(self) -> tuple[float, float]:
        """Eq. (6): gm1 / gmp, which must stay under Cc^2 / (CB (Cc + CL))."""
        return self.gm1 / self.gmp, self.cc ** 2 / (self.cb * (self.cc + self.cl))

    @property
    def band(self) -> tuple[float, float, float]:
        """Eq. (9): lower corner 1 / (RB CB) and upper corner gm13 / Cc in Hz, and passband gain Cc / CB."""
        return self.gb / self.cb / (2 * math.pi), self.gm13 / self.cc / (2 * math.pi), self.cc / self.cb

    @property
    def node_a(self) -> float:
        """Node A pole gm13 / (Cc + CA), which eq. (4) needs well above the crossover."""
        return self.gm13 / (self.cc + self.ca) / (2 * math.pi)


@dataclass(frozen=True)
class Margin:
    """Unity crossings of |T|, the phase margin at each, and the lowest margin."""

    crossings: tuple[tuple[float, float], ...]

    @property
    def phase_margin(self) -> float:
        return min(margin for _, margin in self.crossings)

    @property
    def crossover(self) -> float:
        """The crossing with the lowest phase margin, in Hz."""
        return min(self.crossings, key=lambda crossing: crossing[1])[0]


def margin(network: Network, closed: bool = False) -> Margin:
    """Every unity crossing of |T| with its phase margin, phase unwrapped from DC."""
    ratio = network.closed if closed else network.ratio
    count = int(round(math.log10(HIGHEST_HZ / LOWEST_HZ) * PER_DECADE))
    grid = [LOWEST_HZ * 10 ** (k / PER_DECADE) for k in range(count + 1)]
    values = [ratio(f) for f in grid]
    if abs(values[0]) <= 1:
        raise LoopError(f"|T| = {abs(values[0]):.3g} at {LOWEST_HZ:g} Hz, the loop has no gain to cross over")
    if abs(values[-1]) >= 1:
        raise LoopError(f"|T| = {abs(values[-1]):.3g} at {HIGHEST_HZ:g} Hz, the crossover lies above the search")

    # T starts real and positive, so its phase is followed from zero
    phase = cmath.phase(values[0])
    crossings = []
    for k in range(1, len(grid)):
        step = cmath.phase(values[k] / values[k - 1])
        before, after = abs(values[k - 1]) - 1, abs(values[k]) - 1
        if (before > 0) != (after > 0):
            at = _crossing(ratio, grid[k - 1], grid[k])
            crossing_phase = phase + cmath.phase(ratio(at) / values[k - 1])
            crossings.append((at, 180 + math.degrees(crossing_phase)))
        phase += step
    return Margin(tuple(crossings))


def _crossing(ratio, low: float, high: float) -> float:
    """The frequency between low and high where |T| is one, found in log frequency."""
    try:
        return math.exp(brentq(lambda x: math.log(abs(ratio(math.exp(x)))), math.log(low), math.log(high),
                               xtol=CROSSING_XTOL, maxiter=CROSSING_ITERATIONS))
    except (RuntimeError, ValueError) as error:
        raise LoopError(f"no unity crossing of |T| between {low:.6g} and {high:.6g} Hz: {error}") from None


def network(design: Design, operating: Operating, cload: float) -> Network:
    """The three-node network of one operating point at one load capacitance.

    M13 passes the signal from its source, so its body adds to its gate
    transconductance.  Node B sees the cascoded outputs of M9C and M13.
    """
    op = operating
    mp, m2, m13, m9, m9c, m11, m1 = (op[name] for name in ("MP", "M2", "M13", "M9", "M9C", "M11", "M1"))
    ohms = sum(design.divider_units) * op.passives.unit_ohms
    node_a = m11.gds + m1.gds
    gb = (m9c.gds * m9.gds / (m9c.gm + m9c.gmb + m9c.gds + m9.gds)
          + m13.gds * node_a / (m13.gm + m13.gmb + m13.gds + node_a))
    cb = sum(node_b(op).values())
    return Network(gmp=mp.gm, gout=mp.gds, gdiv=1 / ohms, cl=cload + mp.drain, beta=design.beta, gm1=m2.gm,
                   gm13=m13.gm + m13.gmb, cc=op.passives.cc, ca=m13.source + m11.drain + m1.drain,
                   gb=gb, cb=cb)


def node_b(operating: Operating) -> dict[str, float]:
    """Every part of the capacitance at node B, in farad."""
    op = operating
    return {"Cb": op.passives.cb, "MP gate": op["MP"].gate, "MPR gate": op["MPR"].gate,
            "M9C drain": op["M9C"].drain, "M13 drain": op["M13"].drain}


def node_c_pole(operating: Operating) -> float:
    """The top-mirror pole at node C, gm10 over the gates of M9 and M10 and the drains there, in Hz.

    It lies in the main loop only and is left out of the three-node network.
    """
    op = operating
    capacitance = op["M9"].gate + op["M10"].gate + op["M10C"].drain + op["M14"].drain
    return op["M10"].gm / capacitance / (2 * math.pi)
