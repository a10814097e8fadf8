# ==============================================================================
# oplog.py   How ngspice reached each operating point of a run
# ==============================================================================

"""The way to the operating point of every analysis in an ngspice log.

ngspice tries Newton from the nodeset first, then gmin stepping, then source
stepping, and last a transient from zero that stops once the nodes move
slowly.  That last one can stop on a node that floats, so a bench whose
operating point came from it measures a state the block may not hold."""

import re
from pathlib import Path

from .sizing.spice import SpiceError

ANALYSIS = re.compile(r"^Doing analysis at TEMP", re.M)
ROWS     = re.compile(r"^No\. of Data Rows\s*:\s*\d+\s*$", re.M)
CLOSING  = "Simulation executed from .control section"

# the note that each way leaves, the last resort first
WAYS = (("transient", re.compile(r"^Note: Transient op started", re.M)),
        ("source", re.compile(r"^Note: Starting source stepping", re.M)),
        ("gmin", re.compile(r"^Note: Starting (dynamic|true) gmin stepping", re.M)))


def ways(text: str, name: str = "log") -> list[str]:
    """The way of each analysis of a log, in order: direct, gmin, source or transient.

    Every analysis must end with its data rows and the log with ngspice's
    closing note, so a run cut short is refused and not read as direct.
    """
    starts = [found.start() for found in ANALYSIS.finditer(text)]
    if not starts:
        raise SpiceError(f"{name}: no analysis")
    if CLOSING not in text[starts[-1]:]:
        raise SpiceError(f"{name}: cut short, no closing note after the last analysis")
    found = []
    for number, (begin, end) in enumerate(zip(starts, starts[1:] + [len(text)]), start=1):
        part = text[begin:end]
        if not ROWS.search(part):
            raise SpiceError(f"{name}: analysis {number} ended without its data rows")
        found.append(next((way for way, note in WAYS if note.search(part)), "direct"))
    return found


def ordinary(log: Path) -> list[str]:
    """The ways of a log in which no operating point came from the transient fallback."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise SpiceError(f"{log}: the log cannot be read ({error})") from None
    found = ways(text, str(log))
    if "transient" in found:
        raise SpiceError(f"{log}: analysis {found.index('transient') + 1} reached its operating point "
                         f"only by ngspice's transient fallback")
    return found
