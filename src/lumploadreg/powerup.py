# ==============================================================================
# powerup.py   The wlreg view read at the end of a VIN ramp
# ==============================================================================

"""Node voltages and branch currents of the written block, views/wlreg.spice,
at the end of the same VIN ramp that the dc bench runs, for the comparison with
the sizing's operating point."""

import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .design import Design
from .sizing.core import LOAD_END, LOAD_START, RAMP_END, RAMP_RISE, RAMP_STEP, Table, deck, table
from .sizing.spice import ROOT, Corner, SpiceError, run
from .tech import DEVICES
from .units import finite

VIEW  = ROOT / "views" / "wlreg.spice"
BLOCK = "wlreg"

# every net of the block but its ports, by its name inside the block
NODES = ("VOUT", "A", "A2", "B", "C", "D9", "D10", "FB", "TAIL", "VBN", "VBP", "VCN", "VCP", "NBN", "NBP",
         "NC1", "NFF", "NRB", "RR", "X")

# the table holds only the last stretch of the ramp
KEPT = 0.2e-6

# a unit device line of a cell: instance, four nets, kit model
UNIT = re.compile(r"^X([A-Za-z0-9]+)_([0-9]+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.I)


@dataclass(frozen=True)
class PowerUp:
    """The block at the end of the ramp: VOUT, node voltages, every branch current and the VIN current."""

    corner: str
    load: float
    nodes: dict[str, float]
    currents: dict[str, float]
    vin_current: float

    @property
    def vout(self) -> float:
        return self.nodes["VOUT"]


# ------------------------------------------------------------------------------
# Units of the view
# ------------------------------------------------------------------------------

def units(view: Path = VIEW, block: str = BLOCK) -> dict[str, list[str]]:
    """Every transistor unit of the block as ngspice names its current, grouped by device name.

    Dummies are left out.  A device of the sizing is every unit that carries
    its name, in whichever cell it is drawn.
    """
    try:
        text = Path(view).read_text()
    except OSError as error:
        raise SpiceError(f"{view}: the view cannot be read ({error})") from None
    cells: dict[str, list[tuple[str, str, str]]] = {}
    instances: list[tuple[str, str]] = []
    inside = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1]
            cells[inside] = []
        elif words[0].lower() == ".ends":
            inside = None
        elif inside == block and words[0][:1] in "Xx":
            instances.append((words[0], words[-1]))
        elif inside is not None and inside != block:
            found = UNIT.match(line)
            if found and found.group(7) in DEVICES:
                cells[inside].append((found.group(1).upper(), words[0], found.group(7)))
    if block not in cells:
        raise SpiceError(f"{view}: no subcircuit {block}")
    grouped: dict[str, list[str]] = {}
    for instance, cell in instances:
        if cell not in cells:
            raise SpiceError(f"{view}: {instance} places {cell}, which the view does not hold")
        for device, unit, model in cells[cell]:
            if device == "DUMMY":
                continue
            grouped.setdefault(device, []).append(f"@n.xdut.{instance}.{unit}.n{model}[ids]".lower())
    if not grouped:
        raise SpiceError(f"{view}: the block {block} holds no transistor")
    return grouped


# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------

def powerup_deck(design: Design, corner: Corner, load: float, view: Path = VIEW) -> str:
    """VIN ramped to the corner's supply, the load applied once VIN has settled, as in the dc bench."""
    if not (finite(load) and load >= 0):
        raise SpiceError(f"load {load!r} A is not a current of zero or more")
    grouped = units(view)
    vref = design.vref.to("V").magnitude
    body = [f".include {Path(view).resolve()}",
            f"Xdut vin 0 vref vout {BLOCK}",
            f"VVIN vin 0 PWL(0 0 {RAMP_RISE:g} {corner.vdd:g})",
            f"VVREF vref 0 DC {vref:g}",
            f"CL vout 0 {design.cload.to('F').magnitude:g}",
            f"ILOAD vout 0 PWL(0 0 {LOAD_START:g} 0 {LOAD_END:g} {load:.9g})"]
    names = [name for unit_names in grouped.values() for name in unit_names]
    columns = ["v(vout)"] + [f"v(xdut.{node.lower()})" for node in NODES if node != "VOUT"] + ["i(vvin)"]
    control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=10",
               "save " + " ".join(["v(vin)"] + columns + names),
               f"tran {RAMP_STEP / 10:g} {RAMP_END:g} {RAMP_END - KEPT:g} {RAMP_STEP:g}",
               "let vin_end = v(vin)[length(v(vin)) - 1]", "print vin_end",
               f"wrdata powerup.txt {' '.join(columns + names)}"]
    return deck(f"wlreg power-up {corner.name} {load * 1e3:g} mA", corner, body, control, gear=True)


def result(corner: str, load: float, data: Table, grouped: dict[str, list[str]]) -> PowerUp:
    """The end of the ramp from its table: the last row of each node and unit current."""
    if abs(data.scale[-1] - RAMP_END) > RAMP_END * 1e-9:
        raise SpiceError(f"power-up {corner}: the run stopped at {data.scale[-1]:g} s")
    columns = ["v(vout)", "i(vvin)"] + [f"v(xdut.{node.lower()})" for node in NODES if node != "VOUT"]
    wanted = columns + [name for names in grouped.values() for name in names]
    missing = [name for name in wanted if name not in data.columns]
    if missing:
        raise SpiceError(f"power-up {corner}: the table lacks {', '.join(missing[:3])}")
    nodes = {"VOUT": float(data["v(vout)"][-1])}
    nodes |= {node: float(data[f"v(xdut.{node.lower()})"][-1]) for node in NODES if node != "VOUT"}
    currents = {device: float(np.sum(np.abs([data[name][-1] for name in names])))
                for device, names in grouped.items()}
    return PowerUp(corner, load, nodes, currents, float(-data["i(vvin)"][-1]))


def powerup(design: Design, corner: Corner, load: float, view: Path = VIEW) -> PowerUp:
    """One schematic-only run of the written block at one corner and load."""
    folder = Path(tempfile.mkdtemp(prefix="lumploadreg-powerup-"))
    try:
        values = run(powerup_deck(design, corner, load, view), ["vin_end"], folder)
        if abs(values["vin_end"] - corner.vdd) > 1e-6:
            raise SpiceError(f"power-up {corner.name}: VIN ends at {values['vin_end']} V, not {corner.vdd} V")
        return result(corner.name, load, table(folder / "powerup.txt"), units(view))
    finally:
        shutil.rmtree(folder, ignore_errors=True)
