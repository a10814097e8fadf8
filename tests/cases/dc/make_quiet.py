# ==============================================================================
# make_quiet.py   Writes the fixed VOUT waveforms of the quiet cases
# ==============================================================================

"""VOUT ramps up with VIN, takes a 3 mV bump at 16.5 us that has gone before
the quiet window, and from 18 us carries a 7 MHz triangle ripple of the given
peak-to-peak, to the end of the dc run at 20 us or only for its first 0.28 us."""

from pathlib import Path

HERE = Path(__file__).parent
LEVEL = 2.5
PERIOD = 140e-9

# name, ripple peak-to-peak in volt, end of the ripple and of the waveform in seconds
CASES = (("quiet_under", 0.498e-3, 20e-6, 20e-6),
         ("quiet_over", 0.502e-3, 20e-6, 20e-6),
         ("quiet_early", 0.502e-3, 18.28e-6, 20e-6),
         ("quiet_steady", 0.0, 20e-6, 20e-6),
         ("quiet_short", 0.0, 19e-6, 19e-6))


def points(ripple: float, ripple_end: float, end: float) -> list[tuple[float, float]]:
    rows = [(0.0, 0.0), (10e-6, LEVEL), (16.5e-6, LEVEL), (16.75e-6, LEVEL + 3e-3), (17e-6, LEVEL),
            (18e-6, LEVEL)]
    k = 1
    while 18e-6 + k * PERIOD / 4 <= ripple_end * (1 + 1e-12):
        phase = (0.0, 0.5, 0.0, -0.5)[k % 4]
        rows.append((18e-6 + k * PERIOD / 4, LEVEL + phase * ripple))
        k += 1
    if rows[-1][0] < end:
        rows.append((end, rows[-1][1]))
    return [row for row in rows if row[0] <= end]


for name, ripple, ripple_end, end in CASES:
    lines = [f"# written by make_quiet.py: VOUT with {ripple * 1e3:g} mV peak-to-peak from 18 to "
             f"{ripple_end * 1e6:g} us, to {end * 1e6:g} us",
             "# time (s)  VOUT (V)"]
    lines += [f"{t:.12g} {v:.12g}" for t, v in points(ripple, ripple_end, end)]
    (HERE / f"{name}.txt").write_text("\n".join(lines) + "\n")

# the under case with one value that is not a number
lines = (HERE / "quiet_under.txt").read_text().splitlines()
lines[0] = "# written by make_quiet.py: quiet_under with the VOUT of one row garbled"
lines[9] = lines[9].split()[0] + " 2.5x"
(HERE / "quiet_garbled.txt").write_text("\n".join(lines) + "\n")
