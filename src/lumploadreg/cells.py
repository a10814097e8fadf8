# ==============================================================================
# cells.py   The wlreg primitive cells with their initial sizes
# ==============================================================================

from dataclasses import replace

from .primitives.mim import MimArray
from .primitives.mirror import Branch, HvMirror
from .primitives.pair import DiffPair, Half
from .primitives.resistor import Resistor, ResistorArray
from .primitives.ring import GuardRing


def mirror_top() -> HvMirror:
    """M10 diode at node C and M9 driving node B, 10/4 um each."""
    return HvMirror(
        name="mirror_top",
        model="sg13_hv_pmos",
        unit_width="5 um",
        unit_length="4 um",
        branches=(Branch("M10", 2, "C"), Branch("M9", 2, "B")),
        gate="C",
        diode="M10",
        ring="ring_n",
    )


def mirror_fold() -> HvMirror:
    """Folding sinks M11 at node A and M12 at node A2, 10/10 um each, gate VBN."""
    return HvMirror(
        name="mirror_fold",
        model="sg13_hv_nmos",
        unit_width="5 um",
        unit_length="10 um",
        branches=(Branch("M11", 2, "A"), Branch("M12", 2, "A2")),
        gate="VBN",
        ring="ring_p",
    )


def pair_in() -> DiffPair:
    """Input pair M1 (gate VREF, drain A) and M2 (gate FB, drain A2), 16/10 um each, four units of 4/10."""
    return DiffPair(
        name="pair_in",
        unit_width="4 um",
        unit_length="10 um",
        units=4,
        first=Half("M1", "A", "VREF"),
        second=Half("M2", "A2", "FB"),
        source="TAIL",
    )


def rdiv() -> ResistorArray:
    """Divider R1 of 13 units from VOUT to FB over R2 of 12 units to VSS, units of about 10 kOhm."""
    return ResistorArray(
        name="rdiv",
        unit_width="0.5 um",
        unit_length="19.2 um",
        resistors=(Resistor("R1", 13, "VOUT", "FB"), Resistor("R2", 12, "FB", "VSS")),
    )


def rbias() -> ResistorArray:
    """RB of the beta multiplier, 10 units of rdiv's size from NRB to VSS."""
    return replace(rdiv(), name="rbias", resistors=(Resistor("RB", 10, "NRB", "VSS"),), ring="")


def ccomp() -> MimArray:
    """Cc of 2 x 2 units of 20 um, 2.42 pF, top plate on node A, bottom plate on SENSE.

    2.42 pF keeps Cc inside 2 to 3 pF at the cap corners (0.9 and 1.1 of
    typical). The bottom plate carries the larger parasitic to the substrate,
    so it goes on SENSE, which is VOUT on 50 pF, and not on the folding node A.
    """
    return MimArray(
        name="ccomp",
        unit_width="20 um",
        unit_length="20 um",
        columns=2,
        rows=2,
        top="A",
        bottom="SENSE",
    )


def cbyp() -> MimArray:
    """Cb of 1 x 2 units of 9.935 um, top plate on node B, bottom plate on VIN.

    9.935 um is the largest square unit on the grid that keeps the pair at or
    under 0.3 pF, at 299.89 fF. One more grid step takes it over.
    """
    return MimArray(
        name="cbyp",
        unit_width="9.935 um",
        unit_length="9.935 um",
        columns=1,
        rows=2,
        top="B",
        bottom="VIN",
    )


def ring_n() -> GuardRing:
    return mirror_top().guard()


def ring_p() -> GuardRing:
    return mirror_fold().guard()


# ------------------------------------------------------------------------------
# Generator corner sizes
# ------------------------------------------------------------------------------
# Not part of wlreg.  They take the generators to the kit's smallest
# devices, to a 1:3 ratio, to three branches, to an nmos diode, to a lone
# diode unit, to channels longer than one device may be, to a pair of eight
# units, to a string of three resistors and to the smallest and a
# rectangular MIM unit, so that sign-off sees every arrangement the
# regulator may ask for.

def mirror_min_n() -> HvMirror:
    return replace(mirror_fold(), name="mirror_min_n", unit_width="0.3 um", unit_length="0.45 um",
                   ring="ring_min_n")


