# ==============================================================================
# make_startup.py   Writes the fixed VOUT waveforms of the startup cases
# ==============================================================================

"""VOUT follows the VIN ramp from 0 V, peaks at 9 us, falls back into the
startup_settled band at 10.5 us and rests at its end level from 12 us to
the end of the startup run at 20 us."""

from pathlib import Path

HERE = Path(__file__).parent
END = 20e-6

# name, peak in volt, end level in volt, and when VOUT leaves the band again
CASES = (("peak_under", 2.574, 2.5, None),
         ("peak_over", 2.576, 2.5, None),
         ("settled_high", 2.6, 2.574, None),
         ("settled_over", 2.6, 2.576, None),
         ("settled_low", 2.6, 2.426, None),
         ("settled_under", 2.6, 2.424, None),
         ("leaves_late", 2.6, 2.5, 19e-6))


def points(peak: float, level: float, leaves: float | None) -> list[tuple[float, float]]:
    rows = [(0.0, 0.0), (9e-6, peak), (10.5e-6, min(peak, 2.575)), (12e-6, level)]
    if leaves is not None:
        rows += [(leaves, level), (leaves + 0.2e-6, 2.4)]
    return rows + [(END, rows[-1][1])]


def write(name: str, about: str, rows: list[tuple[float, float]]) -> None:
    lines = [f"# written by make_startup.py: {about}", "# time (s)  VOUT (V)"]
    lines += [f"{t:.12g} {v:.12g}" for t, v in rows]
    (HERE / f"{name}.txt").write_text("\n".join(lines) + "\n")


for name, peak, level, leaves in CASES:
    about = f"VOUT peaks at {peak:g} V and ends at {level:g} V"
    if leaves is not None:
        about += f", leaving the band at {leaves * 1e6:g} us"
    write(name, about, points(peak, level, leaves))

# a dead bias: VOUT stays near 0 V for the whole window
write("dead", "VOUT at 2 mV throughout, a bias that never started", [(0.0, 0.002), (END, 0.002)])

# a run that stops short of the window, and one with a garbled value
write("short", "the peak_under waveform ending at 19 us", [row for row in points(2.574, 2.5, None)[:-1]]
      + [(19e-6, 2.5)])
lines = (HERE / "peak_under.txt").read_text().splitlines()
lines[0] = "# written by make_startup.py: peak_under with the VOUT of one row garbled"
lines[4] = lines[4].split()[0] + " 2.5x"
(HERE / "garbled.txt").write_text("\n".join(lines) + "\n")
