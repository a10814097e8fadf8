# ==============================================================================
# netlist.py   Size range scan of hv devices in SPICE netlists
# ==============================================================================

import re
import sys
from collections.abc import Callable, Hashable, Sequence
from dataclasses import dataclass
from pathlib import Path

from .tech import CAPACITORS, RESISTORS, Kit, KitError, kit as default_kit

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

# a SPICE number with an optional scale suffix, such as 0.45u or 1e-6
NUMBER = re.compile(r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[fpnumkgt])?", re.I)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

# a name=value parameter, the value ending at a blank
PARAMETER = re.compile(r"(?<!\S)([A-Za-z_]\w*)\s*=\s*([^\s=]*)(?=\s|$)")

# comparison slack, a tenth of a nanometre
TOLERANCE_UM = 1e-4

# relative slack of a divider ratio, under what one 5 nm grid step of one unit moves
RATIO_TOLERANCE = 1e-6


class NetlistError(ValueError):
    """A netlist line that cannot be read, so the scan cannot run."""


@dataclass(frozen=True)
class Device:
    """One sg13_hv device instance, sizes in um."""

    where: str
    instance: str
    model: str
    width: float
    length: float
    fingers: int

    @property
    def finger_width(self) -> float:
        return self.width / self.fingers


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def spice_number(text: str) -> float:
    """The value of a SPICE number such as 450n, or raise ValueError."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number (scale suffixes f p n u m k meg g t only)")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def statements(text: str, source: str = "") -> list[tuple[int, str]]:
    """Logical lines with their first line number, continuations joined and comments dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):

        # inline comments, '$' only after a blank because net names can hold it
        line = re.split(r";|(?:^|\s)\$", line, maxsplit=1)[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue

        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"{_where(source, number)}: continuation '+' with no line to continue")
            first, previous = joined[-1]
            joined[-1] = (first, f"{previous} {stripped[1:]}")
        else:
            joined.append((number, stripped))
    return joined


def devices(text: str, source: str = "") -> list[Device]:
    """Every sg13_hv_nmos and sg13_hv_pmos instance of a netlist."""
    found = []
    for number, line in statements(text, source):
        if line[0] not in "XxMm":
            continue
        where = _where(source, number)
        instance = line.split()[0]

        # name=value pairs, the rest are nodes and the model
        parameters = {}
        for key, value in PARAMETER.findall(line):
            if key.lower() in parameters:
                raise NetlistError(f"{where}: {instance} sets {key} twice")
            parameters[key.lower()] = value
        names = PARAMETER.sub(" ", line).split()[1:]
        models = {name.lower() for name in names if name.lower() in MODELS}
        if not models:
            continue
        if len(models) > 1:
            raise NetlistError(f"{where}: {instance} names more than one device model")
        if any("=" in name for name in names):
            raise NetlistError(f"{where}: {instance} has a parameter that cannot be read ({line})")

        # w is the total width of all fingers, ng defaults to one finger
        sizes = {}
        for key in ("w", "l"):
            if key not in parameters:
                raise NetlistError(f"{where}: {instance} has no {key}= parameter")
            try:
                sizes[key] = spice_number(parameters[key]) * 1e6
            except ValueError as error:
                raise NetlistError(f"{where}: {instance} {key}: {error}") from None
            if not sizes[key] > 0:
                raise NetlistError(f"{where}: {instance} {key}={parameters[key]} is not a positive length")
        try:
            fingers = spice_number(parameters.get("ng", "1"))
        except ValueError as error:
            raise NetlistError(f"{where}: {instance} ng: {error}") from None
        if fingers < 1 or not fingers.is_integer():
            raise NetlistError(f"{where}: {instance} ng={parameters['ng']} is not a whole number of fingers")

        found.append(Device(where, instance, models.pop(), sizes["w"], sizes["l"], int(fingers)))
    return found


def _where(source: str, number: int) -> str:
    return f"{source}:{number}" if source else f"line {number}"


# ------------------------------------------------------------------------------
# Range check
# ------------------------------------------------------------------------------

