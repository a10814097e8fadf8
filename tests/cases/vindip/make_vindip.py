# ==============================================================================
# make_vindip.py   Writes the fixed VOUT waveforms of the vindip cases
# ==============================================================================

"""VOUT follows the 10 us VIN ramp of the vindip bench to a power-up peak
at 9 us and rests at 2.5 V from 12 us.  In the dip it falls to its low at
41 us, peaks at 43 us once VIN is back, and rests at its end level from
50 us to the end of the run at 62 us."""

from pathlib import Path

HERE = Path(__file__).parent
END = 62e-6

# name, power-up peak, low in the dip, peak after the dip and end level, in volt
CASES = (("peak_under", 2.55, 2.45, 2.574, 2.5),
         ("peak_over", 2.55, 2.45, 2.576, 2.5),
         ("powerup_over", 2.6, 2.45, 2.574, 2.5),
         ("settled_low", 2.55, 2.45, 2.56, 2.426),
         ("settled_under", 2.55, 2.45, 2.56, 2.424))


def points(powerup: float, low: float, peak: float, level: float) -> list[tuple[float, float]]:
    return [(0.0, 0.0), (9e-6, powerup), (12e-6, 2.5), (30e-6, 2.5), (41e-6, low), (43e-6, peak),
            (50e-6, level), (END, level)]


def write(name: str, about: str, rows: list[tuple[float, float]]) -> None:
    lines = [f"# written by make_vindip.py: {about}", "# time (s)  VOUT (V)"]
    lines += [f"{t:.12g} {v:.12g}" for t, v in rows]
    (HERE / f"{name}.txt").write_text("\n".join(lines) + "\n")


for name, powerup, low, peak, level in CASES:
    write(name, f"VOUT peaks at {powerup:g} V at power-up, falls to {low:g} V in the dip, peaks at {peak:g} V "
          f"after it and ends at {level:g} V", points(powerup, low, peak, level))

write("short", "the peak_under waveform ending at 61 us", points(2.55, 2.45, 2.574, 2.5)[:-1] + [(61e-6, 2.5)])
lines = (HERE / "peak_under.txt").read_text().splitlines()
lines[0] = "# written by make_vindip.py: peak_under with the VOUT of one row garbled"
lines[7] = lines[7].split()[0] + " 2.574x"
(HERE / "garbled.txt").write_text("\n".join(lines) + "\n")
