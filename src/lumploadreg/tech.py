# ==============================================================================
# tech.py   SG13G2 layers, rules and device PCells from the kit
# ==============================================================================

import json
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import klayout.db as db

SUPPORTED = ("ihp-sg13g2",)

# device PCells and their kit models
DEVICES = {
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
}
RESISTORS = {
    "rppd": "rppd",
}
CAPACITORS = {
    "cap_cmim": "cmim",
}

# a PCell length parameter, such as 0.45u, or 1m for a millimetre
MICRONS = re.compile(r"([0-9]+(?:\.[0-9]*)?)(u|m)")
SCALE_UM = {"u": 1.0, "m": 1000.0}

# a plain number of the kit's technology file, such as 260.0, 35e-6 or 0.006u
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnumk]?)")
SCALE_SI = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class KitError(RuntimeError):
    """The process kit is missing, unsupported or unreadable."""


@dataclass(frozen=True)
class DeviceRange:
    """Finger width and length that the kit documents for one device, in um."""

    min_width: float
    max_width: float
    min_length: float
    max_length: float


@dataclass(frozen=True)
class DeviceOutline:
    """Drawn extent of one single-finger device, in nm from its origin."""

    active: db.Box
    strips: tuple[db.Box, db.Box]
    gate: db.Box
    oxide: db.Box
    implant: db.Box | None
    extent: db.Box


@dataclass(frozen=True)
class CapacitorRange:
    """Capacitance of one unit that the kit documents for a capacitor model, in farad."""

    minimum: float
    maximum: float


@dataclass(frozen=True)
class CapacitorOutline:
    """Drawn extent of one MIM capacitor unit, in nm from its origin."""

    body: db.Box
    bottom: db.Box
    top: db.Box
    extent: db.Box


@dataclass(frozen=True)
class ResistorOutline:
    """Drawn extent of one straight resistor unit, in nm from its origin."""

    body: db.Box
    heads: tuple[db.Box, db.Box]
    extent: db.Box


