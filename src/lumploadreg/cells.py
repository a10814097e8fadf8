# ==============================================================================
# cells.py   The wlreg cells from the sized devices
# ==============================================================================

from dataclasses import replace

from .design import Design, Sized, wlreg
from .primitives.mim import MimArray
from .primitives.pair import DiffPair, Half
from .primitives.resistor import Resistor, ResistorArray
from .primitives.ring import GuardRing
from .primitives.row import Branch, DeviceRow, mirrored
from .units import FieldError


# ------------------------------------------------------------------------------
# Rows of sized devices
# ------------------------------------------------------------------------------

def sized_row(name: str, names: tuple[str, ...], ring: str = "", design: Design | None = None,
              track_width: str = "0.3 um") -> DeviceRow:
    """The named devices of the sized wlreg in one row, each finger one unit of the row.

    Every device must share the row's model, finger width and length, and
    hold its body on the row's rail, because the row draws one unit device
    inside one guard ring.
    """
    design = design or wlreg()
    devices = [design[device] for device in names]
    first = devices[0]
    unit = first.width / first.fingers
    for device in devices:
        size = (device.model, device.width / device.fingers, device.length)
        if size != (first.model, unit, first.length):
            raise FieldError(f"cell {name}", "devices", f"{device.name} is {_size(device)}, not a finger of "
                                                        f"{_size(first)}")
    row = DeviceRow(name=name, model=first.model, unit_width=unit, unit_length=first.length,
                    branches=tuple(Branch(d.name, d.fingers, d.drain, d.gate, d.source) for d in devices),
                    ring=ring or f"ring_{name}", track_width=track_width, kit=first.kit)
    for device in devices:
        if device.bulk != row.rail:
            raise FieldError(f"cell {name}", "devices", f"{device.name} has its body on {device.bulk}, the row "
                                                        f"on {row.rail}")
    return row


def _size(device: Sized) -> str:
    return (f"{device.model} of {device.fingers} x {device.width_um / device.fingers:g}/{device.length_um:g} um")


def pass_mp(design: Design | None = None) -> DeviceRow:
    """Pass device MP and its load replica MPR, gate node B, source VIN.

    The tracks are 2 um wide, because VIN and VOUT carry the 1 mA load and
    the divider current along the whole row of 35 devices.
    """
    return sized_row("pass_mp", ("MP", "MPR"), track_width="2 um", design=design)


def pair_in(design: Design | None = None) -> DiffPair:
    """Input pair M1 (gate VREF, drain A) and M2 (gate FB, drain A2) in their own well on TAIL."""
    design = design or wlreg()
    first, second = design["M1"], design["M2"]
    for device in (first, second):
        if (device.width, device.length, device.fingers, device.source, device.bulk) != \
                (first.width, first.length, first.fingers, "TAIL", "TAIL"):
            raise FieldError("cell pair_in", "devices", f"{device.name} does not match M1 in its well on TAIL")
    return DiffPair(
        name="pair_in",
        unit_width=first.width / first.fingers,
        unit_length=first.length,
        units=first.fingers,
        first=Half(first.name, first.drain, first.gate),
        second=Half(second.name, second.drain, second.gate),
        source="TAIL",
    )


def mirror_tail(design: Design | None = None) -> DeviceRow:
    """Tail source M5 and its reference diode M5D on VBP."""
    return sized_row("mirror_tail", ("M5D", "M5"), design=design)


def mirror_fold(design: Design | None = None) -> DeviceRow:
    """Folding sinks M11 and M12 beside the sink reference MBN, the tail feed MT and the Vcp feed MFP, gate VBN."""
    return sized_row("mirror_fold", ("M11", "M12", "MBN", "MT", "MFP"), ring="ring_p", design=design)


def pair_cg(design: Design | None = None) -> DeviceRow:
    """Common-gate pair M13 (node A to node B) and M14 (node A2 to node C), gate Vcn."""
    return sized_row("pair_cg", ("M13", "M14"), design=design)


def mirror_top(design: Design | None = None) -> DeviceRow:
    """Top mirror M10 and M9, gate node C, drains to their cascodes."""
    return sized_row("mirror_top", ("M10", "M9"), ring="ring_n", design=design)


def cascode_top(design: Design | None = None) -> DeviceRow:
    """Cascodes M10C (diode at node C) and M9C (node B) of the top mirror, gate Vcp."""
    return sized_row("cascode_top", ("M10C", "M9C"), design=design)


def bias_n(design: Design | None = None) -> DeviceRow:
    """Beta multiplier diode MB1 and MB2 of four units over RB at NRB."""
    return sized_row("bias_n", ("MB1", "MB2"), design=design)