def range_problems(text: str, kit: Kit | None = None, source: str = "") -> list[str]:
    """One line per device whose finger width or length is outside the kit's range."""
    kit = kit or default_kit()
    problems = []
    for device in devices(text, source):
        limits = kit.device_range(device.model)
        faults = []
        checks = (("finger width", device.finger_width, limits.min_width, limits.max_width),
                  ("length", device.length, limits.min_length, limits.max_length))
        for name, value, low, high in checks:
            if value < low - TOLERANCE_UM or value > high + TOLERANCE_UM:
                faults.append(f"{name} {value:g} um is outside {low:g} to {high:g} um")
        if faults:
            problems.append(f"{device.where}: {device.instance} {device.model} " + " and ".join(faults))
    return problems


# ------------------------------------------------------------------------------
# Resistor chains
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    """One straight resistor instance, sizes in um."""

    where: str
    instance: str
    model: str
    ends: tuple[str, str]
    body: str
    width: float
    length: float


def _sized(text: str, source: str, models: dict, nodes: int, expected: str):
    """Every subcircuit instance of one of the models, with its nodes, parameters and w and l in um."""
    for number, line in statements(text, source):
        if line[0] not in "Xx":
            continue
        where = _where(source, number)
        names = PARAMETER.sub(" ", line).split()
        if len(names) < 2 or names[-1].lower() not in models:
            continue
        instance, found, model = names[0], names[1:-1], names[-1].lower()
        if len(found) != nodes:
            raise NetlistError(f"{where}: {instance} {model} has {len(found)} nodes, expected {expected}")
        parameters = {key.lower(): value for key, value in PARAMETER.findall(line)}
        sizes = {}
        for key in ("w", "l"):
            try:
                sizes[key] = spice_number(parameters[key]) * 1e6
            except KeyError:
                raise NetlistError(f"{where}: {instance} has no {key}= parameter") from None
            except ValueError as error:
                raise NetlistError(f"{where}: {instance} {key}: {error}") from None
            if not sizes[key] > 0:
                raise NetlistError(f"{where}: {instance} {key}={parameters[key]} is not a positive length")
        yield where, instance, model, found, parameters, sizes


def resistor_units(text: str, source: str = "") -> list[Unit]:
    """Every rppd instance of a netlist, with both ends and the substrate node."""
    found = []
    for where, instance, model, nodes, parameters, sizes in _sized(text, source, RESISTORS, 3,
                                                                   "two ends and the substrate"):
        if parameters.get("b", "0") not in ("0", "0.0"):
            raise NetlistError(f"{where}: {instance} has b={parameters['b']}, only straight units are read")
        found.append(Unit(where, instance, model, (nodes[0], nodes[1]), nodes[2], sizes["w"], sizes["l"]))
    return found


def walk(ends: Sequence[tuple[Hashable, Hashable]], joined: dict[Hashable, list[int]], net: Hashable, unit: int,
         stop: Callable[[Hashable], bool]) -> tuple[list[int], Hashable]:
    """Units in series from net through unit, up to the first net where stop holds or the chain forks.

    Returns the units walked and the net where the walk ended. ends holds the
    two nets of every unit and joined the units on every net.
    """
    path = []
    while True:
        path.append(unit)
        here = ends[unit][1] if ends[unit][0] == net else ends[unit][0]
        following = [k for k in joined[here] if k != unit]
        if stop(here) or len(following) != 1 or following[0] in path:
            return path, here
        net, unit = here, following[0]


def chain_resistance(text: str, start: str, end: str, kit: Kit | None = None, source: str = "") -> float:
    """Nominal resistance in ohm of the series chain of units from net start to net end.

    Units with both ends on one net are dummies and are left out. Every net
    inside the chain must join exactly two units.
    """
    kit = kit or default_kit()
    units = [unit for unit in resistor_units(text, source) if unit.ends[0] != unit.ends[1]]
    joined: dict[str, list[int]] = {}
    for k, unit in enumerate(units):
        for net in unit.ends:
            joined.setdefault(net, []).append(k)
    label = source or "netlist"
    if start not in joined:
        raise NetlistError(f"{label}: no resistor unit ends on {start}")

    # walk each unit on start through nets of two units, keep the walks that reach end
    reached, stops = [], []
    for first in joined[start]:
        path, here = walk([unit.ends for unit in units], joined, start, first, lambda net: net in (start, end))
        if here != end:
            stops.append(str(here))
            continue
        reached.append(sum(kit.resistance(units[k].model, units[k].width, units[k].length) for k in path))
    if len(reached) != 1:
        raise NetlistError(f"{label}: {len(reached)} chains of units join {start} to {end}, expected one "
                           f"(other walks stop at {', '.join(stops) or 'no net'})")
    return reached[0]


