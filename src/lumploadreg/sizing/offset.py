# ==============================================================================
# offset.py   Random VOUT offset of wlreg from the kit's mismatch
# ==============================================================================

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..cells import rdiv
from ..design import Design
from ..primitives.resistor import ResistorArray
from ..units import finite
from .operating import Operating
from .spice import SpiceError, run

KIT = "ihp-sg13g2"
CHANNELS = ("nmos", "pmos")
SIGMAS = 3.0

# model files under the kit's ngspice models folder
MOS_VALUES = "sg13g2_moshv_mismatch.lib"
MOS_FORMS = "sg13g2_moshv_mod_mismatch.lib"
RESISTORS = "resistors_mod_mismatch.lib"

# Draws as the kit applies them, spaces dropped.  agauss(nom, avar, sigma) is
# nom plus a draw of standard deviation avar / sigma (ngspice manual,
# Statistical circuit analysis, Using random param(eters)), and sigma is 1
# while mm_ok is 1, so every avar below is a one-sigma value.
ENABLED = "(mm_ok!=1?0:1)"
MOS_FORM = {
    "delvto": "agauss(0,sg13g2_hv_{channel}_delvto_mm/sqrt(m*l*w*1e12)," + ENABLED + ")",
    "factuo": "agauss(1,sg13g2_hv_{channel}_factuo_mm/sqrt(m*l*w*1e12)," + ENABLED + ")",
    "w": "agauss(w,sg13g2_hv_{channel}_dw_mm," + ENABLED + ")",
    "l": "agauss(l,sg13g2_hv_{channel}_dl_mm," + ENABLED + ")",
}
MOS_KEYS = {"delvto": "delvto", "factuo": "factuo", "w": "dw", "l": "dl"}

# a plain SPICE number, such as 0.007, 3e-9 or 3n
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnumk]?)")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
PARAM = re.compile(r"^\s*\.param\s+([A-Za-z_]\w*)\s*=\s*(.*?)\s*$", re.M | re.I)
ASSIGNED = re.compile(r"\b(delvto|factuo|w|l)\s*=\s*'([^']*)'")

# the rppd draws, as nominal and relative sigma of gauss()
DRAW = re.compile(r"gauss\(([^,()]+),([^,()]+),(\(mm_ok!=1\?0:1\))\)")

# units of the divider unit measured in one run, each with its own draws
UNITS = 1000
SEED = 1
UNIT_VOLTS = 0.1


class MismatchError(ValueError):
    """A mismatch parameter of the kit is missing or unreadable, or an offset figure is not a number."""


def _number(text: str, where: str) -> float:
    match = NUMBER.fullmatch(text.strip())
    value = float(match.group(1)) * SCALE[match.group(2)] if match else math.nan
    if not math.isfinite(value) or not value > 0:
        raise MismatchError(f"{where} = {text.strip()!r} is not a positive number such as 0.007 or 3e-9")
    return value


