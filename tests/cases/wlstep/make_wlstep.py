# ==============================================================================
# make_wlstep.py   Writes the fixed VOUT waveforms of the wlstep cases
# ==============================================================================

"""VOUT rests at 2.5 V until the select edge at 200 ns, falls to its low
at 210 ns, comes back up through the 25 mV band, may overshoot, and rests
at its end level from 450 ns to the end of the wlstep run at 700 ns.  The
input's 50 % point lies at 200.5 ns, from which t_recover_ns counts."""

from pathlib import Path

HERE = Path(__file__).parent
EDGE, END = 200e-9, 700e-9


def points(low: float = 2.414, enter: float = 230.5e-9, top: float = 2.508, level: float = 2.5,
           before: float = 2.5) -> list[tuple[float, float]]:
    """The rest, the low, the band entry at 25 mV under before, the top at 300 ns and the end level."""
    return [(0.0, before), (EDGE, before), (210e-9, low), (enter, before - 0.025), (300e-9, top),
            (450e-9, level), (END, level)]


def write(name: str, about: str, rows: list[tuple[float, float]]) -> None:
    lines = [f"# written by make_wlstep.py: {about}", "# time (s)  VOUT (V)"]
    lines += [f"{t:.12g} {v:.12g}" for t, v in rows]
    (HERE / f"{name}.txt").write_text("\n".join(lines) + "\n")


write("recovers", "a drop of 86 mV, back inside the 25 mV band at 230.5 ns, 8 mV of overshoot",
      points())
write("just_inside", "the same, back inside the band at 250.0 ns, 49.5 ns after the input's 50 % point",
      points(enter=250.0e-9))
write("just_outside", "the same, back inside the band at 250.8 ns, 50.3 ns after the input's 50 % point",
      points(enter=250.8e-9))
write("ends_inside", "the same, ending 24.9 mV under VOUT before the edge", points(level=2.4751))
write("ends_outside", "the same, ending 25.1 mV under VOUT before the edge", points(level=2.4749))
write("never_settles", "a drop that never comes back: VOUT rises only to 2.45 V",
      [(0.0, 2.5), (EDGE, 2.5), (210e-9, 2.414), (300e-9, 2.45), (END, 2.45)])
write("not_steady", "VOUT at 2.42 V before the edge, under the vout band, and recovering to it",
      points(low=2.334, top=2.428, level=2.42, before=2.42))
write("bump_before_low", "a 20 mV bump at 205 ns before the low of 86 mV at 210 ns",
      [(0.0, 2.5), (EDGE, 2.5), (205e-9, 2.52), (210e-9, 2.414), (230.5e-9, 2.475), (300e-9, 2.508),
       (450e-9, 2.5), (END, 2.5)])
for name, first, second in (("dips_deeper_second", 2.42, 2.41), ("dips_deeper_first", 2.41, 2.42)):
    write(name, f"two dips, to {first:g} V at 210 ns and to {second:g} V at 240 ns",
          [(0.0, 2.5), (EDGE, 2.5), (210e-9, first), (225e-9, 2.49), (240e-9, second), (260e-9, 2.49),
           (300e-9, 2.5), (END, 2.5)])
for name, first, second in (("bumps_higher_second", 2.505, 2.508), ("bumps_higher_first", 2.508, 2.505)):
    write(name, f"after the low two bumps, to {first:g} V at 260 ns and to {second:g} V at 320 ns",
          [(0.0, 2.5), (EDGE, 2.5), (210e-9, 2.414), (230.5e-9, 2.475), (260e-9, first), (290e-9, 2.5),
           (320e-9, second), (350e-9, 2.5), (END, 2.5)])

write("short", "the recovers waveform ending at 690 ns", points()[:-1] + [(690e-9, 2.5)])
lines = (HERE / "recovers.txt").read_text().splitlines()
lines[0] = "# written by make_wlstep.py: recovers with the VOUT of one row garbled"
lines[4] = lines[4].split()[0] + " 2.414x"
(HERE / "garbled.txt").write_text("\n".join(lines) + "\n")
