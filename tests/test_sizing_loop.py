# ==============================================================================
# test_sizing_loop.py   Three-node loop model against ngspice and by hand
# ==============================================================================

import cmath
import math
from dataclasses import replace
from functools import lru_cache

import pytest

from lumploadreg.sizing import spice
from lumploadreg.sizing.loop import LoopError, Network, margin

# The tt figures of the sized design, no load at two load capacitances and 1 mA.
NETWORKS = {
    "no load 80p": Network(gmp=1.916e-4, gout=1.06e-6, gdiv=4.0445e-6, cl=80.0256e-12, beta=0.48, gm1=2.4624e-5,
                           gm13=2.3806e-4, cc=2.4128e-12, ca=6.834e-14, gb=3.057e-9, cb=4.5396e-13),
    "no load 20p": Network(gmp=1.916e-4, gout=1.06e-6, gdiv=4.0445e-6, cl=20e-12 + 0.0256e-12, beta=0.48,
                           gm1=2.4624e-5, gm13=2.3806e-4, cc=2.4128e-12, ca=6.834e-14, gb=3.057e-9, cb=4.5396e-13),
    "1 mA": Network(gmp=3.279e-3, gout=2.0e-5, gdiv=4.0445e-6, cl=20.0276e-12, beta=0.48, gm1=7.96e-5,
                    gm13=1.266e-3, cc=2.4128e-12, ca=1.12e-13, gb=3.11e-8, cb=4.97e-13),
}
CROSSOVER_REL, MARGIN_DEG = 0.01, 0.5

# The loop from linear elements.  MP sinks gmp v(B) from OUT, so the loop is a
# negative-feedback one whose return ratio starts at 0 deg, like the regulator's.
ELEMENTS = """GMP VOUT 0 B 0 {n.gmp!r}
RO VOUT 0 {ro!r}
CL VOUT 0 {n.cl!r}
RD SENSE 0 {rd!r}
CC SENSE A {n.cc!r}
RA A 0 {ra!r}
CA A 0 {n.ca!r}
G13 0 B A 0 {n.gm13!r}
G1 0 B SENSE 0 {g1!r}
RB B 0 {rb!r}
CB B 0 {n.cb!r}
"""

# Tian's double injection at the break between OUT and SENSE: run 1 a 1 V
# source from OUT to SENSE, run 2 a 1 A source into SENSE.
TIAN = """VI SENSE VOUT DC 0 AC {ev}
II 0 SENSE DC 0 AC {ej}
.param ev=1 ej=0
.control
set num_threads=1
ac dec 200 1 1e11
let vb1 = v(sense)
let is1 = -i(vi)
alterparam ev=0
alterparam ej=1
reset
ac dec 200 1 1e11
let vb2 = v(sense)
let zo = vb2/ac1.vb1
let zi = ac1.vb1/ac1.is1
let aa = 1/ac1.vb1 - 1 - zo/zi
let tt = aa*zi/(zi+zo)
"""

# The closed form: SENSE driven, OUT loaded by RO, the divider and CL alone.
# MP sinks current, so the return ratio is minus v(OUT)/v(SENSE).
CLOSED = """RL VOUT 0 {rd!r}
VS SENSE 0 DC 0 AC 1
.control
set num_threads=1
ac dec 200 1 1e11
let tt = -v(vout)/v(sense)
"""

# Crossover as the last and the first falling 0 dB crossing, PM, phase at 1 Hz.
MEASURE = """let mag = db(tt)
let ph = 180/pi*cph(tt)
meas ac fc when mag=0 fall=last
meas ac fcfirst when mag=0 fall=1
meas ac phc find ph at=fc
meas ac phone find ph at=1
let pm = 180 + phc
print fc fcfirst pm phone
.endc
.end
"""


@lru_cache(maxsize=None)
def ngspice(name: str, closed: bool) -> dict[str, float]:
    n = NETWORKS[name]
    elements = ELEMENTS.format(n=n, ro=1 / n.gout, rd=1 / n.gdiv, ra=1 / n.gm13, g1=n.beta * n.gm1, rb=1 / n.gb)
    deck = f"loop {name}\n{elements}{CLOSED.format(rd=1 / n.gdiv) if closed else TIAN}{MEASURE}"
    return spice.run(deck, ["fc", "fcfirst", "pm", "phone"])


