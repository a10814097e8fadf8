# ==============================================================================
# measure.py   A bench's own measures run on a fixed waveform
# ==============================================================================

"""The measure lines of a bench deck, taken from the deck as it is, run in
ngspice on a waveform read from a file in place of the block, so that what a
bench prints can be checked on cases whose answer is known."""

import re
from pathlib import Path

import numpy as np

from .sizing.offset import NUMBER, SCALE
from .sizing.spice import SpiceError, run

# the transient statement of a control block: step, stop, start, largest step
TRAN = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)(?:\s+(\S+))?(?:\s+(\S+))?\s*$", re.I | re.M)

# a control line that makes or prints a figure
MAKERS = re.compile(r"^\s*(meas|let|print)\b", re.I)


def control(deck: Path) -> list[str]:
    """The lines of the deck's control block, in order."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise SpiceError(f"{deck}: the deck cannot be read ({error})") from None
    inside, lines = False, []
    for line in text.splitlines():
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside and word and not word.startswith("*"):
            lines.append(line.strip())
    if not lines:
        raise SpiceError(f"{deck}: no control block")
    return lines


def defined(line: str) -> str | None:
    """The vector that a meas or let line makes."""
    found = re.match(r"^\s*(?:meas\s+\w+|let)\s+([A-Za-z_]\w*)", line, re.I)
    return found.group(1).lower() if found else None


def lines_for(deck: Path, names: list[str]) -> tuple[str, list[str]]:
    """The deck's transient statement and the lines that make and print names, with what they use.

    A let line that reads another measure brings that measure's line along,
    so the figures are made exactly as the deck makes them.
    """
    lines = control(deck)
    trans = [line for line in lines if TRAN.match(line)]
    if len(trans) != 1:
        raise SpiceError(f"{deck}: {len(trans)} transient statements, expected one")
    makers = {defined(line): line for line in lines if MAKERS.match(line) and defined(line)}
    wanted, queue = set(), [name.lower() for name in names]
    while queue:
        name = queue.pop()
        if name in wanted:
            continue
        if name not in makers:
            raise SpiceError(f"{deck}: no measure or let line makes {name}")
        wanted.add(name)
        queue += [word for word in _used(makers[name]) if word in makers]
    printed = [line for line in lines if line.lower().startswith("print")
               and set(line.lower().split()[1:]) & {name.lower() for name in names}]
    for name in names:
        if not any(name.lower() in line.lower().split()[1:] for line in printed):
            raise SpiceError(f"{deck}: {name} is never printed")
    picked = [line for line in lines if defined(line) in wanted or line in printed]
    return trans[0], picked


def _used(line: str) -> list[str]:
    """The words that a let or meas line reads, its own name left out."""
    found = re.match(r"^\s*meas\s+\w+\s+\w+\s+(.*)$", line, re.I)
    rest = found.group(1) if found else line.split("=", 1)[1] if "=" in line else ""
    rest = re.sub(r"\b[vi]\([^)]*\)", " ", rest, flags=re.I)
    return [word.lower() for word in re.findall(r"[A-Za-z_]\w*", rest)]


def waveform(path: Path, nodes: int = 1) -> tuple[np.ndarray, np.ndarray]:
    """Time in seconds and one column of volts for each node, rising in time, every value finite."""
    try:
        values = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"{path}: the waveform cannot be read ({error})") from None
    if values.shape[1] != nodes + 1 or len(values) < 2:
        raise SpiceError(f"{path}: needs rows of time and {nodes} node voltages, got {values.shape[1]} columns "
                         f"and {len(values)} rows")
    times, volts = values[:, 0], values[:, 1:]
    if not (np.all(np.isfinite(values)) and np.all(np.diff(times) > 0)):
        raise SpiceError(f"{path}: a value is not finite or the time does not rise")
    return times, volts if nodes > 1 else volts[:, 0]


# a parameter line of the deck, which a stop time such as $&tstop may read
PARAMS = re.compile(r"^\s*\.(?:cs)?param\b.*$", re.I | re.M)


def on_waveform(deck: Path, nodes: str | tuple[str, ...], names: list[str], path: Path,
                stop: float | None = None) -> dict[str, float]:
    """The figures names of deck, measured on nodes driven by the waveforms of path.

    The file holds time and one column for each node, in the order given.
    The waveform must span the deck's transient run, because a source that
    ends early would hold its last value and read as a steady line.  The
    deck's parameter lines come along; a deck whose stop time is a vector
    made from them, as $&tstop, needs that time given as stop, in seconds.
    """
    nodes = (nodes,) if isinstance(nodes, str) else tuple(nodes)
    tran, picked = lines_for(deck, names)
    written = TRAN.match(tran).group(2)
    if stop is None:
        stop = _seconds(written)
    elif NUMBER.fullmatch(written):
        raise SpiceError(f"{deck}: the run stops at {written}, so no stop is given")
    times, volts = waveform(path, len(nodes))
    if times[0] > 0 or times[-1] < stop * (1 - 1e-9):
        raise SpiceError(f"{path}: the waveform spans {times[0]:g} to {times[-1]:g} s, the run 0 to {stop:g} s")
    volts = volts.reshape(len(times), len(nodes))
    sources = []
    for k, node in enumerate(nodes):
        points = " ".join(f"{t:.12g} {v:.12g}" for t, v in zip(times, volts[:, k]))
        sources += [f"VWAVE{k} {node} 0 PWL({points})", f"RWAVE{k} {node} 0 1meg"]
    params = PARAMS.findall(Path(deck).read_text())
    text = "\n".join([f"measure of {Path(deck).name} on {Path(path).name}", *params, *sources,
                      ".control", "set num_threads=1", tran, *picked, ".endc", ".end", ""])
    return run(text, names)


def _seconds(text: str) -> float:
    found = NUMBER.fullmatch(text)
    if not found:
        raise SpiceError(f"{text!r} is not a time")
    return float(found.group(1)) * SCALE[found.group(2)]


# the model and include lines of a deck that its run at a corner replaces
LIB = re.compile(r"^\s*\.lib\b.*$", re.I | re.M)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I | re.M)


def at_corner(deck: Path, corner, params: dict[str, str] | None = None) -> str:
    """The deck as its run at the corner reads it: the corner's models, includes written out.

    The deck's own .lib lines give way to the corner's model sections and
    temperature, and each .include is replaced by the text of that file,
    found from the deck's folder, as sign-off does, so the run needs no
    other file.  params are set after the deck's own .param lines, ahead of
    its .end, where the last value of a parameter holds, as sign-off does.
    """
    deck = Path(deck)
    try:
        lines = deck.read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"{deck}: the deck cannot be read ({error})") from None
    if len(lines) < 2:
        raise SpiceError(f"{deck}: no title and body")
    body = []
    for line in lines[1:]:
        if LIB.match(line):
            continue
        found = INCLUDE.match(line)
        if found:
            path = deck.parent / found.group(1)
            if not path.is_file():
                raise SpiceError(f"{deck}: the included {found.group(1)} is not a file")
            body += path.read_text().splitlines()
            continue
        body.append(line)
    ends = [k for k, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ends:
        raise SpiceError(f"{deck}: no .end line")
    body[ends[-1]:ends[-1]] = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join([lines[0], corner.header().rstrip("\n"), *body, ""])