def divider_ratio(text: str, top: str, tap: str, bottom: str, kit: Kit | None = None, source: str = "") -> float:
    """Upper over lower resistance of a divider from top through tap to bottom."""
    return chain_resistance(text, top, tap, kit, source) / chain_resistance(text, tap, bottom, kit, source)


def divider_problems(text: str, top: str, tap: str, bottom: str, expected: float, kit: Kit | None = None,
                     source: str = "") -> list[str]:
    """One line when the divider ratio differs from expected by more than RATIO_TOLERANCE of it."""
    ratio = divider_ratio(text, top, tap, bottom, kit, source)
    if abs(ratio / expected - 1) > RATIO_TOLERANCE:
        return [f"{source or 'netlist'}: {top}-{tap} over {tap}-{bottom} is {ratio:.6f}, "
                f"expected {expected:.6f} within {RATIO_TOLERANCE:g} of it"]
    return []


# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Capacitor:
    """One cap_cmim instance, top plate first, sizes in um."""

    where: str
    instance: str
    model: str
    plates: tuple[str, str]
    width: float
    length: float


def capacitor_units(text: str, source: str = "") -> list[Capacitor]:
    """Every cap_cmim instance of a netlist, with its top and bottom plate."""
    found = []
    for where, instance, model, nodes, parameters, sizes in _sized(text, source, CAPACITORS, 2,
                                                                   "the top and bottom plate"):
        extra = sorted(set(parameters) - {"w", "l"})
        if extra:
            raise NetlistError(f"{where}: {instance} sets {', '.join(extra)}, only w and l are read")
        found.append(Capacitor(where, instance, model, (nodes[0], nodes[1]), sizes["w"], sizes["l"]))
    return found


def capacitance(text: str, top: str, bottom: str, kit: Kit | None = None, source: str = "") -> float:
    """Nominal capacitance in farad of the units with their top plate on top and bottom plate on bottom.

    A unit between the two nets with its plates the other way round is refused,
    because lvs reads the first node as the top plate.
    """
    kit = kit or default_kit()
    label = source or "netlist"
    total, found = 0.0, 0
    for unit in capacitor_units(text, source):
        if unit.plates == (bottom, top):
            raise NetlistError(f"{unit.where}: {unit.instance} has its top plate on {bottom}, not on {top}")
        if unit.plates == (top, bottom):
            total += kit.capacitance(unit.model, unit.width, unit.length)
            found += 1
    if not found:
        raise NetlistError(f"{label}: no cap_cmim unit from {top} to {bottom}")
    return total


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def netlist_files(argument: str) -> list[Path]:
    """The netlist itself, or every *.spice file of a folder."""
    path = Path(argument)
    if path.is_dir():
        files = sorted(path.glob("*.spice"))
        if not files:
            raise NetlistError(f"{path}: folder holds no *.spice netlists")
        return files
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    return [path]


def main(argv: list[str] | None = None) -> int:
    """python -m lumploadreg.netlist FILE|FOLDER ... prints every out-of-range device."""
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python -m lumploadreg.netlist FILE|FOLDER ...", file=sys.stderr)
        return 2

    unreadable = failed = False
    for argument in argv:
        try:
            files = netlist_files(argument)
        except NetlistError as error:
            print(f"error {error}")
            unreadable = True
            continue
        for path in files:
            try:
                text = path.read_text()
                count = len(devices(text, str(path)))
                problems = range_problems(text, source=str(path))
            except NetlistError as error:
                print(f"error {error}")
                unreadable = True
                continue
            except (OSError, UnicodeDecodeError, KitError) as error:
                print(f"error {path}: {error}")
                unreadable = True
                continue
            for line in problems:
                print(f"fail {line}")
            failed = failed or bool(problems)
            verdict = "fail" if problems else "pass"
            print(f"{verdict} {path}: {count} sg13_hv devices, {len(problems)} outside the kit's range")
    return 2 if unreadable else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