class Kit:
    """Layers, rules and PCells of one process kit under PDK_ROOT."""

    def __init__(self, name: str, root: Path):
        if name not in SUPPORTED:
            raise KitError(f"kit {name!r} is not supported; lumploadreg draws for {', '.join(SUPPORTED)}")
        self.name = name
        self.root = root / name
        self.klayout = self.root / "libs.tech" / "klayout"
        properties = self.klayout / "tech" / "sg13g2.lyp"
        rules = self.klayout / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
        for path in (properties, rules):
            if not path.is_file():
                raise KitError(f"kit {name!r}: {path} is missing")
        self.layers = _read_layers(properties)
        self.rules = json.loads(rules.read_text())["techParams"]
        self.grid_nm = int(round(float(self.rules["grid"]) * 1000))
        self.deck = self.klayout / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
        self._deck_rules = None
        self._library = None

    # --------------------------------------------------------------------------
    # Layers and rules
    # --------------------------------------------------------------------------

    def layer(self, name: str) -> tuple[int, int]:
        """GDS layer and datatype of a layer such as Metal1.drawing."""
        if name not in self.layers:
            raise KitError(f"kit {self.name!r} has no layer {name!r}")
        return self.layers[name]

    def rule(self, name: str) -> int:
        """A length rule of the kit, in nm."""
        if name not in self.rules:
            raise KitError(f"kit {self.name!r} has no rule {name!r}")
        return int(round(float(self.rules[name]) * 1000))

    def deck_rule(self, name: str) -> int:
        """A value of the kit's DRC deck, such as LU_b or M1_e_w, in nm."""
        if self._deck_rules is None:
            try:
                rules = json.loads(self.deck.read_text())["drc_rules"]
            except (OSError, ValueError, KeyError, TypeError) as error:
                raise KitError(f"kit {self.name!r}: DRC rule table {self.deck} is unreadable ({error})") from None
            if not isinstance(rules, dict):
                raise KitError(f"kit {self.name!r}: DRC rule table {self.deck} holds no rule table")
            self._deck_rules = rules
        if name not in self._deck_rules:
            raise KitError(f"kit {self.name!r} has no DRC rule {name!r}")
        value = self._deck_rules[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise KitError(f"kit {self.name!r}: DRC rule {name} = {value!r} is not a positive length in um")
        return int(round(value * 1000))

    def device_range(self, model: str) -> DeviceRange:
        """Documented finger width and length range of a device model, in um."""
        cells = DEVICES | RESISTORS | CAPACITORS
        if model not in cells:
            raise KitError(f"kit {self.name!r} has no device model {model!r}")

        # a MIM unit has one side range for both its width and its length
        bounds = {"minW": "minW", "maxW": "maxW", "minL": "minL", "maxL": "maxL"}
        if model in CAPACITORS:
            bounds = {"minW": "minLW", "maxW": "maxLW", "minL": "minLW", "maxL": "maxLW"}
        values = {}
        for bound, suffix in bounds.items():
            key = f"{cells[model]}_{suffix}"
            if key not in self.rules:
                raise KitError(f"kit {self.name!r} has no rule {key!r}")
            text = str(self.rules[key]).strip()
            match = MICRONS.fullmatch(text)
            if not match or not float(match.group(1)) > 0:
                raise KitError(f"kit {self.name!r}: rule {key} = {text!r} is not a length such as '10u'")
            values[bound] = float(match.group(1)) * SCALE_UM[match.group(2)]
        if values["minW"] > values["maxW"] or values["minL"] > values["maxL"]:
            raise KitError(f"kit {self.name!r}: {cells[model]} range {values} has a minimum over its maximum")
        return DeviceRange(values["minW"], values["maxW"], values["minL"], values["maxL"])

    def number(self, key: str, least: str = "positive") -> float:
        """A plain number of the technology file in SI units, such as '260.0', '40p' or '0.006u'."""
        if key not in self.rules:
            raise KitError(f"kit {self.name!r} has no rule {key!r}")
        text = str(self.rules[key]).strip()
        match = NUMBER.fullmatch(text)
        value = float(match.group(1)) * SCALE_SI[match.group(2)] if match else math.nan
        if not math.isfinite(value) or not (value > 0 if least == "positive" else value >= 0):
            raise KitError(f"kit {self.name!r}: rule {key} = {text!r} is not a {least} number "
                           f"such as '260.0' or '0.006u'")
        return value

    def resistance(self, model: str, width_um: float, length_um: float) -> float:
        """Nominal resistance of one straight unit in ohm, by the formula of the kit's PCell.

        R = Rspec l / (w + lwd) + 2 Rzspec / w, with the body's sheet
        resistance, the line width delta and the head resistance per width.
        """
        if model not in RESISTORS:
            raise KitError(f"kit {self.name!r} has no resistor model {model!r}")
        cell = RESISTORS[model]
        rspec = self.number(f"{cell}G2_rspec")
        rzspec = self.number(f"{cell}_rzspec", "non-negative")
        lwd = self.number(f"{cell}G2_lwd", "non-negative") * 1e6
        return rspec * length_um / (width_um + lwd) + 2 * rzspec * 1e6 / width_um

    def capacitance(self, model: str, width_um: float, length_um: float) -> float:
        """Nominal capacitance of one MIM unit in farad, by the formula of the kit's PCell.

        C = (l + lwd)(w + lwd) caspec + 2 (l + lwd + w + lwd) cpspec. The
        PCell scales caspec by 1e-12 and cpspec by 1e-6, which gives F/um^2
        and F/um, and reads lwd in metres.
        """
        if model not in CAPACITORS:
            raise KitError(f"kit {self.name!r} has no capacitor model {model!r}")
        cell = CAPACITORS[model]
        caspec = self.number(f"{cell}_caspec") * 1e-12
        cpspec = self.number(f"{cell}_cpspec", "non-negative") * 1e-6
        lwd = self.number(f"{cell}_lwd", "non-negative") * 1e6
        length, width = length_um + lwd, width_um + lwd
        return length * width * caspec + 2 * (length + width) * cpspec

    def capacitance_range(self, model: str) -> CapacitorRange:
        """Documented capacitance of one unit of a capacitor model, in farad."""
        if model not in CAPACITORS:
            raise KitError(f"kit {self.name!r} has no capacitor model {model!r}")
        cell = CAPACITORS[model]
        low, high = self.number(f"{cell}_minC"), self.number(f"{cell}_maxC")
        if low > high:
            raise KitError(f"kit {self.name!r}: {cell} capacitance range {low:g} to {high:g} F has a minimum "
                           f"over its maximum")
        return CapacitorRange(low, high)

    # --------------------------------------------------------------------------
    # PCells
    # --------------------------------------------------------------------------

    def library(self) -> db.Library:
        """The kit's SG13_dev PCell library, loaded in this process."""
        if self._library is None:
            for folder in ("python", "python/pycell4klayout-api/source/python"):
                path = str(self.klayout / folder)
                if path not in sys.path:
                    sys.path.append(path)

            # The library writes its preprocessed modules under fixed names in
            # the temporary folder and deletes them after loading, so processes
            # that load it at the same time race.  Each load gets its own folder.
            saved = tempfile.tempdir
            try:
                with tempfile.TemporaryDirectory(prefix="lumploadreg-pcells-") as folder:
                    tempfile.tempdir = folder
                    import sg13g2_pycell_lib  # noqa: F401
            except Exception as error:
                raise KitError(f"kit {self.name!r}: PCell library does not load ({error})") from None
            finally:
                tempfile.tempdir = saved
            self._library = db.Library.library_by_name("SG13_dev")
            if self._library is None:
                raise KitError(f"kit {self.name!r}: library SG13_dev is not registered")
        return self._library

    def layout(self) -> db.Layout:
        """An empty layout of this kit, 1 nm database unit."""
        self.library()
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        return layout

    def device_cell(self, layout: db.Layout, model: str, width: str, length: str) -> db.Cell:
        """A single-finger device PCell variant in the given layout."""
        return self._pcell(layout, DEVICES[model], {"w": width, "l": length, "ng": "1"})

    def _pcell(self, layout: db.Layout, basic: str, parameters: dict[str, str]) -> db.Cell:
        cell = layout.create_cell(basic, "SG13_dev", parameters)
        if cell is None:
            raise KitError(f"kit {self.name!r}: PCell {basic} did not draw")
        return cell

    def outline(self, model: str, width: str, length: str) -> DeviceOutline:
        """Active, source and drain strips and gate of one drawn device."""
        return _outline(self, model, width, length)

    def resistor_cell(self, layout: db.Layout, model: str, width: str, length: str) -> db.Cell:
        """A straight resistor PCell variant, no bends, in the given layout."""
        if model not in RESISTORS:
            raise KitError(f"kit {self.name!r} has no resistor model {model!r}")
        return self._pcell(layout, RESISTORS[model], {"w": width, "l": length, "b": "0"})

    def resistor_outline(self, model: str, width: str, length: str) -> ResistorOutline:
        """Body and the Metal1 heads, lower first, of one drawn resistor unit."""
        return _resistor_outline(self, model, width, length)

    def capacitor_cell(self, layout: db.Layout, model: str, width: str, length: str) -> db.Cell:
        """A MIM capacitor PCell variant in the given layout, the guard parameter left at its default."""
        if model not in CAPACITORS:
            raise KitError(f"kit {self.name!r} has no capacitor model {model!r}")
        return self._pcell(layout, CAPACITORS[model], {"w": width, "l": length})

    def capacitor_outline(self, model: str, width: str, length: str) -> CapacitorOutline:
        """MIM body, Metal5 bottom plate and TopMetal1 top plate of one drawn unit."""
        return _capacitor_outline(self, model, width, length)


def _drawn(kit: Kit, layout: db.Layout, cell: db.Cell):
    """Merged shapes of a named layer in a PCell variant, empty where the layer is not drawn."""

    def region(name: str) -> db.Region:
        index = layout.find_layer(*kit.layer(name))
        return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    return region


@cache
def _outline(kit: Kit, model: str, width: str, length: str) -> DeviceOutline:
    layout = kit.layout()
    cell = kit.device_cell(layout, model, width, length)
    region = _drawn(kit, layout, cell)
    active = region("Activ.drawing")
    strips = sorted((box for box in region("Metal1.drawing").each()), key=lambda p: p.bbox().left)
    gate = region("GatPoly.drawing")
    if active.count() != 1 or len(strips) != 2 or gate.count() != 1:
        raise KitError(f"kit {kit.name!r}: {DEVICES[model]} w={width} l={length} has an unexpected drawing")
    oxide = region("ThickGateOx.drawing")
    implant = region("pSD.drawing")
    return DeviceOutline(active.bbox(), (strips[0].bbox(), strips[1].bbox()), gate.bbox(), oxide.bbox(),
                         implant.bbox() if not implant.is_empty() else None, cell.bbox())


@cache
def _resistor_outline(kit: Kit, model: str, width: str, length: str) -> ResistorOutline:
    layout = kit.layout()
    cell = kit.resistor_cell(layout, model, width, length)
    index = layout.find_layer(*kit.layer("Metal1.drawing"))
    heads = sorted((polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each()),
                   key=lambda box: box.bottom)
    index = layout.find_layer(*kit.layer("PolyRes.drawing"))
    body = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    if len(heads) != 2 or body.count() != 1:
        raise KitError(f"kit {kit.name!r}: {RESISTORS[model]} w={width} l={length} has an unexpected drawing")
    return ResistorOutline(body.bbox(), (heads[0], heads[1]), cell.bbox())


@cache
def _capacitor_outline(kit: Kit, model: str, width: str, length: str) -> CapacitorOutline:
    layout = kit.layout()
    cell = kit.capacitor_cell(layout, model, width, length)
    region = _drawn(kit, layout, cell)
    body, bottom, top = region("MIM.drawing"), region("Metal5.drawing"), region("TopMetal1.drawing")
    if body.count() != 1 or bottom.count() != 1 or top.count() != 1:
        raise KitError(f"kit {kit.name!r}: {CAPACITORS[model]} w={width} l={length} has an unexpected drawing")
    return CapacitorOutline(body.bbox(), bottom.bbox(), top.bbox(), cell.bbox())


def _read_layers(path: Path) -> dict[str, tuple[int, int]]:
    text = path.read_text()
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>(.*?)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)(?:@\d+)?</source>", block)
        if name and source:
            layers[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    if "Metal1.drawing" not in layers:
        raise KitError(f"{path}: no layer table found")
    return layers


@cache
def kit(name: str = "ihp-sg13g2") -> Kit:
    """A kit under PDK_ROOT, SG13G2 unless named."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Kit(name, Path(root))