# ------------------------------------------------------------------------------
# The model against ngspice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("closed", [False, True], ids=["ratio", "closed"])
@pytest.mark.parametrize("name", list(NETWORKS))
def test_margin_matches_ngspice(name, closed):
    figures, found = ngspice(name, closed), margin(NETWORKS[name], closed=closed)
    # the deck is sound: T starts at 0 deg and crosses unity once, as the model does
    assert abs(figures["phone"]) < 1
    assert figures["fcfirst"] == figures["fc"] and len(found.crossings) == 1
    assert figures["fc"] == pytest.approx(found.crossover, rel=CROSSOVER_REL)
    assert figures["pm"] == pytest.approx(found.phase_margin, abs=MARGIN_DEG)


class SwappedM13:
    """The network with M13's path injecting into B with the wrong sign."""

    def __init__(self, network):
        self.n = network

    def ratio(self, hertz):
        n, s = self.n, 2j * math.pi * hertz
        fast = s * n.cc * n.gm13 / (n.gm13 + s * (n.cc + n.ca))
        return n.ratio(hertz) * (n.beta * n.gm1 - fast) / (n.beta * n.gm1 + fast)


@pytest.mark.parametrize("change", ["cc x2", "gm13 /2", "gmp x2", "cb x2", "M13 sign"])
@pytest.mark.parametrize("name", list(NETWORKS))
def test_the_comparison_catches_a_wrong_network(name, change):
    n = NETWORKS[name]
    wrong = {"cc x2": replace(n, cc=2 * n.cc), "gm13 /2": replace(n, gm13=n.gm13 / 2),
             "gmp x2": replace(n, gmp=2 * n.gmp), "cb x2": replace(n, cb=2 * n.cb), "M13 sign": SwappedM13(n)}[change]
    figures, found = ngspice(name, False), margin(wrong)
    # far outside the tolerance box: five times it in crossover or in margin
    assert (abs(found.crossover / figures["fc"] - 1) > 5 * CROSSOVER_REL
            or abs(found.phase_margin - figures["pm"]) > 5 * MARGIN_DEG)


# ------------------------------------------------------------------------------
# margin by hand
# ------------------------------------------------------------------------------

class TwoPoles:
    def ratio(self, hertz):
        return 1000 / ((1 + 1j * hertz / 1e3) * (1 + 1j * hertz / 1e7))


def test_margin_of_two_poles_by_hand():
    # |T| = 1: (1 + x/a)(1 + x/b) = A0^2 with x = f^2, a = f1^2, b = f2^2, so
    # x^2 + (a + b) x - a b (A0^2 - 1) = 0, the root written without cancellation
    a, b = 1e3 ** 2, 1e7 ** 2
    x = 2 * a * b * (1000 ** 2 - 1) / ((a + b) + math.sqrt((a + b) ** 2 + 4 * a * b * (1000 ** 2 - 1)))
    fc = math.sqrt(x)
    pm = 180 - math.degrees(math.atan(fc / 1e3)) - math.degrees(math.atan(fc / 1e7))
    found = margin(TwoPoles())
    assert found.crossover == pytest.approx(fc, rel=1e-6)
    assert found.phase_margin == pytest.approx(pm, abs=1e-6)


class Bumps:
    """|T| in dB is -(L - 3)(L - 5)(L - 7) with L = log10(f): it falls through
    unity at 1 kHz, rises at 100 kHz and falls at 10 MHz.  A phase dip of
    `first` deg at 1 kHz and of `last` deg at 10 MHz sets the two falls' margins.
    (Above unity at 1 Hz and under it at 100 GHz, the count of crossings is odd.)"""

    def __init__(self, first, last):
        self.first, self.last = first, last

    def ratio(self, hertz):
        L = math.log10(hertz)
        decibel = -(L - 3) * (L - 5) * (L - 7)
        degree = -self.first * math.exp(-((L - 3) / 0.4) ** 2) - self.last * math.exp(-((L - 7) / 0.4) ** 2)
        return 10 ** (decibel / 20) * cmath.exp(1j * math.radians(degree))


