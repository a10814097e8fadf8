# ==============================================================================
# spice.py   Corners and ngspice runs of the sizing
# ==============================================================================

import hashlib
import math
import os
import re
import shutil
import subprocess
import tempfile
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..units import finite

ROOT = Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff" / "wlreg.limits.toml"
CONFIG = ROOT / "signoff" / "wlreg.toml"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")

# a printed figure, such as 'f_m13_gm = 1.234e-05'
PRINTED = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$", re.M)

# An ngspice run that has not ended by then is taken as hung and fails the sizing.
HUNG_SECONDS = 300


class SpiceError(RuntimeError):
    """A corner that cannot be read, or an ngspice run that failed or printed too little."""


@dataclass(frozen=True)
class Corner:
    """One corner: process, supply VIN, temperature and passive corners."""

    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise SpiceError(f"corner {self.name}: process {self.process!r} is not one of {', '.join(PROCESSES)}")
        for name in ("res", "cap"):
            if getattr(self, name) not in PASSIVES:
                raise SpiceError(f"corner {self.name}: {name} {getattr(self, name)!r} is not one of "
                                 f"{', '.join(PASSIVES)}")
        for name in ("vdd", "temp"):
            value = getattr(self, name)
            if not finite(value):
                raise SpiceError(f"corner {self.name}: {name} {value!r} is not a number")
        if not 0 < self.vdd <= 3.6:
            raise SpiceError(f"corner {self.name}: vdd {self.vdd} V is outside the hv devices' 0 to 3.6 V")

    def header(self) -> str:
        """Model sections and temperature of this corner."""
        return (f".lib cornerMOShv.lib mos_{self.process}\n"
                f".lib cornerRES.lib res_{self.res}\n"
                f".lib cornerCAP.lib cap_{self.cap}\n"
                f".temp {self.temp:g}\n")


def configuration(path: Path, root: Path = ROOT, seen: tuple[Path, ...] = ()) -> list[dict]:
    """The tables of a configuration and of every file it includes, the included ones first."""
    path = Path(path)
    if path in seen:
        raise SpiceError(f"{path}: the configuration includes itself")
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: the configuration cannot be read ({error})") from None
    included = table.get("include", [])
    included = [included] if isinstance(included, str) else included
    return [one for name in included for one in configuration(root / name, root, (*seen, path))] + [table]


def corners(path: Path = CONFIG, root: Path = ROOT) -> tuple[Corner, ...]:
    """The corners of the project's configuration, the locked ones first, each in its file's order."""
    found = []
    for table in configuration(path, root):
        own = table.get("corner", [])
        if not isinstance(own, list):
            raise SpiceError(f"{path}: corner is not a list of [[corner]] tables")
        found += own
    if not found:
        raise SpiceError(f"{path}: no [[corner]] is given")
    result = []
    for entry in found:
        try:
            result.append(Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"],
                                 entry.get("res", "typ"), entry.get("cap", "typ")))
        except (KeyError, TypeError) as error:
            raise SpiceError(f"{path}: a corner lacks {error}") from None
    names = [corner.name for corner in result]
    if len(set(names)) != len(names):
        raise SpiceError(f"{path}: a corner name is given twice")
    return tuple(result)


