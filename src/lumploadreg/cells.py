# ==============================================================================
# cells.py   The wlreg primitive cells with their initial sizes
# ==============================================================================

from .primitives.mirror import Branch, HvMirror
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
    """Folding sinks M11 at node A and M12 at node A2, 10/20 um each, gate VBN."""
    return HvMirror(
        name="mirror_fold",
        model="sg13_hv_nmos",
        unit_width="5 um",
        unit_length="20 um",
        branches=(Branch("M11", 2, "A"), Branch("M12", 2, "A2")),
        gate="VBN",
        ring="ring_p",
    )


def ring_n() -> GuardRing:
    return mirror_top().guard()


def ring_p() -> GuardRing:
    return mirror_fold().guard()


CELLS = {
    "mirror_top": mirror_top,
    "mirror_fold": mirror_fold,
    "ring_n": ring_n,
    "ring_p": ring_p,
}
