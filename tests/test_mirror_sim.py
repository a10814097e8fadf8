# ==============================================================================
# test_mirror_sim.py   Mirror netlists in ngspice with the kit models
# ==============================================================================

import os
import re
import shutil
import subprocess

import pytest

from lumploadreg.cells import mirror_fold, mirror_ratio3, mirror_series, mirror_top

# Drains are held at the diode voltage by a controlled source, so the mirror
# has no systematic error and the current ratio is the unit ratio alone.  A
# source current is positive into its plus node: the pmos mirror pushes
# current into B, the nmos sinks pull it out of A and A2.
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


def test_mirror_top_copies_the_diode_current(tmp_path):
    bench = """Iref C 0 15u
EB B 0 C 0 1
XT C B VIN mirror_top"""
    values = run(tmp_path, mirror_top().spice(), bench, "v(c) i(eb)")
    assert 1.0 < values["v(c)"] < 3.3
    assert values["i(eb)"] == pytest.approx(15e-6, rel=1e-3)


def test_mirror_ratio3_gives_three(tmp_path):
    bench = """Iref C 0 5u
EB B 0 C 0 1
XT C B VIN mirror_ratio3"""
    values = run(tmp_path, mirror_ratio3().spice(), bench, "i(eb)")
    assert values["i(eb)"] == pytest.approx(15e-6, rel=1e-3)


def test_mirror_fold_sinks_match_the_reference(tmp_path):
    bench = """Iref VIN VBN 10.5u
XR1 VBN VBN VSS VSS sg13_hv_nmos w=5u l=10u ng=1
XR2 VBN VBN VSS VSS sg13_hv_nmos w=5u l=10u ng=1
EA A 0 VBN 0 1
EA2 A2 0 VBN 0 1
XF A A2 VBN VSS mirror_fold"""
    values = run(tmp_path, mirror_fold().spice(), bench, "v(vbn) i(ea) i(ea2)")
    assert 0.5 < values["v(vbn)"] < 2.5
    assert values["i(ea)"] == pytest.approx(-10.5e-6, rel=1e-3)
    assert values["i(ea2)"] == pytest.approx(-10.5e-6, rel=1e-3)


# The stacked sinks are matched by a reference of the same stacks, and their
# 20 um channel must draw less than the 10 um sinks at the same gate voltage.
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
XF A3 A4 G VSS mirror_fold
XT A5 A6 G VSS mirror_series
VA3 A3 0 1.5
VA5 A5 0 1.5
VA4 A4 0 1.5
VA6 A6 0 1.5"""
    netlist = mirror_series().spice() + mirror_fold().spice()
    values = run(tmp_path, netlist, bench, "v(vbn) i(ea) i(ea2) i(va3) i(va5)")
    assert 0.5 < values["v(vbn)"] < 2.5
    assert values["i(ea)"] == pytest.approx(-10.5e-6, rel=1e-3)
    assert values["i(ea2)"] == pytest.approx(-10.5e-6, rel=1e-3)
    assert 0.3 < values["i(va5)"] / values["i(va3)"] < 0.7
