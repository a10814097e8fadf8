# ==============================================================================
# make_linestep.py   Writes the fixed VOUT waveforms of the linestep cases
# ==============================================================================

"""VOUT powers up with the VIN ramp, takes a 100 mV bump at 15 us that has
gone before the first step, rests at 2.5 V at 20 us, and then moves up at
the rising step (21 us) and down at the falling one (26 us) by the given
amounts, each back at its level 1 us later, to the end of the run at 30 us."""

from pathlib import Path

HERE = Path(__file__).parent
LEVEL = 2.5
END = 30e-6

# name, excursion up and down in volt, and VOUT before the first step
CASES = (("under", 0.0749, 0.010, LEVEL),
         ("over", 0.0751, 0.010, LEVEL),
         ("down_over", 0.010, 0.0751, LEVEL),
         ("up_larger", 0.060, 0.030, LEVEL),
         ("down_larger", 0.030, 0.060, LEVEL),
         ("quiet", 0.0, 0.0, LEVEL),
         ("dead", 0.0, 0.0, 0.002),
         ("low_start", 0.010, 0.010, 2.42))


def points(up: float, down: float, level: float) -> list[tuple[float, float]]:
    rows = [(0.0, 0.0), (10e-6, level), (14.5e-6, level), (15e-6, level + 0.1), (15.5e-6, level),
            (21e-6, level), (21.2e-6, level + up), (22e-6, level),
            (26e-6, level), (26.2e-6, level - down), (27e-6, level), (END, level)]
    return rows


def write(name: str, about: str, rows: list[tuple[float, float]]) -> None:
    lines = [f"# written by make_linestep.py: {about}", "# time (s)  VOUT (V)"]
    lines += [f"{t:.12g} {v:.12g}" for t, v in rows]
    (HERE / f"{name}.txt").write_text("\n".join(lines) + "\n")


for name, up, down, level in CASES:
    write(name, f"VOUT at {level:g} V, {up * 1e3:g} mV up and {down * 1e3:g} mV down", points(up, down, level))

write("short", "the under waveform ending at 29 us", points(0.0749, 0.010, LEVEL)[:-1] + [(29e-6, LEVEL)])
lines = (HERE / "under.txt").read_text().splitlines()
lines[0] = "# written by make_linestep.py: under with the VOUT of one row garbled"
lines[8] = lines[8].split()[0] + " 2.5x"
(HERE / "garbled.txt").write_text("\n".join(lines) + "\n")