def bias_p(design: Design | None = None) -> DeviceRow:
    """Beta multiplier diode MB3 and output MB4, and the feeds MFN of VBN and MFC of Vcn."""
    return sized_row("bias_p", ("MB3", "MB4", "MFN", "MFC"), design=design)


def startup_n(design: Design | None = None) -> DeviceRow:
    """Pull-down MS3 of node X from the bias, and the injector MS2 from node X into NBP."""
    return sized_row("startup_n", ("MS3", "MS2"), design=design)


def startup_p(design: Design | None = None) -> DeviceRow:
    """Pull-up MS1 of node X, gate Vcn."""
    return sized_row("startup_p", ("MS1",), design=design)


def floor_ff(design: Design | None = None) -> DeviceRow:
    """Floors MA1 of node A and MA2 of node A2 from VIN, gate Vcn, and the antiparallel diodes MD1 and MD2
    between NFF and FB."""
    return sized_row("floor_ff", ("MA1", "MA2", "MD1", "MD2"), design=design)


def stack_vcn(design: Design | None = None) -> DeviceRow:
    """Diode stack MC1 over MC1B that sets Vcn."""
    return sized_row("stack_vcn", ("MC1", "MC1B"), design=design)


def stack_vcp(design: Design | None = None) -> DeviceRow:
    """Diode MC2 that sets Vcp under VIN."""
    return sized_row("stack_vcp", ("MC2",), design=design)


def rdiv(design: Design | None = None) -> ResistorArray:
    """Divider R1 from VOUT to FB over R2 to VSS, 13 and 12 units of about 10 kOhm in the sized wlreg."""
    upper, lower = (design or wlreg()).divider_units
    return ResistorArray(
        name="rdiv",
        unit_width="0.5 um",
        unit_length="19.2 um",
        resistors=(Resistor("R1", upper, "VOUT", "FB"), Resistor("R2", lower, "FB", "VSS")),
    )


def rbias(design: Design | None = None) -> ResistorArray:
    """RB of the beta multiplier from NRB to VSS and the replica limit RREP from RR to VBN, in units of rdiv."""
    design = design or wlreg()
    return replace(rdiv(design), name="rbias", resistors=(Resistor("RB", design.bias_units, "NRB", "VSS"),
                                                    Resistor("RREP", design.replica_units, "RR", "VBN")), ring="")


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


def cvcn() -> MimArray:
    """Cvcn of 2 x 2 units of 18.195 um, 2.0002 pF, top plate on Vcn, bottom plate on VSS.

    18.195 um is the smallest square unit on the grid that takes the four
    units to the 2 pF that Vcn is sized for.  One grid step less falls under it.
    """
    return replace(ccomp(), name="cvcn", unit_width="18.195 um", unit_length="18.195 um", columns=2, rows=2,
                   top="VCN", bottom="VSS")