def mirror_min_p() -> HvMirror:
    return replace(mirror_top(), name="mirror_min_p", unit_width="0.3 um", unit_length="0.4 um",
                   ring="ring_min_p")


def mirror_ratio3() -> HvMirror:
    return replace(mirror_top(), name="mirror_ratio3", unit_width="2.5 um", unit_length="1 um",
                   branches=(Branch("M10", 1, "C"), Branch("M9", 3, "B")), dummies=2, ring="ring_ratio3")


def mirror_three() -> HvMirror:
    return replace(mirror_fold(), name="mirror_three", unit_width="1.23 um", unit_length="0.93 um",
                   branches=(Branch("MA", 2, "A"), Branch("MB", 4, "B"), Branch("MC", 2, "C")),
                   ring="ring_three")


def mirror_diode_n() -> HvMirror:
    return replace(mirror_fold(), name="mirror_diode_n", unit_width="3 um", unit_length="2 um",
                   branches=(Branch("MA", 1, "G"), Branch("MB", 2, "B")), gate="G", diode="MA",
                   ring="ring_diode_n")


def mirror_single() -> HvMirror:
    return replace(mirror_top(), name="mirror_single", unit_width="0.3 um", unit_length="0.4 um",
                   branches=(Branch("MD", 1, "C"),), diode="MD", ring="ring_single")


def mirror_series() -> HvMirror:
    """Sinks of 10/20 um each, every 20 um channel two 5/10 um devices in series."""
    return replace(mirror_fold(), name="mirror_series", series=2, ring="ring_series")


def mirror_stack3() -> HvMirror:
    return replace(mirror_top(), name="mirror_stack3", unit_width="1 um", unit_length="0.4 um",
                   branches=(Branch("MD", 2, "C"), Branch("MO", 2, "B")), diode="MD", series=3,
                   ring="ring_stack3")


def pair_min() -> DiffPair:
    return replace(pair_in(), name="pair_min", unit_width="0.3 um", unit_length="0.4 um", ring="")


def pair_eight() -> DiffPair:
    return replace(pair_in(), name="pair_eight", unit_width="2 um", unit_length="1 um", units=8, dummies=2,
                   ring="")


def rarray_min() -> ResistorArray:
    return replace(rdiv(), name="rarray_min", unit_width="0.5 um", unit_length="0.5 um",
                   resistors=(Resistor("RA", 2, "T", "M"), Resistor("RB", 2, "M", "VSS")), ring="")


def rarray_three() -> ResistorArray:
    """A lone odd unit in the middle of a string of three resistors."""
    return replace(rdiv(), name="rarray_three", unit_width="1 um", unit_length="5 um",
                   resistors=(Resistor("RA", 1, "T", "M1"), Resistor("RB", 4, "M1", "M2"),
                              Resistor("RC", 6, "M2", "VSS")), ring="")


def mim_min() -> MimArray:
    """The kit's 1.14 um MIM side, one side 1.15 um to reach the 1.3 um^2 of MIM.f."""
    return replace(ccomp(), name="mim_min", unit_width="1.14 um", unit_length="1.15 um", columns=2, rows=1,
                   top="T", bottom="M")


def mim_grid() -> MimArray:
    return replace(ccomp(), name="mim_grid", unit_width="5 um", unit_length="8 um", columns=3, rows=2,
                   top="T", bottom="M")


CELLS = {
    "mirror_top": mirror_top,
    "mirror_fold": mirror_fold,
    "ring_n": ring_n,
    "ring_p": ring_p,
    "pair_in": pair_in,
    "rdiv": rdiv,
    "rbias": rbias,
    "ccomp": ccomp,
    "cbyp": cbyp,
}

SIZES = {
    "mirror_min_n": mirror_min_n,
    "mirror_min_p": mirror_min_p,
    "mirror_ratio3": mirror_ratio3,
    "mirror_three": mirror_three,
    "mirror_diode_n": mirror_diode_n,
    "mirror_single": mirror_single,
    "mirror_series": mirror_series,
    "mirror_stack3": mirror_stack3,
    "pair_min": pair_min,
    "pair_eight": pair_eight,
    "rarray_min": rarray_min,
    "rarray_three": rarray_three,
    "mim_min": mim_min,
    "mim_grid": mim_grid,
}
