# ==============================================================================
# make_dropout.py   Writes the fixed VIN and VOUT waveforms of the dropout cases
# ==============================================================================

"""VIN ramps to 3.3 V in 10 us, holds to 20 us and falls at 20 mV/us to
2.2 V at 75 us, as in the dropout bench.  VOUT follows the ramp, rests at
2.5 V and from a knee of VIN falls with the given slope against VIN, so the
headroom where it has fallen 25 mV is known."""

from pathlib import Path

HERE = Path(__file__).parent
LEVEL = 2.5
START, STOP, END = 20e-6, 75e-6, 75e-6
TOP, BOTTOM = 3.3, 2.2


def vin(t: float) -> float:
    if t <= 10e-6:
        return TOP * t / 10e-6
    if t <= START:
        return TOP
    return TOP - (TOP - BOTTOM) * (t - START) / (STOP - START)


def when(volts: float) -> float:
    """The moment of the sweep at which VIN is volts."""
    return START + (TOP - volts) / (TOP - BOTTOM) * (STOP - START)


def points(headroom: float, slope: float, level: float = LEVEL) -> list[tuple[float, float, float]]:
    """VOUT at level until VIN is 25 mV / slope above level + 25 mV + headroom, then falling slope times as fast.

    VOUT has fallen 25 mV where VIN - VOUT is headroom.
    """
    knee = level - 0.025 + headroom + 0.025 / slope
    times = [0.0, 10e-6, START, when(knee), END]
    rows = []
    for t in times:
        out = min(level, vin(t)) if t <= START else level - slope * max(0.0, knee - vin(t))
        rows.append((t, vin(t), out))
    return rows


def write(name: str, about: str, rows: list[tuple[float, float, float]]) -> None:
    lines = [f"# written by make_dropout.py: {about}", "# time (s)  VIN (V)  VOUT (V)"]
    lines += [f"{t:.12g} {a:.12g} {b:.12g}" for t, a, b in rows]
    (HERE / f"{name}.txt").write_text("\n".join(lines) + "\n")


write("under", "VOUT falls 25 mV with 299 mV of headroom, tracking VIN", points(0.299, 1.0))
write("over", "VOUT falls 25 mV with 301 mV of headroom, tracking VIN", points(0.301, 1.0))
write("widening", "VOUT falls 25 mV with 250 mV of headroom, then twice as fast as VIN", points(0.250, 2.0))

# a dip of 30 mV at VIN 3.0 V that recovers: the first fall counts
rows = points(0.250, 1.0)
dip = when(3.0)
rows = sorted(rows[:3] + [(dip - 0.5e-6, vin(dip - 0.5e-6), LEVEL), (dip, vin(dip), LEVEL - 0.030),
                          (dip + 0.5e-6, vin(dip + 0.5e-6), LEVEL)] + rows[3:])
write("dip", "a 30 mV dip of VOUT at VIN 3.0 V before a fall with 250 mV of headroom", rows)

# VOUT that never falls 25 mV, and a dead block
write("never", "VOUT held at 2.5 V over the whole sweep, above VIN at its end", [(t, vin(t), min(LEVEL, vin(t)) if t < START else LEVEL) for t in
                                                            (0.0, 10e-6, START, END)])
write("dead", "VOUT at 2 mV throughout, a bias that never started", [(t, vin(t), 0.002) for t in
                                                                    (0.0, 10e-6, START, END)])
write("low_start", "VOUT at 2.42 V at VIN 3.3 V, falling with 200 mV of headroom", points(0.200, 1.0, 2.42))

write("short", "the under waveform ending at 74 us", points(0.299, 1.0)[:-1] + [(74e-6, vin(74e-6), vin(74e-6) - 0.299)])
lines = (HERE / "under.txt").read_text().splitlines()
lines[0] = "# written by make_dropout.py: under with the VIN of one row garbled"
lines[4] = lines[4].split()[0] + " 3.3x " + lines[4].split()[2]
(HERE / "garbled.txt").write_text("\n".join(lines) + "\n")