def cff(design: Design | None = None) -> MimArray:
    """Cff of the design's count of ccomp units, top plate on NFF, bottom plate on SENSE.

    NFF is joined to FB only by the diodes of floor_ff, so small signals do
    not reach FB through it.  The bottom plate goes on SENSE, as in ccomp.
    """
    units = (design or wlreg()).cff_units
    if units < 2 or units % 2:
        raise FieldError("cell cff", "units", f"{units} ccomp units do not fill two columns")
    return replace(ccomp(), name="cff", columns=2, rows=units // 2, top="NFF")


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
# units, to a string of three resistors, to the smallest and a
# rectangular MIM unit, to a chain of branches on three gates, to a lone
# device off the rail and to stacks on their own sources, so that sign-off
# sees every arrangement the regulator may ask for.  The mirrors start from
# the first sizes of the top mirror and the folding sinks, the pairs from
# the first input pair, which the unit tests also use as fixed sizes.

def first_top() -> DeviceRow:
    return DeviceRow(name="top_p", model="sg13_hv_pmos", unit_width="5 um", unit_length="4 um",
                     branches=mirrored("C", "VIN", ("M10", 2, "C"), ("M9", 2, "B")), ring="ring_top_p")


def first_fold() -> DeviceRow:
    return DeviceRow(name="fold_n", model="sg13_hv_nmos", unit_width="5 um", unit_length="10 um",
                     branches=mirrored("VBN", "VSS", ("M11", 2, "A"), ("M12", 2, "A2")), ring="ring_fold_n")


def first_pair() -> DiffPair:
    return DiffPair(name="pair", unit_width="4 um", unit_length="10 um", units=4, first=Half("M1", "A", "VREF"),
                    second=Half("M2", "A2", "FB"), source="TAIL")


def mirror_min_n() -> DeviceRow:
    return replace(first_fold(), name="mirror_min_n", unit_width="0.3 um", unit_length="0.45 um",
                   ring="ring_min_n")


def mirror_min_p() -> DeviceRow:
    return replace(first_top(), name="mirror_min_p", unit_width="0.3 um", unit_length="0.4 um",
                   ring="ring_min_p")


def mirror_ratio3() -> DeviceRow:
    return replace(first_top(), name="mirror_ratio3", unit_width="2.5 um", unit_length="1 um",
                   branches=mirrored("C", "VIN", ("M10", 1, "C"), ("M9", 3, "B")), dummies=2, ring="ring_ratio3")


def mirror_three() -> DeviceRow:
    return replace(first_fold(), name="mirror_three", unit_width="1.23 um", unit_length="0.93 um",
                   branches=mirrored("VBN", "VSS", ("MA", 2, "A"), ("MB", 4, "B"), ("MC", 2, "C")),
                   ring="ring_three")


def mirror_diode_n() -> DeviceRow:
    return replace(first_fold(), name="mirror_diode_n", unit_width="3 um", unit_length="2 um",
                   branches=mirrored("G", "VSS", ("MA", 1, "G"), ("MB", 2, "B")),
                   ring="ring_diode_n")


def mirror_single() -> DeviceRow:
    return replace(first_top(), name="mirror_single", unit_width="0.3 um", unit_length="0.4 um",
                   branches=mirrored("C", "VIN", ("MD", 1, "C")), ring="ring_single")


def mirror_series() -> DeviceRow:
    """Sinks of 10/20 um each, every 20 um channel two 5/10 um devices in series."""
    return replace(first_fold(), name="mirror_series", series=2, ring="ring_series")


def mirror_stack3() -> DeviceRow:
    return replace(first_top(), name="mirror_stack3", unit_width="1 um", unit_length="0.4 um",
                   branches=mirrored("C", "VIN", ("MD", 2, "C"), ("MO", 2, "B")), series=3,
                   ring="ring_stack3")


def row_chain_n() -> DeviceRow:
    """Smallest nmos units in a chain: MA's source is MB's drain, and MC's gate is MB's drain as well."""
    return DeviceRow(name="row_chain_n", model="sg13_hv_nmos", unit_width="0.3 um", unit_length="0.45 um",
                     branches=(Branch("MA", 1, "T", "T", "M"), Branch("MB", 2, "M", "G", "VSS"),
                               Branch("MC", 1, "D", "M", "VSS")), ring="ring_chain_n")


def row_single_p() -> DeviceRow:
    """One pmos device of the largest unit with its source off the rail."""
    return DeviceRow(name="row_single_p", model="sg13_hv_pmos", unit_width="10 um", unit_length="10 um",
                     branches=(Branch("MA", 1, "D", "G", "S"),), ring="ring_single_p")


def row_stack_n() -> DeviceRow:
    """Stacks of two on two gates, one stack on its own source and one on the rail, two dummies at each end."""
    return DeviceRow(name="row_stack_n", model="sg13_hv_nmos", unit_width="1 um", unit_length="1 um",
                     branches=(Branch("MA", 2, "A", "GA", "S"), Branch("MB", 2, "B", "GB", "VSS")),
                     dummies=2, series=2, ring="ring_stack_n")


def pair_min() -> DiffPair:
    return replace(first_pair(), name="pair_min", unit_width="0.3 um", unit_length="0.4 um", ring="")


def pair_eight() -> DiffPair:
    return replace(first_pair(), name="pair_eight", unit_width="2 um", unit_length="1 um", units=8, dummies=2,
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
    "pass_mp": pass_mp,
    "pair_in": pair_in,
    "mirror_tail": mirror_tail,
    "mirror_fold": mirror_fold,
    "pair_cg": pair_cg,
    "mirror_top": mirror_top,
    "cascode_top": cascode_top,
    "bias_n": bias_n,
    "bias_p": bias_p,
    "startup_n": startup_n,
    "startup_p": startup_p,
    "floor_ff": floor_ff,
    "stack_vcn": stack_vcn,
    "stack_vcp": stack_vcp,
    "ring_n": ring_n,
    "ring_p": ring_p,
    "rdiv": rdiv,
    "rbias": rbias,
    "ccomp": ccomp,
    "cbyp": cbyp,
    "cvcn": cvcn,
    "cff": cff,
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
    "row_chain_n": row_chain_n,
    "row_single_p": row_single_p,
    "row_stack_n": row_stack_n,
}
