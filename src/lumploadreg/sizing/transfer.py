# ==============================================================================
# transfer.py   VIN to every net of wlreg at 20 MHz
# ==============================================================================

"""Usage: python -m lumploadreg.sizing.transfer table [CORNER ...]
       python -m lumploadreg.sizing.transfer report OUTPUT.rst

table prints, at every corner of the configuration (or the ones named), no
load and 1 mA, the transfer from VIN to every net of wlreg at 20 MHz, from
the psrr bench's operating point, beside the sized core's with ideal bias.
report writes the tables at tt and ff_cold_highvin as an .rst document."""

import cmath
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from ..design import Design, wlreg
from ..doc import heading, table
from ..measure import at_corner
from ..powerup import NODES
from .core import _held, core_devices, deck, vout_row
from .operating import solve
from .spice import ROOT, Corner, SpiceError, corners, run
from .supply import PSRR_HZ

BENCH = ROOT / "benches" / "psrr.sp"
LOADS = (0.0, 1e-3)

# the gate-source ripple of MP, the first row of every table
GATE_SOURCE = "B-VIN"

# corners of the document
REPORTED = ("tt", "ff_cold_highvin")

CONTROL = re.compile(r"^\s*\.control\b.*?^\s*\.endc\b[^\n]*\n", re.I | re.M | re.S)


@dataclass(frozen=True)
class Transfer:
    """The transfer from VIN to each net at one corner and load, VOUT at the operating point."""

    corner: str
    load: float
    vout: float
    nets: dict[str, complex]

    def decibels(self, net: str) -> float:
        return 20 * math.log10(abs(self.nets[net]))

    def degrees(self, net: str) -> float:
        return math.degrees(cmath.phase(self.nets[net]))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def measure(title: str, corner: Corner, body: list[str], probes: dict[str, str], output: str,
            hertz: float = PSRR_HZ) -> tuple[float, dict[str, complex]]:
    """One operating point and one AC point, each probe an ngspice expression of node voltages.

    The source of 1 V AC is the body's own.  Every probe must be printed as
    a finite number, so a net that the circuit lacks, or an operating point
    that fails, fails the run.
    """
    if not (math.isfinite(hertz) and hertz > 0):
        raise SpiceError(f"frequency {hertz!r} is not a positive number")
    if not probes:
        raise SpiceError(f"{title}: no net to probe")
    control = ["op", f"let level = {output}", "print level", f"ac lin 1 {hertz:g} {hertz:g}"]
    names = ["level"]
    for k, expression in enumerate(probes.values()):
        control += [f"let re_{k} = real({expression})", f"let im_{k} = imag({expression})",
                    f"print re_{k}", f"print im_{k}"]
        names += [f"re_{k}", f"im_{k}"]
    figures = run(deck(title, corner, body, control), names)
    values = {label: complex(figures[f"re_{k}"], figures[f"im_{k}"]) for k, label in enumerate(probes)}
    return figures["level"], values


def _regulating(title: str, vout: float) -> None:
    low, high = vout_row()
    if not low <= vout <= high:
        raise SpiceError(f"{title}: VOUT {vout:.4f} V at the operating point lies outside {low} to {high} V")


def block(corner: Corner, load: float, bench: Path = BENCH) -> Transfer:
    """wlreg in the psrr bench at the corner and load, started from the bench's own nodeset."""
    text = at_corner(bench, corner, {"vdd": f"{corner.vdd:g}", "iload": f"{load:g}"})

    # the title and the corner's header go, because deck() writes them again
    body = CONTROL.sub("", text).splitlines()[1 + len(corner.header().splitlines()):]
    body = [line for line in body if line.strip().lower() != ".end"]
    probes = {GATE_SOURCE: "v(xdut.b) - v(vin)"}
    probes |= {net: "v(vout)" if net == "VOUT" else f"v(xdut.{net.lower()})" for net in NODES}
    title = f"wlreg transfer {corner.name} {load * 1e3:g} mA"
    vout, nets = measure(title, corner, body, probes, "v(vout)")
    _regulating(title, vout)
    return Transfer(corner.name, load, vout, nets)