def _read(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as error:
        raise MismatchError(f"{path}: the model file cannot be read ({error.strerror or error})") from None


def _squeeze(text: str) -> str:
    return re.sub(r"\s+", "", text)


def models(kit: str = KIT) -> Path:
    """The ngspice models folder of a kit under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MismatchError("PDK_ROOT is not set")
    return Path(root) / kit / "libs.tech" / "ngspice" / "models"


# ------------------------------------------------------------------------------
# MOS mismatch
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class MosMismatch:
    """Local mismatch of one hv device type, as the kit draws it per instance.

    vth is in V um and factor in um, each divided by the square root of the
    device area in um^2 (total width times length, m = 1).  width and length
    are absolute one-sigma draws of the total w and of l, in m.
    """

    channel: str
    vth: float
    factor: float
    width: float
    length: float

    def __post_init__(self):
        for name in ("vth", "factor", "width", "length"):
            value = getattr(self, name)
            if not finite(value) or not value > 0:
                raise MismatchError(f"{self.channel} mismatch: {name} {value!r} is not a positive number")

    def vth_sigma(self, width_um: float, length_um: float) -> float:
        """One-sigma threshold shift of one device, in V."""
        return self.vth / math.sqrt(_area(width_um, length_um))

    def factor_sigma(self, width_um: float, length_um: float) -> float:
        """One-sigma relative shift of one device's current factor, mobility, W and L together.

        The drain current is taken as proportional to factuo W / L.  The w and
        l draws are one per instance and do not shrink with the area, so on
        a short device the l draw outweighs the mobility draw.  At 60 / 2 um
        the kit's pmos current moves by 1.15 times -dL / L, so this part is
        about 15 % low there.
        """
        mobility = self.factor / math.sqrt(_area(width_um, length_um))
        return math.sqrt(mobility ** 2 + (self.width / (width_um * 1e-6)) ** 2
                         + (self.length / (length_um * 1e-6)) ** 2)


def _area(width_um: float, length_um: float) -> float:
    if not (finite(width_um) and finite(length_um) and width_um > 0 and length_um > 0):
        raise MismatchError(f"device of {width_um!r} by {length_um!r} um has no area")
    return width_um * length_um


def mos_mismatch(folder: Path) -> dict[str, MosMismatch]:
    """Both hv device types' mismatch from the kit's values, checked against the form that applies them."""
    values_path, forms_path = folder / MOS_VALUES, folder / MOS_FORMS
    text = _read(values_path)
    given: dict[str, str] = {}
    for name, value in PARAM.findall(text):
        if name.lower() in given:
            raise MismatchError(f"{values_path}: {name} is given twice")
        given[name.lower()] = value

    forms = _read(forms_path)
    assigned = [(key, _squeeze(expression)) for key, expression in ASSIGNED.findall(forms)]
    found = {}
    for channel in CHANNELS:
        numbers = {}
        for parameter, key in MOS_KEYS.items():
            name = f"sg13g2_hv_{channel}_{key}_mm"
            if name not in given:
                raise MismatchError(f"{values_path}: {name} is missing")
            numbers[key] = _number(given[name], f"{values_path}: {name}")

            # every draw of this parameter must have the form the offset assumes
            expected = MOS_FORM[parameter].format(channel=channel)
            uses = [expression for assigned_key, expression in assigned
                    if assigned_key == parameter and name in expression]
            if not uses:
                raise MismatchError(f"{forms_path}: {parameter} of sg13_hv_{channel} never draws {name}")
            for expression in uses:
                if expression != expected:
                    raise MismatchError(f"{forms_path}: {parameter} of sg13_hv_{channel} is drawn as "
                                        f"{expression!r}, not as {expected!r}")
        found[channel] = MosMismatch(channel, numbers["delvto"], numbers["factuo"], numbers["dw"], numbers["dl"])
    return found


# ------------------------------------------------------------------------------
# Resistor mismatch
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ResistorMismatch:
    """Local mismatch of the rppd body in the R3 CMC model, with sw_mman = 1.

    sheet is the one-sigma sheet resistance shift in % um, width and length
    the one-sigma line width and length shifts in um um^0.5, and draw the
    one-sigma of the kit's nsmm draws.
    """

    sheet: float
    width: float
    length: float
    draw: float

    def __post_init__(self):
        for name in ("sheet", "width", "length", "draw"):
            value = getattr(self, name)
            if not finite(value) or not value > 0:
                raise MismatchError(f"rppd mismatch: {name} {value!r} is not a positive number")

    def unit_sigma(self, width_um: float, length_um: float, body: float = 1.0) -> float:
        """Relative one-sigma of one unit's resistance.

        The R3 CMC model (local mismatch with sw_mman = 1) multiplies the
        sheet resistance by exp(0.01 nsmm_rsh smm_rsh / sqrt(W L)), widens
        the body by nsmm_w smm_w / sqrt(L) and lengthens it by
        nsmm_l smm_l / sqrt(W), with W and L in um.  The heads carry no
        draw, so the spread scales with the body's share of the resistance.
        """
        if not finite(body) or not 0 < body <= 1:
            raise MismatchError(f"rppd body share {body!r} is not between 0 and 1")
        area = _area(width_um, length_um)
        sheet = self.sheet * 0.01 / math.sqrt(area)
        width = self.width / math.sqrt(length_um) / width_um
        length = self.length / math.sqrt(width_um) / length_um
        return self.draw * body * math.sqrt(sheet ** 2 + width ** 2 + length ** 2)


def resistor_mismatch(folder: Path) -> ResistorMismatch:
    """The rppd body's mismatch from the kit's mismatch subcircuit."""
    path = folder / RESISTORS
    text = _read(path)
    block = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends\s+rppd\b", text, re.M | re.S | re.I)
    if not block:
        raise MismatchError(f"{path}: no subcircuit rppd")
    body = re.sub(r";[^\n]*", "", block.group(1))

    if not re.search(r"\bsw_mman\s*=\s*1\b", body):
        raise MismatchError(f"{path}: rppd does not set sw_mman=1")
    numbers = {}
    for key in ("smm_rsh", "smm_w", "smm_l"):
        values = re.findall(rf"\b{key}\s*=\s*(\S+)", body)
        if len(values) != 1:
            raise MismatchError(f"{path}: rppd gives {key} {len(values)} times, expected once")
        numbers[key] = _number(values[0], f"{path}: {key}")

    # Each nsmm draw must be one gauss() of the same one-sigma, nominal times
    # relative sigma.  A nominal of 1 shifts every unit alike, which cancels
    # in the divider ratio.
    draws = []
    for key in ("nsmm_rsh", "nsmm_w", "nsmm_l"):
        values = re.findall(rf"\b{key}\s*=\s*'([^']*)'", body)
        if len(values) != 1:
            raise MismatchError(f"{path}: rppd draws {key} {len(values)} times, expected once")
        match = DRAW.fullmatch(_squeeze(values[0]))
        if not match:
            raise MismatchError(f"{path}: {key} = {values[0]!r} is not gauss(nominal, sigma, {ENABLED})")
        draws.append(_number(match.group(1), f"{path}: {key} nominal")
                     * _number(match.group(2), f"{path}: {key} sigma"))
    if max(draws) - min(draws) > 1e-12 * max(draws):
        raise MismatchError(f"{path}: the nsmm draws of rppd differ in sigma ({draws})")
    return ResistorMismatch(numbers["smm_rsh"], numbers["smm_w"], numbers["smm_l"], draws[0])


def body_share(array: ResistorArray) -> float:
    """Share of one unit's nominal resistance that lies in its body, by the kit's PCell formula."""
    kit = array.kit
    width, length = array.unit_width.to("um").magnitude, array.unit_length.to("um").magnitude
    lwd = kit.number("rppdG2_lwd", "non-negative") * 1e6
    body = kit.number("rppdG2_rspec") * length / (width + lwd)
    return body / kit.resistance("rppd", width, length)


def measured_unit(array: ResistorArray | None = None, count: int = UNITS, seed: int = SEED) -> float:
    """Relative one-sigma of one divider unit, measured in one ngspice run of the kit's mismatch model.

    count units, each drawn on its own, stand at 0.1 V at 27 C and typical
    sheet resistance.  Units that share a draw would print equal values, so
    the run fails unless every unit differs.
    """
    array = array or rdiv()
    if count < 2:
        raise MismatchError(f"{count} units give no spread")
    width, length = array.unit_width.to("um").magnitude, array.unit_length.to("um").magnitude
    lines = ["wlreg rppd unit mismatch", ".lib cornerRES.lib res_typ_mismatch", ".temp 27"]
    for k in range(count):
        lines += [f"V{k} u{k} 0 {UNIT_VOLTS:g}", f"XR{k} u{k} 0 0 rppd w={width:g}u l={length:g}u b=0"]
    names = [f"r{k}" for k in range(count)]

    # the seed takes effect once the deck is parsed again
    lines += [".control", "set num_threads=1", "set numdgt=12", f"setseed {seed}", "reset", "op"]
    lines += [f"let r{k} = {UNIT_VOLTS:g} / abs(i(v{k}))" for k in range(count)]
    lines += [f"print {' '.join(names[i:i + 8])}" for i in range(0, count, 8)]
    lines += [".endc", ".end", ""]
    values = list(run("\n".join(lines), names).values())

    if len(set(values)) != count:
        raise SpiceError(f"rppd mismatch: only {len(set(values))} of {count} units differ, the draws are shared")
    return float(np.std(values, ddof=1) / np.mean(values))


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    """The kit's mismatch of both hv device types and of one divider unit."""

    nmos: MosMismatch
    pmos: MosMismatch
    resistor: ResistorMismatch
    unit: float

    def __post_init__(self):
        if not finite(self.unit) or not self.unit > 0:
            raise MismatchError(f"divider unit sigma {self.unit!r} is not a positive number")

    def device(self, channel: str) -> MosMismatch:
        if channel not in ("n", "p"):
            raise MismatchError(f"channel {channel!r} is neither n nor p")
        return self.nmos if channel == "n" else self.pmos


def kit_parameters(folder: Path | None = None, array: ResistorArray | None = None) -> Parameters:
    """Mismatch of the kit's model files, the divider unit by the R3 CMC formula.

    The formula agrees with measured_unit() on the kit's model, 0.654 %
    against 0.641 to 0.660 % over three seeds of 1000 units.
    """
    folder = models() if folder is None else Path(folder)
    array = array or rdiv()
    mos = mos_mismatch(folder)
    resistor = resistor_mismatch(folder)
    width, length = array.unit_width.to("um").magnitude, array.unit_length.to("um").magnitude

    # the model's body is wider than drawn by the PCell's line width delta
    lwd = array.kit.number("rppdG2_lwd", "non-negative") * 1e6
    unit = resistor.unit_sigma(width + lwd, length, body_share(array))
    return Parameters(mos["nmos"], mos["pmos"], resistor, unit)


# ------------------------------------------------------------------------------
# Offset at one operating point
# ------------------------------------------------------------------------------

# Matched groups and how each reaches the input of the pair.  Left out, as
# they act on both halves alike:
#   M5              the tail current splits equally into M1 and M2
#   M5D, MT         set VBP, the gate of the one tail device
#   MBN, MFN        set VBN, which M11 and M12 share
#   MPR             feeds MBN, so it scales both sinks and the tail together
#   MC1, MC1B, MFC  set Vcn, which M13 and M14 share
#   MC2, MFP        set Vcp, which M9C and M10C share
#   MB1 to MB4, RB  set the bias current of every branch alike
#   MS1 to MS3      form the start-up branch, which is off in the regulating state
#   MP              has no partner; its threshold moves node B, whose cascoded
#                   conductance of a few nS turns 1 mV into well under 1 uV
GROUPS = (
    ("pair M1/M2", "input", ("M1", "M2")),
    ("sinks M11/M12", "current", ("M11", "M12")),
    ("top mirror M9/M10", "current", ("M9", "M10")),
    ("common gates M13/M14", "cascode", ("M13", "M14")),
    ("cascodes M9C/M10C", "cascode", ("M9C", "M10C")),
)
DIVIDER = "divider R1/R2"


@dataclass(frozen=True)
class Offset:
    """3-sigma VOUT offset of one state at one corner, per matched group and in total, in volt.

    paths splits each group into its threshold and current factor parts.
    """

    corner: str
    load: float
    groups: dict[str, float]
    total: float
    paths: dict[str, float] = field(default_factory=dict)

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise MismatchError(f"offset: corner {self.corner!r} is not a name")
        if not finite(self.load) or self.load < 0:
            raise MismatchError(f"offset at {self.corner}: load {self.load!r} is not a current")
        if not self.groups:
            raise MismatchError(f"offset at {self.corner}: no group is given")
        for name, value in {**self.groups, **self.paths, "total": self.total}.items():
            if not finite(value) or value < 0:
                raise MismatchError(f"offset at {self.corner}, {self.load * 1e3:g} mA: {name} {value!r} V "
                                    f"is not a number")


def _figures(operating: Operating, name: str):
    if name not in operating.devices:
        raise MismatchError(f"offset at {operating.corner.name}, {operating.state}: no figures of {name}")
    return operating.devices[name]


def _conductance(design: Design, operating: Operating, cascode: str) -> float:
    """Output conductance of every other device whose drain sits on the cascode's source."""
    node = design[cascode].source
    return sum(_figures(operating, d.name).gds for d in design.devices if d.name != cascode and d.drain == node)


def _paths(design: Design, operating: Operating, parameters: Parameters) -> dict[tuple[str, str], float]:
    """One-sigma input-referred offset of every group's threshold and current factor paths, in V."""
    m1, m2 = _figures(operating, "M1"), _figures(operating, "M2")

    # a differential input v moves I1 - I2 by the mean gm times v
    gm = (m1.gm + m2.gm) / 2
    if not finite(gm) or not gm > 0:
        raise MismatchError(f"offset at {operating.corner.name}, {operating.state}: pair gm {gm!r} is not positive")

    found = {}
    for group, kind, names in GROUPS:
        threshold, factor = [], []
        for name in names:
            device, figures = design[name], _figures(operating, name)
            mismatch = parameters.device(device.channel)
            vth = mismatch.vth_sigma(device.width_um, device.length_um)
            relative = mismatch.factor_sigma(device.width_um, device.length_um)
            if kind == "input":
                threshold.append(vth)
                factor.append(figures.current * relative / gm)
            elif kind == "current":
                # the pair supplies the difference of the two currents at balance
                threshold.append(figures.gm * vth / gm)
                factor.append(figures.current * relative / gm)
            else:
                # the source node follows the gate-source shift at the cascode's
                # fixed current and moves the current of the drains on it
                follow = figures.gm / (figures.gm + figures.gmb + figures.gds)
                conductance = _conductance(design, operating, name)
                threshold.append(follow * vth * conductance / gm)
                factor.append(follow * figures.current / figures.gm * relative * conductance / gm)
        found[(group, "threshold")] = math.hypot(*threshold)
        found[(group, "current factor")] = math.hypot(*factor)
    return found


def offset(design: Design, operating: Operating, parameters: Parameters) -> Offset:
    """3-sigma VOUT offset of one operating point from every matched group and the divider.

    Each group is referred to the pair's input, then to VOUT through the
    divider ratio.  Over the locked corners with the kit's values, the
    sinks, the top mirror and the divider give 10 to 23 mV each.  The common
    gates give 0.02 to 0.03 mV at no load and up to 1.0 mV at 1 mA
    (sf_hot_highvin, where M11 sits 64 mV above its saturation voltage), and
    the cascodes of the top mirror 0.15 to 0.37 mV, both negligible against
    totals of 22.6 to 28.3 mV.
    """
    beta = design.beta
    if not 0 < beta < 1:
        raise MismatchError(f"divider ratio {beta!r} is not between 0 and 1")
    paths = {f"{group}, {part}": SIGMAS * sigma / beta
             for (group, part), sigma in _paths(design, operating, parameters).items()}

    # VOUT = VREF / beta, and beta = R2 / (R1 + R2) of independent units
    upper, lower = design.divider_units
    vout = design.vout.to("V").magnitude
    paths[DIVIDER] = SIGMAS * vout * (1 - beta) * parameters.unit * math.sqrt(1 / upper + 1 / lower)

    groups = {group: math.hypot(paths[f"{group}, threshold"], paths[f"{group}, current factor"])
              for group, _, _ in GROUPS}
    groups[DIVIDER] = paths[DIVIDER]
    total = math.sqrt(sum(value ** 2 for value in groups.values()))
    return Offset(operating.corner.name, operating.load, groups, total, paths)
