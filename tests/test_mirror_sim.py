# ==============================================================================
# test_mirror_sim.py   Mirror netlists in ngspice with the kit models
# ==============================================================================

import os
import re
import shutil
import subprocess

import pytest

from lumploadreg.cells import first_fold, mirror_fold, mirror_ratio3, mirror_series, mirror_top

# Drains are held at the diode voltage by a controlled source, so the mirror
# has no systematic error and the current ratio is the unit ratio alone.  A
# source current is positive into its plus node: the pmos mirror pushes
# current into B, the nmos sinks and feeds pull it out of A, A2, VBP and VCP.
DECK = """mirror ratio
.lib cornerMOShv.lib mos_tt
.include {netlist}
VSS VSS 0 0
VIN VIN 0 3.3
{bench}
.control
set num_threads=1
op
print {prints}
.endc
.end
"""


def run(tmp_path, netlist, bench, prints):
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(kit, tmp_path / ".spiceinit")
    (tmp_path / "mirror.spice").write_text(netlist)
    (tmp_path / "deck.sp").write_text(DECK.format(netlist="mirror.spice", bench=bench, prints=prints))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(re.findall(r"^(\S+) = (\S+)$", done.stdout, re.M))
    return {name: float(value) for name, value in values.items()}


def instance(name, cell, nets):
    """Instance line of a cell with each of its ports on the bench net that nets gives it."""
    assert sorted(cell.ports) == sorted(nets), cell.ports
    return f"X{name} {' '.join(nets[port] for port in cell.ports)} {cell.name}"


def units(cell):
    return {branch.name: branch.units for branch in cell.branches}


# M10 is a diode only through its cascode M10C in cascode_top, so the bench
# ties its drain D10 to the gate C.
def test_mirror_top_copies_the_diode_current(tmp_path):
    cell = mirror_top()
    bench = f"""Iref C 0 15u
EB B 0 C 0 1
{instance("T", cell, {"D10": "C", "D9": "B", "C": "C", "VIN": "VIN"})}"""
    values = run(tmp_path, cell.spice(), bench, "v(c) i(eb)")
    ratio = units(cell)["M9"] / units(cell)["M10"]
    assert 1.0 < values["v(c)"] < 3.3
    assert values["i(eb)"] == pytest.approx(15e-6 * ratio, rel=1e-3)


def test_mirror_ratio3_gives_three(tmp_path):
    bench = """Iref C 0 5u
EB B 0 C 0 1
XT C B VIN mirror_ratio3"""
    values = run(tmp_path, mirror_ratio3().spice(), bench, "i(eb)")
    assert values["i(eb)"] == pytest.approx(15e-6, rel=1e-3)


# The reference MBN is the cell's own diode on VBN.  2.1 uA in it puts 10.5 uA
# in each sink of five units.
def test_mirror_fold_sinks_match_the_reference(tmp_path):
    cell = mirror_fold()
    bench = f"""Iref VIN VBN 2.1u
EA A 0 VBN 0 1
EA2 A2 0 VBN 0 1
ET VBP 0 VBN 0 1
EF VCP 0 VBN 0 1
{instance("F", cell, {net: net for net in ("A", "A2", "VBN", "VBP", "VCP", "VSS")})}"""
    values = run(tmp_path, cell.spice(), bench, "v(vbn) i(ea) i(ea2) i(et) i(ef)")
    found = units(cell)
    assert 0.5 < values["v(vbn)"] < 2.5
    for source, branch in (("ea", "M11"), ("ea2", "M12"), ("et", "MT"), ("ef", "MFP")):
        expected = -2.1e-6 * found[branch] / found["MBN"]
        assert values[f"i({source})"] == pytest.approx(expected, rel=1e-3), branch
    assert values["i(ea)"] == pytest.approx(-10.5e-6, rel=1e-3)


# The stacked sinks are matched by a reference of the same stacks, and their
# 20 um channel must draw less than the 10 um sinks of the same 5 um unit at
# the same gate voltage.
def test_mirror_series_sinks_match_a_stacked_reference(tmp_path):
    bench = """Iref VIN VBN 10.5u
XR1 N1 VBN VSS VSS sg13_hv_nmos w=5u l=10u ng=1
XR2 VBN VBN N1 VSS sg13_hv_nmos w=5u l=10u ng=1
XR3 N2 VBN VSS VSS sg13_hv_nmos w=5u l=10u ng=1
XR4 VBN VBN N2 VSS sg13_hv_nmos w=5u l=10u ng=1
EA A 0 VBN 0 1
EA2 A2 0 VBN 0 1
XS A A2 VBN VSS mirror_series
VG G 0 1.2
XF A3 A4 G VSS fold_n
XT A5 A6 G VSS mirror_series
VA3 A3 0 1.5
VA5 A5 0 1.5
VA4 A4 0 1.5
VA6 A6 0 1.5"""
    netlist = mirror_series().spice() + first_fold().spice()
    values = run(tmp_path, netlist, bench, "v(vbn) i(ea) i(ea2) i(va3) i(va5)")
    assert 0.5 < values["v(vbn)"] < 2.5
    assert values["i(ea)"] == pytest.approx(-10.5e-6, rel=1e-3)
    assert values["i(ea2)"] == pytest.approx(-10.5e-6, rel=1e-3)
    assert 0.3 < values["i(va5)"] / values["i(va3)"] < 0.7