def core(design: Design, corner: Corner, load: float) -> Transfer:
    """The sized core with ideal bias currents at the corner and load, from the sizing's operating point."""
    op = solve(design, corner, load)
    body = _held(design, corner, load, design.cload.to("F").magnitude, op.passives, op.nodes, ac=True)
    inner = {net for device in core_devices(design) for net in (device.drain, device.gate, device.source)}
    nets = [net for net in NODES if net == "VOUT" or net in inner]
    probes = {GATE_SOURCE: "v(b) - v(vin)"} | {net: f"v({net.lower()})" for net in nets}
    title = f"wlreg core transfer {corner.name} {load * 1e3:g} mA"
    vout, values = measure(title, corner, body, probes, "v(vout)")
    _regulating(title, vout)
    return Transfer(corner.name, load, vout, values)


def transfers(names: list[str] | None = None, design: Design | None = None,
              workers: int = 2) -> list[tuple[Transfer, Transfer]]:
    """Block and core at every corner asked for and both loads, in the configuration's order."""
    design = design or wlreg()
    known = {corner.name: corner for corner in corners()}
    unknown = [name for name in names or [] if name not in known]
    if unknown:
        raise SpiceError(f"no corner {', '.join(unknown)} in the configuration")
    chosen = [corner for corner in known.values() if not names or corner.name in names]
    jobs = [(corner, load) for corner in chosen for load in LOADS]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        blocks = [pool.submit(block, corner, load) for corner, load in jobs]
        cores = [pool.submit(core, design, corner, load) for corner, load in jobs]
        return [(b.result(), c.result()) for b, c in zip(blocks, cores)]


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def rows(block_run: Transfer, core_run: Transfer) -> list[list[str]]:
    """Net, block and core in dB and degrees; a net that the core lacks reads a dash."""
    found = []
    for net in (GATE_SOURCE, *NODES):
        entry = [net, f"{block_run.decibels(net):.1f}", f"{block_run.degrees(net):.0f}"]
        if net in core_run.nets:
            entry += [f"{core_run.decibels(net):.1f}", f"{core_run.degrees(net):.0f}"]
        else:
            entry += ["-", "-"]
        found.append(entry)
    return found


def text_table(block_run: Transfer, core_run: Transfer) -> str:
    lines = [f"{block_run.corner}, {block_run.load * 1e3:g} mA, VOUT {block_run.vout:.4f} V "
             f"(core {core_run.vout:.4f} V)",
             f"{'net':8} {'block dB':>9} {'deg':>5} {'core dB':>9} {'deg':>5}"]
    lines += [f"{a:8} {b:>9} {c:>5} {d:>9} {e:>5}" for a, b, c, d, e in rows(block_run, core_run)]
    return "\n".join(lines)


def document(found: list[tuple[Transfer, Transfer]], commit: str, day: str) -> str:
    lines = heading("wlreg Transfer of VIN at 20 MHz", "=", over=True)
    lines += [f"This file is written by ``python -m lumploadreg.sizing.transfer report`` at {commit} on {day} "
              "and must not be edited.", ""]
    lines += ["VIN carries 1 V of AC in the psrr testbench, CL 50 pF, and every net of wlreg is read at 20 MHz "
              "from the bench's operating point. The sized core of the sizing, with ideal bias currents "
              "for the beta multiplier and the start-up branch and an ideal Cvcn, is read beside it at "
              "its own operating point. The first row is the gate-source ripple of MP, node B less VIN. "
              "A net that the core lacks reads a dash.", ""]
    for k, (block_run, core_run) in enumerate(found, 1):
        lines += heading(f"{k} {block_run.corner}, {block_run.load * 1e3:g} mA", "=")
        lines += [f"VOUT lies at {block_run.vout:.4f} V in the block and {core_run.vout:.4f} V in the core. "
                  "The transfer to each net is given below.", ""]
        lines += table(["Net", "Block (dB)", "Block (deg)", "Core (dB)", "Core (deg)"], [12, 12, 12, 12, 12],
                       rows(block_run, core_run))
    return "\n".join(lines).rstrip("\n") + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    from ..montecarlo import commit

    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("table", "report") or (argv[0] == "report" and len(argv) != 2):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if argv[0] == "table":
            for block_run, core_run in transfers(argv[1:] or None):
                print(text_table(block_run, core_run) + "\n")
            return 0
        found = transfers(list(REPORTED))
        order = {name: k for k, name in enumerate(REPORTED)}
        found.sort(key=lambda pair: (order[pair[0].corner], pair[0].load))
        output = Path(argv[1])
        output.write_text(document(found, commit(), date.today().isoformat()))
        print(f"lumploadreg.sizing.transfer: wrote {output}")
        return 0
    except SpiceError as error:
        print(f"lumploadreg.sizing.transfer: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
