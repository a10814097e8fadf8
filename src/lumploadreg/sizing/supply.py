# ==============================================================================
# supply.py   VOUT over VIN of the closed loop at one frequency
# ==============================================================================

import cmath
import math
from dataclasses import dataclass

import numpy as np

from ..design import Design
from ..units import finite
from .operating import Operating

PSRR_HZ = 20e6


@dataclass(frozen=True)
class Supply:
    """Node B's capacitance split by where it leads, and VOUT over VIN at one frequency."""

    to_vin: float
    to_ground: float
    to_out: float
    ratio: complex
    vcn: complex = 0j

    @property
    def decibels(self) -> float:
        return 20 * math.log10(abs(self.ratio))

    @property
    def share(self) -> float:
        """The share of node B's capacitance that ties it to VIN."""
        return self.to_vin / (self.to_vin + self.to_ground + self.to_out)


def supply(design: Design, operating: Operating, cload: float, hertz: float = PSRR_HZ) -> Supply:
    """VOUT over VIN with the loop closed at SENSE, nodes A, B and OUT, 1 V on VIN.

    MP passes VIN through its gm and gds and its drain junction.  Node B is
    tied to VIN by Cb, MP's and MPR's gates and the cascode M9C, whose gate
    and mirror both follow VIN, and to ground by the drain of M13.  Vcn is a
    fourth node: Cvcn and the gates on it hold it to ground, the diode stack
    sets its conductance, and the gate overlaps of M13 from node B and of
    M14 from node C, which follows VIN, move it, so that M13 drives node B
    with gm13 times Vcn.  The bias currents are held still.
    """
    if not finite(hertz) or hertz <= 0:
        raise ValueError(f"frequency {hertz!r} is not a positive number")
    if not finite(cload) or cload <= 0:
        raise ValueError(f"load capacitance {cload!r} is not a positive number")
    op = operating
    s = 2j * math.pi * hertz
    mp, mpr, m13, m14, m9, m9c, m11, m1, m2 = (op[n] for n in ("MP", "MPR", "M13", "M14", "M9", "M9C", "M11",
                                                                 "M1", "M2"))
    upper, lower = op["MC1"], op["MC1B"]
    gate_drain = mp.cgd + mp.cgdol
    to_vin = (op.passives.cb + mp.gate - gate_drain + mpr.gate + m9c.drain)
    to_ground = m13.drain
    ca = m13.source + m11.drain + m1.drain
    gdiv = 1 / (sum(design.divider_units) * op.passives.unit_ohms)
    cascode = m9c.gds * m9.gds / (m9c.gm + m9c.gmb + m9c.gds + m9.gds)
    common = m13.gm + m13.gmb + m13.gds
    pair = m2.gm * design.beta / 2
    cc = op.passives.cc

    # Vcn: the diode stack in series, the gates on it, and the overlaps that move it
    overlap_b, overlap_c = m13.cgdol + max(m13.cgd, 0.0), m14.cgdol + max(m14.cgd, 0.0)
    gate_a = m13.cgs + m13.cgsol
    stack = 1 / (1 / (upper.gm + upper.gmb + upper.gds) + 1 / (lower.gm + lower.gds))
    floors = sum(op[name].gate for name in ("MA1", "MA2") if name in op.devices)
    held = op.passives.cvcn + m14.gate - overlap_c + floors + upper.cgs + upper.cgsol

    matrix = [
        [s * (cc + ca) + common + m11.gds + m1.gds, -m13.gds, -s * cc - pair, -m13.gm - s * gate_a],
        [-common, m13.gds + cascode + s * (to_vin + to_ground + gate_drain), -pair - s * gate_drain,
         m13.gm - s * overlap_b],
        [-s * cc, mp.gm - s * gate_drain, mp.gds + gdiv + s * (cload + cc + gate_drain + mp.cjd), 0j],
        [-s * gate_a, -s * overlap_b, 0j, stack + s * (held + overlap_b + overlap_c + gate_a)],
    ]
    vector = [0j, cascode + s * to_vin, mp.gm + mp.gds + s * mp.cjd, s * overlap_c]
    try:
        _, _, out, vcn = np.linalg.solve(np.array(matrix, dtype=complex), np.array(vector, dtype=complex))
    except np.linalg.LinAlgError as error:
        raise ValueError(f"{op.corner.name} {op.state}: the supply network cannot be solved ({error})") from None
    if not cmath.isfinite(out):
        raise ValueError(f"{op.corner.name} {op.state}: VOUT over VIN is not finite")
    return Supply(to_vin, to_ground, gate_drain, complex(out), complex(vcn))
