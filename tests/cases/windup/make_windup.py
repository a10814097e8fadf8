# ==============================================================================
# make_windup.py   Writes the windup cases from two runs of the startup bench
# ==============================================================================

"""Usage: make_windup.py BARE_RUN CHOSEN_RUN

Each argument is the folder of one startup run at tt and no load that
signoff sim left (build/signoff/wlreg.sim.startup/spec/startup/tt_iload_0),
BARE_RUN from the block without the start-up windup change and CHOSEN_RUN
from the block with it.  The run is repeated in a scratch folder with the
waveforms of VIN, node A, node B and Vcn written out, which are sampled
every 50 ns from 0 to 20 us into bare.txt and chosen.txt.  Both keep 0.2
to 0.5 V of margin around the measures that the tests read from them.

The garbled and short cases are made from chosen.txt."""

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
NODES = ("vin", "xdut.a", "xdut.b", "xdut.vcn")
GRID = np.linspace(0.0, 20e-6, 401)
SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def sampled(run: Path) -> np.ndarray:
    """Time and the four node voltages of the run, on the 50 ns grid."""
    with tempfile.TemporaryDirectory() as scratch:
        work = Path(scratch)
        shutil.copy(run / "cells.spice", work / "cells.spice")
        shutil.copy(SPICEINIT, work / ".spiceinit")
        deck = (run / "run.sp").read_text()
        probes = " ".join(f"v({node})" for node in NODES)
        (work / "run.sp").write_text(deck.replace(".endc", f"wrdata wave.txt {probes}\n.endc", 1))
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=env, check=True, capture_output=True)
        wave = np.loadtxt(work / "wave.txt")
    columns = [GRID] + [np.interp(GRID, wave[:, 0], wave[:, 2 * k + 1]) for k in range(len(NODES))]
    return np.column_stack(columns)


def write(name: str, about: str, rows: np.ndarray) -> None:
    lines = [f"# written by make_windup.py: {about}", "# time (s)  VIN  node A  node B  Vcn (V)"]
    lines += [" ".join(f"{value:.9g}" for value in row) for row in rows]
    (HERE / f"{name}.txt").write_text("\n".join(lines) + "\n")


def main(bare: Path, chosen: Path) -> None:
    write("bare", "startup at tt, no load, without the start-up windup change", sampled(bare))
    rows = sampled(chosen)
    write("chosen", "startup at tt, no load, with the floors of nodes A and A2 and Cff", rows)
    write("short", "chosen ending at 19 us", rows[GRID < 19.01e-6])
    lines = (HERE / "chosen.txt").read_text().splitlines()
    lines[0] = "# written by make_windup.py: chosen with node A of one row garbled"
    words = lines[200].split()
    words[2] += "x"
    lines[200] = " ".join(words)
    (HERE / "garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(Path(sys.argv[1]), Path(sys.argv[2]))