def limit(name: str, bound: str, path: Path = LIMITS) -> float:
    """A bound of one row of a specification file, the locked one unless given, such as iq max."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: the specification cannot be read ({error})") from None
    rows = [row for row in table.get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise SpiceError(f"{path}: {len(rows)} rows named {name}, expected one")
    value = rows[0].get(bound)
    if not finite(value):
        raise SpiceError(f"{path}: row {name} has no numeric {bound}")
    return float(value)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(deck: str, names: list[str], folder: Path | None = None, may_fail: tuple[str, ...] = ()) -> dict[str, float]:
    """Run one deck in a folder of its own and return the figures it prints.

    The deck prints each figure as 'name = value'.  ngspice's output is kept
    in run.log of the folder, where one is given.  Every name asked for must
    be printed once as a finite number, or the run fails.  A failed measure
    named in may_fail is let pass, as sign-off lets a bench's may_fail.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    spiceinit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"{spiceinit} is missing")
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")

    own = folder is None
    kept = kept_log(deck) if own else None
    if kept is not None:
        return parse(kept, names, 0, deck.splitlines()[0], may_fail)
    folder = Path(tempfile.mkdtemp(prefix="lumploadreg-sizing-")) if own else folder
    folder.mkdir(parents=True, exist_ok=True)
    try:
        shutil.copy(spiceinit, folder / ".spiceinit")
        (folder / "deck.sp").write_text(deck)
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        # ngspice writes its notes on the way to an operating point to stderr
        # and the analyses to stdout; one line-buffered stream keeps them in
        # order, so the log shows which analysis each note belongs to.
        try:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                  timeout=HUNG_SECONDS)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"ngspice did not end within {HUNG_SECONDS} s in {folder}") from None
        (folder / "run.log").write_text(done.stdout)
        figures = parse(done.stdout, names, done.returncode, deck.splitlines()[0], may_fail)
        if own:
            keep_log(deck, done.stdout)
        return figures
    finally:
        if own:
            shutil.rmtree(folder, ignore_errors=True)


# ------------------------------------------------------------------------------
# Kept runs
# ------------------------------------------------------------------------------
# The sizing study and the unit tests simulate many of the same decks, and
# ngspice gives the same log for the same deck.  Where LUMPLOADREG_RUNS names
# a folder, the log of every run that passed is kept there under a hash of
# its deck, and a later run of the same deck reads it instead of simulating
# again.  Only runs whose folder is their own are kept, because a caller that
# gives the folder reads other files that ngspice wrote into it.  A file that
# the deck includes by its path counts with its text, so a view drawn again
# under the same name is simulated again.

INCLUDED = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)", re.I | re.M)


def _kept_path(deck: str) -> Path | None:
    folder = os.environ.get("LUMPLOADREG_RUNS")
    if not folder:
        return None
    digest = hashlib.sha256(deck.encode())
    for name in INCLUDED.findall(deck):
        path = Path(name)
        if path.is_absolute() and path.is_file():
            digest.update(path.read_bytes())
    return Path(folder) / f"{digest.hexdigest()}.log"


def kept_log(deck: str) -> str | None:
    """The log of an earlier run of exactly this deck, where runs are kept and it passed."""
    path = _kept_path(deck)
    if path is None or not path.is_file():
        return None
    return path.read_text()


def keep_log(deck: str, log: str) -> None:
    """Keep the log of a run that passed, written whole before it is seen under its name."""
    path = _kept_path(deck)
    if path is None:
        return
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.part")
    partial.write_text(log)
    os.replace(partial, path)


def parse(text: str, names: list[str], returncode: int = 0, title: str = "deck",
          may_fail: tuple[str, ...] = ()) -> dict[str, float]:
    """The figures of one ngspice log, each printed exactly once and finite.

    Any error line fails the run, but the error of a measure named in may_fail.
    """
    allowed = [re.compile(rf"\s*Error: measure\s+{re.escape(name)}\s", re.I) for name in may_fail]
    problems = [line for line in text.splitlines()
                if re.match(r"\s*(Error|error:|.*simulation\(s\) aborted|.*Timestep too small)", line)
                and not any(pattern.match(line) for pattern in allowed)]
    if returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit code {returncode}"
        raise SpiceError(f"{title}: ngspice failed ({detail})")
    printed: dict[str, list[str]] = {}
    for name, value in PRINTED.findall(text):
        printed.setdefault(name, []).append(value)
    figures = {}
    for name in names:
        values = printed.get(name, [])
        if len(values) != 1:
            raise SpiceError(f"{title}: {name} printed {len(values)} times, expected once")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise SpiceError(f"{title}: {name} = {values[0]!r} is not a number") from None
        if not math.isfinite(figures[name]):
            raise SpiceError(f"{title}: {name} = {values[0]} is not finite")
    return figures


def run_all(jobs: list[tuple[str, list[str]]], workers: int | None = None) -> list[dict[str, float]]:
    """Several decks side by side, one thread of ngspice each, results in the order given."""
    workers = workers or min(len(jobs), os.cpu_count() or 1) or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))
