# ==============================================================================
# test_mirror_sim.py   Mirror netlists in ngspice with the kit models
# ==============================================================================

import os
import re
import shutil
import subprocess

import pytest

from lumploadreg.cells import mirror_fold, mirror_ratio3, mirror_top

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
    bench = """Iref VIN VBN 17.5u
XR1 VBN VBN VSS VSS sg13_hv_nmos w=5u l=20u ng=1
XR2 VBN VBN VSS VSS sg13_hv_nmos w=5u l=20u ng=1
EA A 0 VBN 0 1
EA2 A2 0 VBN 0 1
XF A A2 VBN VSS mirror_fold"""
    values = run(tmp_path, mirror_fold().spice(), bench, "v(vbn) i(ea) i(ea2)")
    assert 0.5 < values["v(vbn)"] < 2.5
    assert values["i(ea)"] == pytest.approx(-17.5e-6, rel=1e-3)
    assert values["i(ea2)"] == pytest.approx(-17.5e-6, rel=1e-3)