@pytest.mark.parametrize("first, last, worst", [(150, 100, 1e3), (100, 150, 1e7)])
def test_margin_is_the_worst_crossing(first, last, worst):
    found = margin(Bumps(first, last))
    assert [hz for hz, _ in found.crossings] == pytest.approx([1e3, 1e5, 1e7], rel=1e-9)
    assert [pm for _, pm in found.crossings] == pytest.approx([180 - first, 180, 180 - last], abs=1e-6)
    assert found.phase_margin == pytest.approx(180 - max(first, last), abs=1e-6)
    assert found.crossover == pytest.approx(worst, rel=1e-9)


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [("gmp", 0), ("cc", -1e-12), ("gb", math.nan), ("cl", True),
                                          ("gm1", "1e-5"), ("beta", 1), ("beta", 1.0000001)])
def test_network_refuses_bad_figures(field, value):
    with pytest.raises(LoopError):
        replace(NETWORKS["1 mA"], **{field: value})


def test_network_takes_beta_just_under_one():
    assert replace(NETWORKS["1 mA"], beta=0.9999999).beta == 0.9999999


@pytest.mark.parametrize("change, closed", [({"gmp": 1e-12}, False), ({"gmp": 1e-12}, True),
                                            ({"cl": 1e-18, "cb": 1e-18}, False), ({"cl": 1e-18, "cb": 1e-18}, True)])
def test_margin_refuses_a_loop_without_crossover_in_range(change, closed):
    # gmp of 1e-12 leaves |T(1 Hz)| under one; femto-farad-less nodes push the crossover above 100 GHz
    with pytest.raises(LoopError):
        margin(replace(NETWORKS["no load 80p"], **change), closed=closed)


# ------------------------------------------------------------------------------
# Reference figures and the two forms
# ------------------------------------------------------------------------------

def test_reference_figures_by_hand():
    n, tau = NETWORKS["no load 80p"], 2 * math.pi
    assert n.p1 == pytest.approx((1.06e-6 + 4.0445e-6) * 3.057e-9 / (1.916e-4 * 2.4128e-12) / tau, rel=1e-12)
    assert n.p2 == pytest.approx(1.916e-4 * 2.4128e-12 / (4.5396e-13 * (2.4128e-12 + 80.0256e-12)) / tau, rel=1e-12)
    assert n.zero == pytest.approx(0.48 * 2.4624e-5 / 2.4128e-12 / tau, rel=1e-12)
    assert n.unity == pytest.approx(2.4624e-5 / 2.4128e-12 / tau, rel=1e-12)
    assert n.eq6 == pytest.approx((2.4624e-5 / 1.916e-4, 2.4128e-12 ** 2 / (4.5396e-13 * (2.4128e-12 + 80.0256e-12))),
                                  rel=1e-12)
    assert n.band == pytest.approx((3.057e-9 / 4.5396e-13 / tau, 2.3806e-4 / 2.4128e-12 / tau,
                                    2.4128e-12 / 4.5396e-13), rel=1e-12)
    assert n.node_a == pytest.approx(2.3806e-4 / (2.4128e-12 + 6.834e-14) / tau, rel=1e-12)


# The sense loading departs from the divider's share by s Cc / GL, 6.3e-7 at
# 1 Hz for 1 mA but 3.0e-6 for no load (GL / 2 pi Cc is 337 kHz there), so
# no load is taken at 0.1 Hz.
@pytest.mark.parametrize("name, hertz", [("1 mA", 1.0), ("no load 80p", 0.1), ("no load 20p", 0.1)])
def test_closed_and_ratio_agree_far_below_the_poles(name, hertz):
    n = NETWORKS[name]
    assert n.closed(hertz) == pytest.approx(n.ratio(hertz), rel=1e-6)


def test_closed_and_ratio_differ_at_the_crossover_with_load():
    n = NETWORKS["1 mA"]
    fc = margin(n).crossover
    assert abs(n.closed(fc) / n.ratio(fc) - 1) > 0.05
    assert abs(margin(n, closed=True).crossover / fc - 1) > CROSSOVER_REL
    assert abs(margin(n, closed=True).phase_margin - margin(n).phase_margin) > MARGIN_DEG
