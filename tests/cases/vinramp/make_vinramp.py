# ==============================================================================
# make_vinramp.py   Writes the fixed VOUT waveforms of the vinramp cases
# ==============================================================================

"""VOUT follows the 40 us VIN ramp of the vinramp bench, peaks at 32 us,
falls back to its end level by 40 us and rests there to the end of the
run at 60 us."""

from pathlib import Path

HERE = Path(__file__).parent
END = 60e-6

# name, peak in volt and end level in volt
CASES = (("peak_under", 2.574, 2.5),
         ("peak_over", 2.576, 2.5),
         ("settled_low", 2.55, 2.426),
         ("settled_under", 2.55, 2.424))


def points(peak: float, level: float) -> list[tuple[float, float]]:
    return [(0.0, 0.0), (32e-6, peak), (40e-6, level), (END, level)]


def write(name: str, about: str, rows: list[tuple[float, float]]) -> None:
    lines = [f"# written by make_vinramp.py: {about}", "# time (s)  VOUT (V)"]
    lines += [f"{t:.12g} {v:.12g}" for t, v in rows]
    (HERE / f"{name}.txt").write_text("\n".join(lines) + "\n")


for name, peak, level in CASES:
    write(name, f"VOUT peaks at {peak:g} V and ends at {level:g} V", points(peak, level))

write("short", "the peak_under waveform ending at 59 us", points(2.574, 2.5)[:-1] + [(59e-6, 2.5)])
lines = (HERE / "peak_under.txt").read_text().splitlines()
lines[0] = "# written by make_vinramp.py: peak_under with the VOUT of one row garbled"
lines[3] = lines[3].split()[0] + " 2.574x"
(HERE / "garbled.txt").write_text("\n".join(lines) + "\n")
