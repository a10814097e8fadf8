# lumploadreg

lumploadreg generates wlreg, a word-line read regulator for SG13G2 memories. wlreg
is the feedback-cascode compensated low-dropout regulator of *Very Fast Recovery
Word-line Voltage Regulator for Multilevel Nonvolatile Memories* (Section 2), built
of 3.3 V sg13_hv devices. It takes VIN from the charge pump (2.9 to 3.6 V) and VREF
of 1.2 V, and holds VOUT at 2.5 V on 50 pF while a 2 pF word line is selected.

## 1 Status

The generator, the sizing of the block (Section 6), every cell of its devices and
the schematic netlist of the whole block (views/wlreg.spice, Section 7) exist. The
dc, iq, dropout, linestep, startup, vinramp, vindip, wlstep, loop and psrr benches
run on that netlist, loop on views/wlreg_probe.spice, the same block with its sense
point on a SENSE port. Every gating row of the specification and every own row that
gates is met on the schematic at every corner of the configuration, the five locked corners
and ss_hot_highvin_bcs, a corner crossing that the project keeps (signoff run in CI
at 8050750). Cvcn of 2 pF on a Vcn stack of two units holds the PSRR at 20 MHz to
-39.0 dB or better, the no-load recovery to 39.2 ns or less and the phase margin to
60.08 deg or more, and the sizing gives the layout a wiring budget of 74 fF at node B
(doc/sizing.rst at 8050750; design review, Section 11). The crossings are run outside CI by `make crossings`
(Section 2), and doc/crossings.rst gives every row at each of them; with RB of 12
units the quiescent current is at most 52.23 uA there and at every crossing (design
review CX1, and `make crossings` at 8050750). The stretch rows psrr_stretch, recovery_cl20, recovery_cl80 and psrr_load are missed.
The planted faults cc_to_b and m13_quarter_pm are caught; m13_quarter is not (design
review WS2). The other benches, the layout of the whole block and every other row, cell and fault of the
specification are open and listed in signoff/pending, with their reasons.

The cells of wlreg are given in the table below. Each transistor cell is one row of
a unit device of the sizing, one unit for each finger, with a dummy at each end and
its own guard ring, and every branch names its drain, gate and source (Section 4).

| Cell        | Content                                        | Sign-off |
|-------------|------------------------------------------------|----------|
| pass_mp     | MP of 32 units and its replica MPR of one, sg13_hv_pmos 2.5/0.45 um, gate B, source VIN, drains VOUT and RR, on 2 um tracks | drc, lvs, lef, pex, rebuilt |
| pair_in     | M1 (gate VREF, drain A) and M2 (gate FB, drain A2), sg13_hv_pmos 8 x 4/5 um each, ABBA over BAAB, own n-well at TAIL | drc, lvs, lef, pex, rebuilt |
| mirror_tail | tail M5 of 2 units (drain TAIL) and its reference diode M5D of one on VBP, sg13_hv_pmos 4/1 um | drc, lvs, lef, pex, rebuilt |
| mirror_fold | sinks M11 (drain A) and M12 (drain A2) of 5 units each, the sink reference diode MBN on VBN, the tail feed MT (drain VBP) and the Vcp feed MFP (drain VCP) of one unit each, sg13_hv_nmos 2.5/10 um, gate VBN, in ring_p | drc, lvs, lef, pex, rebuilt |
| pair_cg     | M13 (node A to node B) and M14 (node A2 to node C), sg13_hv_nmos 12 x 10/0.5 um each, gate VCN | drc, lvs, lef, pex, rebuilt |
| mirror_top  | M10 (drain D10) and M9 (drain D9), sg13_hv_pmos 6 x 10/2 um each, gate C, in ring_n | drc, lvs, lef, pex, rebuilt |
| cascode_top | M10C (D10 to node C) and M9C (D9 to node B), sg13_hv_pmos 6 x 10/1 um each, gate VCP | drc, lvs, lef, pex, rebuilt |
| bias_n      | beta multiplier diode MB1 on NBN and MB2 of 4 units from NBP to NRB, sg13_hv_nmos 2/4 um | drc, lvs, lef, pex, rebuilt |
| bias_p      | beta multiplier diode MB3 on NBP, MB4 (drain NBN), MFN of 2 units (drain VBN) and MFC of 2 units (drain VCN), sg13_hv_pmos 2/4 um, gate NBP | drc, lvs, lef, pex, rebuilt |
| startup_n   | pull-down MS3 of node X, 4 units on gate NBN, and the injector MS2 from NBP, one unit on gate X, sg13_hv_nmos 4/4 um | drc, lvs, lef, pex, rebuilt |
| startup_p   | pull-up MS1 of node X, sg13_hv_pmos 0.3/10 um, gate VCN | drc, lvs, lef, pex, rebuilt |
| floor_ff    | floors MA1 (drain VIN, source A) and MA2 (source A2) on gate VCN, and the antiparallel diodes MD1 (NFF to FB) and MD2 (FB to NFF), sg13_hv_nmos 1/1 um | drc, lvs, lef, pex, rebuilt |
| stack_vcn   | diode MC1 of 2 units on VCN over diode MC1B of 2 units on NC1, sg13_hv_nmos 1/5.5 um | drc, lvs, lef, pex, rebuilt |
| stack_vcp   | diode MC2 on VCP, sg13_hv_pmos 3.2/2.4 um | drc, lvs, lef, pex, rebuilt |
| ring_n      | ntap ring to VIN of mirror_top, n-well inside | drc, lef, pex, rebuilt; lvs open |
| ring_p      | ptap ring to VSS of mirror_fold               | drc, lef, pex, rebuilt; lvs open |
| rdiv        | R1 of 13 and R2 of 12 rppd units (0.5/19.2 um, 10.006 kOhm each by the PCell formula, doc/primitives.rst) from VOUT through FB to VSS, in a ptap ring | drc, lvs, lef, pex, rebuilt |
| rbias       | RB of 12 rppd units of the same size from NRB to VSS and the replica limit RREP of 6 units from RR to VBN, in a ptap ring | drc, lvs, lef, pex, rebuilt |
| ccomp       | Cc of 2 x 2 cap_cmim units of 20 x 20 um (603.80 fF each, 2.4152 pF in total by the PCell formula), top plate A, bottom plate SENSE | drc, lvs, lef, pex, rebuilt |
| cbyp        | Cb of 1 x 2 cap_cmim units of 9.935 x 9.935 um (149.95 fF each, 299.89 fF in total), top plate B, bottom plate VIN | drc, lvs, lef, pex, rebuilt |
| cvcn        | Cvcn of 2 x 2 cap_cmim units of 18.195 x 18.195 um (500.05 fF each, 2.0002 pF in total), top plate VCN, bottom plate VSS | drc, lvs, lef, pex, rebuilt |
| cff         | Cff of 2 x 2 cap_cmim units of the ccomp unit (2.4152 pF), top plate NFF, bottom plate SENSE | drc, lvs, lef, pex, rebuilt |

Seventeen more cells are not part of wlreg. They take the generators to the
corners of what the regulator may ask for, and pass through the same sign-off
checks as the wlreg cells. They are listed in the table below.

| Cell           | Arrangement |
|----------------|-------------|
| mirror_min_n   | nmos at the kit's smallest device, 0.3/0.45 um |
| mirror_min_p   | pmos diode at the kit's smallest device, 0.3/0.4 um |
| mirror_ratio3  | 1:3 pmos diode mirror, two dummies at each end |
| mirror_three   | three nmos branches of 2, 4 and 2 units |
| mirror_diode_n | nmos diode of one unit beside two |
| mirror_single  | one pmos diode unit alone |
| mirror_series  | two nmos sinks of 2 x 5/20 um, each 20 um channel two 5/10 um devices in series |
| mirror_stack3  | pmos diode mirror whose units are stacks of three devices |
| row_chain_n    | three branches on three gates at the kit's smallest nmos, one branch's source on another's drain and a gate on a drain |
| row_single_p   | one pmos device of the kit's largest unit, 10/10 um, with its source off the rail |
| row_stack_n    | two nmos stacks of two devices on two gates, one on its own source, two dummies at each end |
| pair_min       | the input pair at the kit's smallest pmos, 0.3/0.4 um |
| pair_eight     | a pair of eight 2/1 um units each, two dummies at each end of both rows |
| rarray_min     | two resistors of two rppd units at the kit's smallest unit, 0.5/0.5 um |
| rarray_three   | a string of three resistors of 1, 4 and 6 units, the lone unit in the middle |
| mim_min        | two cap_cmim units of 1.14 x 1.15 um side by side, the kit's smallest side |
| mim_grid       | 3 x 2 rectangular cap_cmim units of 5 x 8 um |

The 1:3 mirror of mirror_ratio3 has two branches with an odd number of units, and
one row cannot give both the same centroid. Its offset is measured from the GDS by
tests/test_centroid.py and stays a listed miss in that file until the generator can
draw two rows.

In mirror_fold the sinks M11 and M12 hold five units each and the three one-unit
devices sit in the middle. M11 and M12 take the places either side of MBN there,
and one pair of their units in the first half of the row is swapped, so M11, M12
and MBN share the centroid of the row. MT and MFP stand two pitches either side of
it, a ratio error of the tail and Vcp feeds that no offset depends on.
tests/test_cells.py measures both from the GDS, and the centroids of pair_cg,
mirror_top, cascode_top, pass_mp, mirror_tail, bias_n and startup_n agree within
the grid step.

The pair and the resistor arrays are common centroid by construction. Their
centroids are measured from the GDS by `lumploadreg.checks.centroids`, which traces
each device to its labelled net through Metal1 to Metal3 and the vias, and the
tests require every pair of branches or chains to agree within the 5 nm grid step
in x and in y. The rdiv netlist gives R1/R2 = 13/12 by `lumploadreg.netlist.divider_ratio`,
and ngspice puts FB at 1.2 V for VOUT at 2.5 V. In that run (test_rdiv_in_ngspice
of tests/test_divider.py, res_typ, 27 C) each rppd unit simulates at 9.89 kOhm,
1.2 % under the 10.006 kOhm that `Kit.resistance` gives by the kit's PCell formula,
because the model adds its own line width delta on top of the subcircuit's. The
ratio is not affected.

The bottom plate (Metal5) of a MIM unit carries the larger parasitic to the
substrate. In ccomp it is therefore placed on SENSE, which is VOUT on 50 pF, and
the top plate on the folding node A. In cbyp the bottom plate is on VIN, which is an
AC ground. Cc must lie between 2 and 3 pF and Cb must not exceed 0.3 pF, the bound
that the no-load recovery sets. ccomp is sized so that Cc stays inside its range
at the cap corners, which scale the MIM capacitance by 0.9 and 1.1. cbyp uses the largest square unit on the 5 nm grid
that meets this bound, so a unit one grid step larger fails it. The totals are
computed from the committed netlists by `lumploadreg.netlist.capacitance`. In
test_ccomp_and_cbyp_in_ngspice of tests/test_mim.py (cap_typ, 27 C, 1 MHz), ccomp
simulates at 2.4128 pF and cbyp at 0.2993 pF, 0.10 % and 0.20 % under the PCell
formula, because the model leaves out the 0.01 um line width delta.

The lvs check of signoff refuses a cell whose schematic holds no device, which a
guard ring is. Both ring cells therefore stay open in signoff/pending. The closed
ring and its label are checked by `lumploadreg.checks.ring_problems` in
tests/test_ring.py, every ring by the structure check of `make checks`
(Section 5), and the tie of each ring to the device bodies is compared by lvs of
the mirror cell that holds it.

The two stretch rows of the specification (psrr_stretch and area) are printed by
signoff as not measured. They gate nothing, and signoff admits no pending row under
which nothing fails, so they are not in signoff/pending.

## 2 Use

Two commands are needed, from the project's root:

    make        # views and sign-off
    make test   # sign-off and unit tests

Both work on a fresh clone. make creates the Python environment .venv from
pyproject.toml (with Python 3.11) when it is missing or older than pyproject.toml,
and sets PDK=ihp-sg13g2 and, unless given, PDK_ROOT=/opt/pdk, because the machine
defaults to another kit. `make test` draws every cell once, runs sign-off on those
views and then the unit tests, which read the bench figures they hold from
sign-off's runs (Section 7). `make unit` runs the unit tests alone, and those tests
then run their benches themselves.

make keeps the log of every ngspice run of the sizing and the unit tests in
build/runs, under a hash of its deck, and a run of the same deck reads the kept log
instead of simulating again (`lumploadreg.sizing.spice.run`, LUMPLOADREG_RUNS). Only
runs that passed and wrote nothing that the caller reads are kept, and a file that a
deck includes by its path counts with its text, so a view drawn again is simulated
again. The kit's model files do not count: `make clean` empties the folder, which a
new kit or ngspice needs.

`make views` writes the GDS of every cell into build/gds and the SPICE and LEF
views into build/views, then copies the SPICE and LEF views and doc/primitives.rst
into views/ and doc/, where they are committed. It reads the device table and the
cells alone and takes a few seconds. `make netlists` writes the SPICE views alone
into build/netlists and copies them into views/, with no GDS, LEF or sizing run, and
is the build of every netlist fault. `make sizing` runs the sizing study
(Section 6) and writes doc/sizing.rst, and `make build` does both into build/. The
sign-off configuration declares the views and both documents as rebuilt, so
sign-off fails when a committed one differs from the one just built. GDS files are
never committed.

`make mc` runs the dc bench with 300 mismatch samples at every locked corner and
both loads through `signoff sim`, outside CI, and writes doc/monte_carlo.rst from
the figures that signoff printed. Its run at 9d8f11a took 15 minutes on 6 cores, the
install of .venv included.

`make transfer` writes doc/transfer.rst, the transfer from VIN to every net of wlreg
at 20 MHz in the psrr bench's operating point at tt and ff_cold_highvin, no load and
1 mA, beside the sized core's (Section 7). It takes a few seconds.

`make crossings` runs every bench once at the corner crossings through `signoff
sim`, outside CI, on the schematic, and writes doc/crossings.rst with every row's
worst figure at each crossing. signoff/crossings.toml includes signoff/wlreg.toml and
adds the crossings as corners: every transistor corner with the bcs passives at
125 C and both supplies, fast and hot at 2.9 V, slow and cold, and passives against
transistors at both ends of the temperature range. CROSSING_JOBS sets the cores
(2 unless given). The mismatch rows are left out. Its run at 8050750, 504 ngspice
runs at 18 crossings, took 7.6 minutes on 6 cores with CROSSING_JOBS=6.

doc/ci_budget.rst gives the time of `.ci/run` by step, bench and fault, measured on
a clean clone pinned to two cores: 25 min 1 s at c09969e with Cvcn of 2 pF and the
node-B allowance in the sizing, 28 min 39 s at 1004979 with the kept crossing as a
sixth corner, 25 min 25 s at 200be48, and 52 min 50 s at dc1e443 on the same machine,
so that the benches on the extracted block can fit under the 45-minute target.

The machine tools that the project expects are given in the table below. None of
them can be installed by pip.

| Tool       | Used by |
|------------|---------|
| make       | every step |
| python3.11 | the generator and the unit tests, in .venv |
| ngspice    | the sizing, mirror, divider and MIM simulations in the unit tests, sign-off |
| klayout    | sign-off DRC |
| magic      | sign-off extraction |
| netgen     | sign-off LVS |
| openvaf    | the behavioural model, once it exists |
| signoff    | `make signoff` |
| ihp-sg13g2 | the kit under PDK_ROOT, for layers, PCells and models |

`.ci/run` installs make from Debian where it is missing, checks every other tool
and the kit first, and stops with `ci: missing on this machine: NAME` (or
`ci: no ihp-sg13g2 kit under PDK_ROOT`) before anything runs. It then calls
`make test`. Under make alone a missing tool stops the first step that calls it,
with the shell's `No such file or directory` and make's error 127, and a missing
ngspice fails the mirror simulation tests.

## 3 Sign-off

The project needs the `signoff` command of the machine. It is the project's
sign-off, and it runs as `signoff run signoff/wlreg.toml` and
`signoff run signoff/rom8x8.toml`. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which
is the state of the project until every row is met.

The specification is the locked copy in signoff/wlreg.limits.toml and
signoff/rom8x8.limits.toml, which the configurations include and which is never
edited here.

## 4 Generator

Each primitive is a frozen dataclass whose sizes are pint quantities, checked for
dimension, sign and the kit's 5 nm manufacturing grid when the object is built.
Every hv device must lie inside the range that the kit documents for its PCell, a
finger width of 0.3 to 10 um and a length of 0.45 um (nmos) or 0.4 um (pmos) to
10 um. The range is read from the kit's PCell technology file (the keys
nmosHV_minW to pmosHV_maxL), and a size outside it is refused with a FieldError
that names the field, the value and the range. A longer channel is drawn as a stack
of devices in series (the series field of DeviceRow), each inside the range. A
cap_cmim unit must have sides of 1.14 um to 1 mm (cmim_minLW and cmim_maxLW), a
capacitance inside cmim_minC to cmim_maxC and an area inside the Mim_f and Mim_g
rules. A 1.14 um square has 1.2996 um^2, under the 1.3 um^2 of Mim_f, so mim_min
has units of 1.14 x 1.15 um.
`python -m lumploadreg.netlist views/*.spice` scans every committed view for an hv
device outside the range, and the unit tests run it. One object writes a SPICE subcircuit, a GDS cell and a LEF
macro. The GDS is drawn with klayout.db and the kit's SG13_dev PCells, loaded in
process, and the layers and rules are read from the kit under PDK_ROOT. gdstk is
not used, because the kit's device PCells are KLayout PCells and only klayout.db
can draw them in process.

The primitives and their fields are given in the table below. doc/primitives.rst
holds the unit device, arrangement, centroids and dummies of every cell, and the
unit and total capacitance of every MIM array. It is
written by `python -m lumploadreg.doc` during `make build`, committed, and declared
as a rebuilt view, so sign-off fails when it is stale.

| Primitive     | Fields | Arrangement |
|---------------|--------|-------------|
| DeviceRow     | model, unit size, branches (name, units, drain, gate and source net), dummies, series, track width | one row, branches interleaved about the middle, one gate bus or a gate track above the row for each gate net, a gate net that is also a drain or source strapped to it in Metal3 |
| DiffPair      | unit size, units (a multiple of 4), first and second half, source, dummies | ABBA over BAAB in two rows, own n-well at the source |
| ResistorArray | rppd unit size, resistors (name, units, start and end net), dummies | one row, resistors interleaved about the middle, each unit straight with the PCell's own l |
| GuardRing     | tap, inner size, ring width, net | closed ptap ring on VSS or ntap ring on VIN or a named well net |
| MimArray      | cap_cmim unit size, columns, rows, top and bottom net | grid of equal units in parallel, TopMetal1 straps along the rows to a west spine, Metal5 straps along the columns to a south spine |

A mirror is the DeviceRow whose branches share one gate and hold their sources on
the rail, and `mirrored()` gives its branches. A branch whose source is the other
device type's rail, whose name repeats, whose drain, gate or source is missing,
whose gate is on its own rail, or whose drain is the rail or its own source, is
refused with a FieldError.

The packages that the generator imports are given in the table below.

| Package  | Use |
|----------|-----|
| klayout  | GDS drawing with the kit's PCells, own layout checks |
| numpy    | tables and waveforms of the block's runs, their measures and the sizing's small solves |
| scipy    | the sizing's fits (least_squares), roots (brentq, newton) and step integration (solve_ivp) |
| pint     | quantities with units in every primitive field |
| pytest   | unit tests |

## 5 Own layout checks

`make checks` runs `python -m lumploadreg.checks` on every GDS in build/gds, and
`make test` runs it before sign-off. It prints one line for
every violation, with its place and measured value, and fails on a missing, empty
or unreadable GDS with one line `error FILE: reason`. An unknown option ends with
the usage line and status 2, and no case ends in a Python traceback. The GDS reading
that the checks share is in `lumploadreg.gdsread`, beneath checks, rules and
structure. The limits are read from the kit's DRC rule table and are given
in the table below.

| Check | Rule |
|-------|------|
| LU.b | Every part of an N+ Activ area outside an n-well lies within 20 um of a pSD substrate tie |
| M1.e, M1.f | Metal1 space 0.22 um beside a line wider than 0.3 um over a run above 1 um, 0.6 um where width and run pass 10 um |
| M2.e to M5.f | Metal2 to Metal5 space 0.24 um beside a line wider than 0.39 um over a run above 1 um, 0.6 um where width and run pass 10 um |
| TM2.bR | TopMetal2 space 5 um beside a line wider than 5 um over a run above 50 um |
| Rings | Every tap bent into a ring is one closed loop in Activ and Metal1, and every nmos channel and rppd body lies inside a closed ptap ring and every pmos channel inside a closed ntap ring |
| Dummies | Both end units of every rppd row are dummies, with their two heads on one net |

The tie distance is decided to within 1 nm. The ties are grown by a 1024-sided
polygon of 20 um radius, whose corners lie on the 1 nm database grid, and every
N+ part left outside is reported with its largest distance, taken over its corners
and a grid of 40 steps across it. A wide line is the part of a
layer that survives shrinking and growing by half the rule's width. Spaces are
taken between all edges of the layer, notches included, and a space counts when
the part of one edge that lies on a wide line runs more than the rule's run
beside the other edge. In tests/test_rules.py two wide Metal1 lines 0.215 um
apart are caught this way. The kit's own deck takes M1.e as a separation between
the layer and its wide part, where each wide edge is shielded by the same edge of
the layer. Run by its run_drc.py (table metal1, flat mode) on a GDS holding such
a pair of 0.31 um lines and a 0.31 um line beside a 0.2 um one, both 0.215 um
apart over 1.01 um, it reported only the second pair.

The planted faults rdiv_dummy and ring_segment of the sign-off configuration
apply a patch from tests/faults/ to a copy of the project, and `make checks` must
then print "dummy missing" or "ring open".

## 6 Sizing

The package `lumploadreg.sizing` sizes wlreg from the specification. Its device
table (`lumploadreg.design.wlreg()`) gives every device of the block with
its total width, length, fingers and four nets, and the resistor units and
capacitors. The later cells and the regulator netlist are to be generated from
it, so no size is typed twice. The cells of Section 1 take their devices from it
through `lumploadreg.cells.sized_row`, which refuses devices of another unit, type
or body net, and tests/test_cells.py reads the sizes and nets back from the
committed views. The MIM arrays are the other way round: ccomp, cbyp and cvcn are
drawn in lumploadreg.cells, and the sizing reads their capacitance at each corner
from an ngspice run of the cell.

Every device figure comes from the kit's models at the device's own operating
point, at each corner of signoff/wlreg.toml, the locked corners of
signoff/wlreg.limits.toml and the crossing that the project keeps (Section 7). The branch
currents follow from the beta multiplier current through the mirror ratios, and
each node voltage is set by the device that forces it. The node voltages are found
by scipy's Newton iteration over ngspice runs in which every terminal of every
device is driven, so no run can fail to converge. Each device's slope is raised
where needed so that no node moves by more than 0.15 V in one step, and the point
is taken when every node current balances to 1e-4 of its branch. The beta multiplier is solved on a grid
of forced currents with every device at its own drain voltage. Each ngspice run
has its own folder and one thread, and the runs of the corners go side by side.

The word-line step is integrated in the time domain by `recovery.py` with scipy's
solve_ivp (RK23, at most 600000 evaluations of the right-hand side): nodes A, B
and OUT, Vcn with Cvcn and its diode stack, the sink reference fed by the replica,
the top mirror behind the pole of node C, and the word line behind the driver's
current from the kit's model. MP, M13 and the sink reference carry EKV currents
(`ekv.py`) fitted to the kit's model at every corner and state by scipy's
least_squares from three starts, and a fit whose worst residual passes 0.25 of the
largest current is refused. `supply.py` solves
VOUT over VIN at 20 MHz on the closed loop of nodes A, B and OUT, and `offset.py`
gives the random offset at three sigma from the kit's mismatch parameters, group by
group. `core.py` writes the sized core as an ngspice netlist with ideal bias
currents. It is a sizing check and never a signed-off cell. `comparison.py` runs
it: a VIN ramp, the power-up with VREF rising and the line step at every corner,
and the loop gain by Tian probe, the word-line step, the rejection of VIN and 40
mismatch seeds at tt.

`python -m lumploadreg.sizing OUTPUT.rst` writes doc/sizing.rst, which `make
build` makes and sign-off compares as a rebuilt view. It gives the reproduction
of eqs. (1) and (2) of the reference, the device table, the operating point at no
load, 1 mA and with the replica fully on, the adaptive scaling, the cascode and
start-up margins, the reference's eqs. (3) to (6) and (9), the phase margin and
crossover of the three-node return ratio at SENSE for CL 20, 50 and 80 pF with M13
at W and W/4, the recovery time constant and the word-line step at every corner,
load, CL and M13 width, the wiring that node B may gain, the rejection of VIN, the
offset, the quiescent current of every branch, the current that MP carries at 300
mV, the capacitance at node B with the wiring budget of the layout, the core's
figures beside the predictions, every row
of the specification with its worst predicted place, and every check of the sizing
with its worst place. The checks and their bounds are given in the table below.
Every bound named by a row is read from the locked specification.

| Check | Bound |
|-------|-------|
| iq | quiescent current of every branch at no load, at most the iq row |
| phase_margin | return ratio at SENSE, M13 at W, at least the phase_margin row |
| dropout_current | MP at 300 mV with its gate at node A's 1 mA level carries the 1 mA load and the divider |
| saturation | drain-source voltage above saturation at least 0 V, every device but MP, MPR, the start-up branch and the floors and diodes of floor_ff, at no load, 1 mA and with the replica fully on |
| floor_leak | current of MA1 and MA2 at most 0.01 of the folding current, at no load, 1 mA and with the replica fully on |
| startup_x | node X of the start-up branch at most 0.1 V |
| startup_leak | MS2 current at most 0.01 of the bias current |
| vcn_coupling | share of a step at nodes A and B that reaches Vcn through M13 at most 0.25 |
| recovery | step model at CL 50 pF, M13 at W, no load and 1 mA, at most the recovery row |
| psrr | supply model at no load, at most the psrr row |
| node_b_wiring | wiring at node B that the recovery, phase_margin and psrr rows allow on the schematic, each less its reserve, at least 40 fF |
| vout_mismatch_low, vout_mismatch_high | 2.5 V less and plus the offset at three sigma, inside the vout_mismatch row |
| regulating, vout_low, vout_high | core at the end of the VIN ramp, regulating and inside the vout row |
| startup_peak | core power-up, at most the startup_peak row |
| startup_settled_low, startup_settled_high | core at the end of the power-up, inside the startup_settled row |
| line_step | core line step, at most the line_step row |

The three-node network leaves out the node C pole of the top mirror (given beside
it), the coupling of node B to Vcn through M13 and the small-signal path of the
replica. The model is compared with an ngspice AC run of the same network in
tests/test_sizing_loop.py, and the predicted quiescent current with one ngspice
operating point of the sized bias network at tt in tests/test_sizing_bias.py.
tests/test_sizing_recovery.py compares the step model's recovery with the core's
word-line step at tt, and the hand time constant with the core at Cb of 1 pF.
tests/test_sizing_compare.py compares the rejection of VIN at no load and the offset
with the core at tt, the offset against 40 mismatch seeds. The supply model solves
Vcn as a fourth node beside A, B and OUT. While it held Vcn still it gave -25.3 dB at
1 mA against -20.1 dB on the core, past the 4 dB that the test allows, a listed miss;
with Vcn it gives -22.0 against -22.4 dB, and -41.9 against -43.7 dB at no load
(doc/sizing.rst at 8050750, Section 10).
tests/test_sizing_numerics.py compares every figure of the sizing at tt with the
values that the sizing gave before its fits, roots and integration moved onto scipy
(tests/cases/sizing/tt.json, written at commit e5348cc by make_tt.py beside it),
each kind within a tolerance that its comment gives. It sizes the design of that
commit for the comparison (RB of 10 units, the Vcn diodes 4 um and the Vcp diode
2 um long), because the figures of the present design differ by design.

The device table lies beneath both the cells and the sizing, so the cells never
import the sizing. The layers of the package are given in the table below, each
importing only from the layers above it in the table.

| Layer | Modules |
|-------|---------|
| units and kit | `units`, `tech` |
| drawing and reading | `plan`, `netlist`, `gdsread` |
| own layout checks | `rules`, `structure`, `checks` |
| primitives | `lumploadreg.primitives` |
| device table | `design` |
| cells | `cells`, `doc` |
| block | `regulator` |
| sizing | `lumploadreg.sizing` |
| block measures | `measure`, `montecarlo`, `oplog`, `powerup`, `crossings` |
| views command | `__main__` |

tests/test_sizing_numerics.py holds that rule: no module outside the sizing but
the block measures imports it.

## 7 Block and Benches

`lumploadreg.regulator` composes wlreg of its cells. A Regulator holds the sized
design and the placed cells, each with its ports on the block nets of the same
names (SENSE of ccomp on VOUT). It is refused with a FieldError when a device of
the design is drawn by no cell or by two, when a cell draws it at another model,
unit count, unit size or on other nets, when rdiv holds other units than the
design's divider, and when a port or an inner net reaches fewer than two device
terminals. Every cell takes its devices from the design, and rdiv its R1 and R2
units from the design's divider field, so a change of the design reaches the
schematic and the layout together. views/wlreg.spice holds every cell's
subcircuit and the block of their instances, subcircuit wlreg with ports VIN VSS
VREF VOUT. It contains kit devices only: the bias comes from the beta multiplier
with RB in rbias, and Cc, Cb and Cvcn are the cap_cmim arrays ccomp, cbyp and
cvcn. The ideal-bias core of the sizing stays a sizing check.

The benches are plain ngspice decks under benches/, wired in signoff/wlreg.toml,
and are given in the table below. The adaptive bias has a latched state that an
operating point can find, so each deck ramps VIN from 0 V to the corner's supply in
10 us, and the block is read or stimulated only after that. A current load is
applied from 12 to 13 us, once VIN has settled, because a current sink on an
unpowered output drives it below ground. linestep and dropout then move VIN to the
level their row names (2.9 V and 3.3 V) by 12 us, the same at every corner.

| Bench | Prints | Rows |
|-------|--------|------|
| benches/dc.sp | vout and vb (node B) at 20 us, vout_pp_mv over 18 to 20 us with no stimulus, the whole ramp at a largest step of tmax, 50 ns unless set | vout and vout_mismatch at 50 ns, quiet at 10 ns, at no load and 1 mA |
| benches/iq.sp | iq_ua, the mean VIN current over 15 to 16 us, no external load | iq |
| benches/dropout.sp | dropout_mv, VIN minus VOUT at the first sample at which VOUT lies 25 mV under its value at 20 us, while VIN falls from 3.3 V at 20 us to 2.2 V at 75 us, 1 mA load | dropout |
| benches/linestep.sp | dev_mv, the largest excursion of VOUT over 20 to 30 us from its value at 20 us, VIN stepped from 2.9 to 3.6 V at 20 us and back at 25 us with 1 us edges | line_step at no load, line_step_load at 1 mA |
| benches/startup.sp | vout_peak, vout_end at 20 us and t_settle_us, VIN ramped from 0 V to the corner's supply in 10 us from a discharged block with VREF at 1.2 V x VIN / 1.5 V up to 1.2 V; and the windup while VIN lies between 2.0 and 2.5 V: a_low_v and b_low_v, the lowest voltages of nodes A and B, a_gap_v, the largest drop from Vcn to node A, and t_lift_us, the last sample after VIN passes 2.0 V at which node B lies within 0.2 V of node A | startup_peak at no load, startup_peak_load at 2.5 kOhm, startup_settled at both; the windup figures are printed only |
| benches/vinramp.sp | ramp_peak and ramp_end, VIN ramped as in startup in tramp, 40 or 400 us, the run ending 20 us after the ramp | ramp_peak and ramp_settled, both ramps, no load and 2.5 kOhm |
| benches/wlstep.sp | t_recover_ns, drop_mv and overshoot_mv: from an operating point led by the nodeset of the regulating state (benches/regulating.inc), the word-line driver selects a discharged 2 pF line from VOUT at 200 ns, CL 50 pF unless cload says otherwise, and the 500 ns after the edge are read | recovery at no load, recovery_load at 1 mA, the stretch rows recovery_cl20 and recovery_cl80 at no load |
| benches/loop.sp | pm_deg, ugf_mhz and gain_db of the loop gain of wlreg_probe broken between VOUT and SENSE by Tian's double injection, 1 Hz to 1 GHz at 10 points a decade, from the operating point led by regulating.inc, and fzero_mhz, where the phase comes back up through -135 deg, at no load only | phase_margin at CL 20, 50 and 80 pF, no load and 1 mA |
| benches/psrr.sp | psrr_20meg_db, VOUT over VIN at 20 MHz with 1 V of AC on VIN, CL 50 pF, at iload, and psrr_20meg_1ma_db, the same at 1 mA | psrr and the stretch row psrr_stretch at no load, the own stretch row psrr_load at 1 mA |
| benches/vindip.sp | dip_peak, dip_low and dip_end from 30 to 62 us, after the 10 us power-up VIN falling from the corner's supply to 2.6 V at 30 us in 1 us, held 10 us and back in 1 us | dip_peak and dip_settled, no load and 2.5 kOhm; dip_low is printed only |

No measure of these decks can fail and void its run. A figure that has no answer
is printed as a failing value instead. dropout prints the span of its sweep, 1100
mV, when VOUT never falls by 25 mV or lies outside 2.425 to 2.575 V at 3.3 V.
linestep takes the excursion from 2.5 V when VOUT lies outside that band before the
first step, so a block that is not regulating fails. t_settle_us is the last sample
of startup outside the startup_settled band, and so the window length of 20 us when
VOUT ends outside it. startup carries its load as a conductance of iload / 2.5 V
from the start, 2.5 kOhm at 1 mA and none at no load, and it runs the whole netlist,
so the beta multiplier and the start-up branch must bring up the bias.

The figures of the signoff run of these benches on the schematic in CI at commit
ebe083f (`signoff run signoff/wlreg.toml`, with the start-up windup change below)
are given in the table below, at no load and at 1 mA (2.5 kOhm
for startup). The peak without the change (commit f10216d) stands beside.

| Corner | Dropout (mV) | Line step (mV) | Start-up peak (V) | Peak without (V) | VOUT at 20 us (V) | t_settle (us) |
|--------|--------------|----------------|-------------------|------------------|-------------------|---------------|
| tt | 150.4 | 10.61 / 4.77 | 2.546 / 2.499 | 2.654 / 2.594 | 2.4994 / 2.4986 | 7.36 / 7.81 |
| ss_hot_lowvin | 218.2 | 12.97 / 6.51 | 2.556 / 2.496 | 2.657 / 2.579 | 2.4990 / 2.4962 | 8.38 / 9.11 |
| ff_cold_highvin | 110.1 | 8.75 / 4.66 | 2.544 / 2.500 | 2.654 / 2.606 | 2.4997 / 2.4995 | 6.74 / 7.04 |
| fs_cold_lowvin | 138.0 | 9.87 / 4.69 | 2.536 / 2.499 | 2.647 / 2.596 | 2.4995 / 2.4985 | 8.37 / 8.85 |
| sf_hot_highvin | 180.6 | 11.63 / 5.81 | 2.564 / 2.498 | 2.666 / 2.591 | 2.4995 / 2.4980 | 6.74 / 7.23 |

Every start-up run ends in the regulating state, with VOUT inside the vout row.
The start-up figures are for a ramp from a discharged block. A ramp that restarts the
block soon after a power-down, while CL still holds charge, overshoots and fails
startup_peak.
Without the change VOUT followed VIN past its target at every corner (the windup of
design review SZ1), 0.6 to 3.1 mV above the sized core's peaks (doc/sizing.rst,
Section 10). The change is two parts, drawn in floor_ff and cff. MA1 and MA2, 1/1
um copies of M13 from VIN on nodes A and A2 with their gates on Vcn, floor both
nodes while the loop is saturated. Cff of four ccomp units from SENSE to NFF, which
the antiparallel diodes MD1 and MD2 join to FB, lifts FB ahead of VOUT while VOUT
rises by more than a diode's drop; at zero bias the diodes pass no small signal. Its
costs, all inside their rows: after the ramp the forward diode still discharges Cff
into FB, so VOUT creeps back from up to 3.8 mV low at 20 us and the own row quiet
reads up to 0.378 mV where it read microvolts (ss_hot_lowvin, 1 mA). The floors
carry 0.34 to 0.40 uA at 1 mA, where the adaptive bias lowers node A. The dropout
rose by 22 to 35 mV, because node B, pulled down to node A, now stops at the floor.
On the sized core the change moved the recovery at ss_hot_lowvin by 0.25 ns, the
phase margin at sf_hot_highvin, 1 mA and 20 pF by 0.07 deg and the PSRR at
ff_cold_highvin by 0.04 dB (tests/test_windup.py). The line step at no load is 1.2
to 1.5 times the sized core's, whose bias currents are ideal and do not follow VIN;
the cause was not studied further. At tt the dropout of 150.4 mV lies 5 % under the
157.8 mV that follows from the sizing's 1.92 mA through MP at 300 mV scaled linearly
to the 1.01 mA of load and divider, which tests/test_bench_measures.py holds within
35 %. 
The windup was measured first on the whole netlist, with the startup bench's windup
figures, and then with the change. The table below gives them at every corner and
load as without / with the change: without from `signoff sim signoff/wlreg.toml
startup --schematic` on the views of commit 1d594ea with the startup deck of ebe083f,
with from the same command at ebe083f. Without the change node A falls to 0.33 to
0.47 V while VIN is under the target, 1.38 to 1.54 V under Vcn, and node B, held to
it by M13 in triode, with it. The floor MA1 holds node A within 1.05 to 1.20 V of
Vcn, one gate-source voltage of MA1 at up to the 12.4 uA of M11 at tt, and node B
comes 0.23 to 0.43 V higher; M13 lifts node B 0.2 to 0.5 us earlier.

| Corner | Load | Peak (V) | Lowest A (V) | Lowest B (V) | Vcn - A (V) | t_lift (us) |
|--------|------|----------|--------------|--------------|-------------|-------------|
| tt | none | 2.654 / 2.546 | 0.410 / 0.744 | 0.412 / 0.748 | 1.470 / 1.103 | 8.00 / 7.60 |
| tt | 2.5 kOhm | 2.594 / 2.499 | 0.376 / 0.691 | 0.378 / 0.694 | 1.512 / 1.162 | 8.39 / 8.15 |
| ss_hot_lowvin | none | 2.657 / 2.556 | 0.474 / 0.719 | 0.476 / 0.724 | 1.395 / 1.121 | 9.10 / 8.69 |
| ss_hot_lowvin | 2.5 kOhm | 2.579 / 2.496 | 0.424 / 0.655 | 0.426 / 0.658 | 1.462 / 1.196 | 9.77 / 9.57 |
| ff_cold_highvin | none | 2.654 / 2.544 | 0.353 / 0.783 | 0.354 / 0.787 | 1.505 / 1.058 | 7.34 / 6.96 |
| ff_cold_highvin | 2.5 kOhm | 2.606 / 2.499 | 0.330 / 0.743 | 0.331 / 0.746 | 1.531 / 1.101 | 7.59 / 7.32 |
| fs_cold_lowvin | none | 2.647 / 2.536 | 0.377 / 0.793 | 0.378 / 0.797 | 1.505 / 1.054 | 9.10 / 8.63 |
| fs_cold_lowvin | 2.5 kOhm | 2.596 / 2.498 | 0.347 / 0.736 | 0.348 / 0.739 | 1.540 / 1.110 | 9.49 / 9.22 |
| sf_hot_highvin | none | 2.666 / 2.564 | 0.468 / 0.710 | 0.470 / 0.714 | 1.384 / 1.120 | 7.35 / 7.01 |
| sf_hot_highvin | 2.5 kOhm | 2.591 / 2.498 | 0.427 / 0.659 | 0.429 / 0.663 | 1.438 / 1.179 | 7.78 / 7.58 |

The change also holds on slower power-ups and on a VIN dip, which wind the loop up
the same way (vinramp and vindip). The table below gives the peaks as without /
with the change, from `signoff sim` of both benches on the same two netlists as
above, and the end values with it. The dip to 2.6 V lies under VOUT plus the dropout
at 1 mA, where VOUT falls to 2.40 to 2.47 V. At no load the dropout is under 100 mV
at 2.6 V, VOUT stays within 18 mV and the change does not move the dip's peak; at 1
mA it brings the peak from 2.578 to 2.653 V down to 2.519 to 2.569 V. The 400 us
ramp without the change already stays under the startup_peak bound; at 40 us the
peak without it is 2.574 to 2.580 V.

| Corner | Load | Ramp 40 us peak (V) | Ramp 400 us peak (V) | Dip peak (V) | Dip low (V) | End of 40 us / 400 us / dip (V) |
|--------|------|---------------------|----------------------|--------------|-------------|-------------------------|
| tt | none | 2.5752 / 2.5378 | 2.5181 / 2.5120 | 2.5112 / 2.5112 | 2.4890 / 2.4888 | 2.5000 / 2.5002 / 2.5001 |
| tt | 2.5 kOhm | 2.5310 / 2.4992 | 2.5015 / 2.4994 | 2.6271 / 2.5464 | 2.4495 / 2.4480 | 2.4992 / 2.4994 / 2.4993 |
| ss_hot_lowvin | none | 2.5753 / 2.5408 | 2.5174 / 2.5124 | 2.5067 / 2.5067 | 2.4942 / 2.4939 | 2.5000 / 2.5004 / 2.5003 |
| ss_hot_lowvin | 2.5 kOhm | 2.5206 / 2.4973 | 2.4994 / 2.4977 | 2.5779 / 2.5236 | 2.4114 / 2.3992 | 2.4973 / 2.4977 / 2.4976 |
| ff_cold_highvin | none | 2.5768 / 2.5364 | 2.5201 / 2.5116 | 2.5129 / 2.5129 | 2.4872 / 2.4870 | 2.5000 / 2.5001 / 2.5000 |
| ff_cold_highvin | 2.5 kOhm | 2.5400 / 2.4998 | 2.5048 / 2.5000 | 2.5923 / 2.5452 | 2.4703 / 2.4692 | 2.4998 / 2.5000 / 2.4999 |
| fs_cold_lowvin | none | 2.5737 / 2.5319 | 2.5192 / 2.5102 | 2.5046 / 2.5046 | 2.4956 / 2.4954 | 2.4999 / 2.5001 / 2.5001 |
| fs_cold_lowvin | 2.5 kOhm | 2.5350 / 2.4990 | 2.5035 / 2.4992 | 2.5854 / 2.5191 | 2.4649 / 2.4621 | 2.4990 / 2.4992 / 2.4991 |
| sf_hot_highvin | none | 2.5795 / 2.5451 | 2.5187 / 2.5138 | 2.5178 / 2.5179 | 2.4830 / 2.4828 | 2.5002 / 2.5006 / 2.5004 |
| sf_hot_highvin | 2.5 kOhm | 2.5264 / 2.4987 | 2.4998 / 2.4991 | 2.6528 / 2.5691 | 2.4241 / 2.4224 | 2.4987 / 2.4991 / 2.4989 |

The word-line step (wlstep) selects the discharged 2 pF line through the driver of
benches/wldriver.sp, an sg13_hv_pmos pull-up of 10/0.45 um in two fingers from VOUT
and an sg13_hv_nmos pull-down of 2/0.45 um, the sizing's, whose input falls from 2.5
V in 1 ns. The driver belongs to the benches, not to wlreg, and every bench that
selects a line includes it. The run starts from an operating point led by
benches/regulating.inc (see below the table). VOUT at the edge outside
2.425 to 2.575 V, or VOUT still 25 mV or more from it at the end of the window,
prints the window length of 500 ns. The figures of the signoff run in CI at 8050750
are given below, as t_recover (ns) / drop (mV) / overshoot (mV), at every corner of
the configuration. An earlier run at 0c04a57, with RB of 10 units, reached the
operating point at ff_cold_highvin and fs_cold_lowvin, and at tt with 1 mA, only by
ngspice's transient fallback; the paragraphs below the table give the cause and the
repair, after which every recovery moved by at most 2 ns (signoff run in CI at
200be48).

| Corner | CL 50 pF, no load | CL 50 pF, 1 mA | CL 20 pF, no load | CL 80 pF, no load |
|--------|-------------------|----------------|-------------------|-------------------|
| tt | 26.5 / 86.7 / 6.2 | 7.9 / 52.0 / 3.5 | 500 / 162.6 / 125.1 | 38.1 / 57.8 / 7.5 |
| ss_hot_lowvin | 38.8 / 86.9 / 6.8 | 11.6 / 53.7 / 3.5 | 175.8 / 166.0 / 82.0 | 55.2 / 57.8 / 7.7 |
| ff_cold_highvin | 20.5 / 86.6 / 6.1 | 6.5 / 54.3 / 3.9 | 500 / 161.9 / 148.0 | 29.5 / 57.8 / 7.4 |
| fs_cold_lowvin | 22.4 / 85.1 / 5.6 | 8.2 / 52.9 / 4.1 | 500 / 155.1 / 145.5 | 32.2 / 57.2 / 7.0 |
| sf_hot_highvin | 35.8 / 88.2 / 7.3 | 9 / 53.9 / 3.3 | 155 / 171.7 / 79.3 | 50.6 / 58.3 / 8.3 |
| ss_hot_highvin_bcs | 39.2 / 85.2 / 8.3 | 10.4 / 48.9 / 4.1 | 60.8 / 160.3 / 37.5 | 52.2 / 57.0 / 9.1 |

recovery and recovery_load are met at every corner of the configuration. The
operating point does not reach every state of the powered-up block (the feed-forward
node NFF sat at about 1.0 V in the operating point of the run at 0c04a57 and 1.85 V
after the ramp), so the same bench was also run then as a study with VIN ramped from
0 V in 10 us, as in dc, and the line selected at 30 us: every figure of that run's
table moved by at most 1.4 ns, 0.05 mV of drop and 0.07 mV of overshoot. At 20 pF MP
cannot sink
the overshoot, which falls back only with the divider current, so the stretch row
recovery_cl20 reads 60.8 ns to the whole window; at 80 pF the slower loop leaves
ss_hot_lowvin, sf_hot_highvin and ss_hot_highvin_bcs over 50 ns. Both gate nothing.
With Cvcn of 2 pF (design review, Section 11) the recovery at CL 50 pF fell by 2.0 to 4.0 ns and at
80 pF by 2.8 to 5.0 ns, and at 20 pF it rose by 21 to 28 ns at the three hot corners
that recover inside the window (signoff run in CI at 1004979 against 8050750).

The benches that start from an operating point (wlstep, loop and psrr) include
benches/regulating.inc. Up to commit dc1e443 it held a nodeset of the sizing's
operating point at tt and no load for every corner, and ngspice's Newton, gmin
stepping and source stepping all failed at ff_cold_highvin (every loop point, psrr
and wlstep), at fs_cold_lowvin (the loop points at no load, psrr and wlstep) and in
wlstep at tt with 1 mA, so the operating point came from ngspice's transient
fallback, which sign-off notes. Runs of the operating point alone of the three decks
at every corner and load (study runs on that tree) found two causes. NFF, the node
between Cff and the diodes MD1 and MD2, reaches no other net at zero bias but
through the diodes' subthreshold and junction currents, which are far under a
picoampere at -40 C. Newton could not place it: at ff_cold_highvin and no load one
deck left NFF at 1.67 V after gmin stepping and another at 1.98 V after the
fallback, with every other net the same. With a 1 TOhm resistor
from NFF to FB in a study netlist no run fell back at any corner. Second, the
nodeset of tt lies far from the state of the other corners and of 1 mA (the nets
referred to VIN follow vdd, and at 1 mA node B falls by 0.6 V and RR rises by 2 V),
so Newton from it fails where a closer start succeeds: with each corner's own
operating point as the nodeset every run converged at once.

The repair is in the benches, not in the block. regulating.inc sets ngspice's rshunt
option, 1 TOhm from every net to ground, which stands for the junction leakage of
NFF's diffusions. NFF then settles where MD2 passes that picoampere from FB, 0.3 to
0.5 V under FB, and VOUT, A, B and Vcn move by 0.01 mV or less (study runs of the
operating point with and without rshunt at tt and ff_cold_highvin). The nodeset of each net
is a plane in vdd and iload, fitted by least squares to its value at the end of the
dc ramp at the six corners of the configuration and both loads by
benches/make_regulating.py (largest misfit 0.22 V, at VBN, in the run that wrote the
committed file), because a deck sees neither the process nor the temperature of its
corner. psrr reads the circuit again with alterparam before its point at 1 mA, so the
nodeset follows the load. Every operating point of wlstep, loop and psrr at every
corner of the configuration and point then converges by Newton from the nodeset
alone, without gmin or source stepping: no log of these benches in the signoff run
in CI at 8050750 holds a warning, and sign-off notes no fallback. At the crossings
that the plane was not fitted to, ss at -40 C with typical or bcs passives, some of
these operating points need gmin stepping, though none takes the transient fallback
(doc/crossings.rst).

tests/test_operating_points.py runs the operating point of each of the three decks
at ff_cold_highvin at both loads and holds VOUT, A, B and Vcn within 5 mV of their
values at the end of the dc ramp (`lumploadreg.powerup`). In its run with `pytest -s`
on the tree of this change A, B and Vcn agreed within 0.01 mV and VOUT lay 0.50 to
0.51 mV higher, the creep of Cff through
MD1 that the ramp still shows at 20 us. The same test runs the whole loop deck there
at both loads and reads its log with `lumploadreg.oplog`, which names the way to the
operating point of each analysis (direct, gmin, source or transient) and refuses a
log cut short, an analysis without its data rows and a missing log. Every analysis
was direct. tests/test_oplog.py holds the reader on three logs of the project's runs
of loop and psrr at ff_cold_highvin under tests/cases/oplog: direct after the repair,
the transient fallback before it, and psrr's two analyses by gmin stepping followed by
two by the fallback before it.

tests/test_chargeshare.py runs benches/chargeshare.sp, the same driver and line on
CL of 50 pF charged to 2.5 V with no regulator, at every locked corner: in its run
with `pytest -s` at the tree of 0c04a57 the drop is 97.22 to 97.32 mV, 1.1 to 1.2 % over the 96.15 mV of eq. (1) of the reference,
2.5 V x 2 pF / 52 pF, held within 5 % at tt. The driver's drain junctions add to the
line's 2 pF, and its pull-up's gate coupling and the crowbar current of the 1 ns
edge take a little more from CL; the hand value is eq. (1) alone, and the test
holds the bench at or over it. tests/test_step_proof.py sets the sizing's
large-signal step model beside wlstep at tt (its run with `pytest -s` at the tree
of 0c04a57): at no load the model gives 21.7 ns and
6.1 mV of overshoot against the bench's 29.1 ns and 8.0 mV, at 1 mA 7.5 ns and 5.4
mV against 8.3 ns and 3.8 mV, inside 40 % for the recovery and 40 % or 3 mV for
the overshoot. tests/test_wlstep_measures.py runs the deck's measures on the cases
of tests/cases/wlstep: a recovery just inside and just outside the row, a VOUT
ending just inside and outside the 25 mV band, one that never settles, one not
steady before the edge, a bump before the low, two dips and two bumps in both
orders, and a garbled, a short and a missing waveform, which fail.

The planted fault m13_quarter cuts M13 to 30 um in three fingers in the device
table (tests/faults/m13_quarter.patch), rebuilt by make netlists; tests/test_fault_views.py
shows that over every rebuilt view only the units of M13 change, 12 to 3. The fault
is not caught and stays a listed miss in signoff/pending: with M13 at a quarter the
no-load step recovers in 18.3 to 34.4 ns, faster than the 20.5 to 39.2 ns with M13
whole (study run of wlstep on a patched copy at 8050750). Sign-off does
not run the fault at all while spec:recovery fails for want of the layout of wlreg,
so these figures are study runs of wlstep on a patched copy; design review WS2 gives
the three runs.

The loop gain is taken at the sense point of wlreg_probe, which the Regulator
writes from the same object as wlreg: its probe() brings the net SENSE, which wlreg
joins to VOUT inside, out as a port, so the two views differ only in the divider's
top, the bottom plates of Cc and Cff and the port list (tests/test_regulator.py).
Like wlreg it has no layout until build step 6. loop prints 0 deg and 0 MHz when
VOUT at the operating point lies outside 2.425 to 2.575 V or |T| never crosses one;
its crossover and zero measures are listed in may_fail, so a missing crossing reads
0 instead of voiding the run. psrr prints 0 dB when VOUT lies outside the band. The
figures of the signoff run in CI at 8050750 are given below: the phase margin (deg)
at CL 20 / 50 / 80 pF, and the PSRR at 20 MHz.

| Corner | PM no load | PM 1 mA | Crossover no load, 50 pF (MHz) | PSRR no load (dB) | PSRR 1 mA (dB) |
|--------|------------|---------|--------------------------------|-------------------|----------------|
| tt | 71.1 / 77.0 / 69.8 | 61.7 / 74.8 / 79.0 | 2.28 | -41.9 | -20.9 |
| ss_hot_lowvin | 72.4 / 75.8 / 67.9 | 67.3 / 80.7 / 85.6 | 1.63 | -45.0 | -15.9 |
| ff_cold_highvin | 71.0 / 76.5 / 69.6 | 66.5 / 73.6 / 74.0 | 2.94 | -39.0 | -19.5 |
| fs_cold_lowvin | 70.4 / 78.7 / 73.1 | 67.2 / 79.6 / 83.7 | 2.70 | -40.4 | -17.4 |
| sf_hot_highvin | 72.6 / 73.2 / 64.6 | 60.1 / 73.8 / 78.2 | 1.78 | -43.9 | -22.0 |
| ss_hot_highvin_bcs | 73.1 / 70.1 / 60.9 | 64.0 / 76.2 / 79.6 | 1.86 | -42.5 | -21.4 |

phase_margin and psrr are met at every corner of the configuration; the stretch row psrr_stretch
(-50 dB) is not. The own stretch row psrr_load holds the figure at 1 mA to the same
-35 dB, so the sign-off table shows it beside the row at no load; it gates nothing,
and at 1 mA, where gmp is 17 times its value at no load, it reads -15.9 to -22.0 dB.

VIN reaches VOUT at 20 MHz where node B does not follow it, through MP's gate-source
ripple. `python -m lumploadreg.sizing.transfer table` prints the transfer from VIN to
every net of wlreg in the psrr bench's operating point at every corner, no load and
1 mA, beside the sized core's with ideal bias, and doc/transfer.rst gives it at tt
and ff_cold_highvin (its run at 8050750). With Cvcn of 1 pF (eeb47f8) node B lay at
-3.4 dB at ff_cold_highvin and no load, its gate-source ripple at -9.6 dB, and Vcn
and node A at -22.1 and -22.9 dB. The drains of M13 and M14 follow VIN and couple it
into Vcn through their gate overlap (31 fF each at 120 um in the sizing's operating
point at ff_cold_highvin), and the current that
Vcn's ripple drives through M13 into node B pulls B away from VIN. That is the
difference of 5 dB between the block and the sizing's supply model, which then held
Vcn still: with 100 pF on Vcn in a copy of the netlist, the block read -42.5 dB at
ff_cold_highvin against -36.7 dB, and the model -41.7 dB. The block's Vcn rippled 3.7
dB more than the core's, of which the gate of the start-up pull-up MS1 gave 0.6 dB of
PSRR and the cvcn cell against an ideal 1 pF 0.4 dB; MFC and MFN as ideal currents
moved it by under 0.1 dB, and about 1 dB remained between block and core. These are
study runs of the transfer script on copies of views/wlreg.spice at eeb47f8, not
committed. Cvcn of 2 pF on a Vcn stack of two units takes Vcn to -26.9 dB and the
PSRR at no load to -39.0 dB or better; the design review (Section 11) gives the
attempts. At 1 mA a node B tied to VIN by 100 pF takes the PSRR from -20.9 to
-36.3 dB at tt and from -19.5 to -41.4 dB at ff_cold_highvin, so there psrr_load is
set by MP's gate-source ripple into the output impedance; at ss_hot_lowvin it moves
only from -15.9 to -17.5 dB, because MP, with 400 mV across it, works near triode and
passes VIN through its own gds (study runs at 8050750).

The layout's wiring at node B is held to one budget, which the sizing measures on
the schematic and doc/sizing.rst (Section 9) prints: the recovery, phase_margin and
psrr rows at every corner and every point of the row, bare and with 40 fF from node B
to VSS and to VIN, each row less a reserve of 3 ns, 2 deg and 1 dB for the rest of
the extraction. Coupling to A, C, Vcn, FB and VOUT counts as to VSS. In its run in CI
at 8050750 the recovery binds at ss_hot_highvin_bcs, 39.2 ns and 0.105 ns per fF, so
node B may gain 74 fF to VSS; the psrr row at ff_cold_highvin allows 80 fF (-39.03
dB, 0.038 dB per fF to VSS and -0.014 dB per fF to VIN) and phase_margin 182 fF.
Wiring to VIN counts by its own slope, and cbyp may give up only the part of the
extracted wiring that goes to VIN. tests/test_allowance.py checks the budget by hand
just inside and past each reserve and in both orders, and the slope of psrr at
ff_cold_highvin against 40 fF drawn into a copy of the netlist; with 80 fF the slope
over-predicts the row by 0.22 dB, on the safe side, a listed miss of the 0.2 dB bound.

With Cvcn of 1 pF and RB of 10 units, before the repair of the operating points,
ngspice reached the operating point at the cold corners and no load only by its
transient fallback, and the loop gain under 10 kHz depended on the state it stopped
in: 88 to 135 dB at 1 Hz where the hot corners read the same at every CL, and at
fs_cold_lowvin and 20 pF T started at -180 deg and came up through -135 deg at 497
Hz, which fzero_mhz read as the zero. Since the repair of the operating points
(above, with the word-line step) the gain at 1 Hz is the same at every CL of a
corner, 100.2 dB at ff_cold_highvin and 97.6 dB at fs_cold_lowvin at no load, and
fzero_mhz reads 0.744 MHz at fs_cold_lowvin and 20 pF; the margins at those two
corners rose by 0.1 to 0.5 deg and every other figure of the table moved by under
0.01 deg and 0.01 dB (signoff run in CI at 200be48).

tests/test_loop_measure.py runs the loop deck on a linear two-pole loop in place of
wlreg_probe and holds its margin against the hand value (figures of its run with
`pytest -s` at the tree of fceaf46, as are those of the two tests after it): 73.56 deg against 73.61
deg for a gain of 1000 and 61.55 against 61.59 for 2000, within 1 deg, the crossover
within 3 %, and 0 deg for a loop that never crosses or rests outside the band.
tests/test_psrr_measure.py runs the psrr deck on a resistive divider with CL:
-16.151 dB against -16.151 dB by hand. tests/test_loop_proofs.py holds the hand
figures of the sizing's three-node network at tt, gm from the sizing's operating
point, against loop (its run with `pytest -s` at 8050750, against that commit's
sign-off runs): the main-loop zero beta gm1 / (2 pi Cc) 0.687 MHz against 0.609
MHz, and the three-node margin 68.26 deg against 77.02 deg at no load and 50 pF and
53.04 deg against 61.72 deg at 1 mA and 20 pF, inside 10 deg by 1.2 deg. Hand P2 of eq. (4), 3.007 MHz, lies
32 % over the 2.279 MHz crossover, inside the 40 % bound; with Cvcn of 1 pF the
block crossed at 2.113 MHz and it lay 42 % over, a listed miss that Vcn's ripple
through M13 caused in part.

tests/test_loop_fit.py holds the fit of `lumploadreg.sizing.loopfit`, a least-squares
fit of T(s) = A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)(1 + s/wp3)) over the band from
four decades under the sweep's crossover to one decade over it. It recovers loops of
known poles and zero within 5 % and fails on a garbled sweep, on one that is too short
and just past each limit of the band. tests/test_loop_proofs.py runs the loop deck at
tt with T written out and fits it (its run with `pytest -s` at 8050750). The probe
at SENSE opens the fast path together with the main loop, so the fitted poles are
those of node B, OUT
and node A, 0.96 kHz, 22.3 kHz and 22.7 MHz at no load and 50 pF with the zero at
0.602 MHz and a residual of 0.095. P2 is the second pole of the main loop once the
fast path is closed. Eq. (4) with CB from the total of node B gives 3.008 MHz against
the fitted P2 of 2.456 MHz at no load and 50 pF, and 111.15 MHz against 113.06 MHz at
1 mA and 20 pF, where P2 and the higher pole (156.7 MHz) form a complex pair. The fast
path alone crosses at 2.170 and 80.88 MHz, so eq. (4) lies 39 % and 37 % over the gain
that the fast path has in the block. The hand crossover, where gmp sqrt((beta gm1)^2 +
(w Cc)^2 / (1 + (w/wA)^2)) = w^2 CB CL' with wA the pole of node A, is 3.036 MHz
against the 2.279 MHz that the bench crosses at with no load and 88.21 MHz against
77.80 MHz at 1 mA, 33 % and 13 % over and inside the 40 % bound. At eeb47f8 itself,
with Cvcn at 1 pF, the bench crossed at 2.113 and 74.98 MHz, the fitted P2 was 2.270
and 111.05 MHz, and the hand crossover lay 44 % and 18 % over the crossings.

The planted fault cc_to_b moves the inner plate of Cc from node A to node B in the
Regulator (tests/faults/cc_to_b.patch): psrr reads -29.2 to -33.5 dB at no load, over
the -35 dB row at every corner, so it is caught. m13_quarter_pm applies the
m13_quarter patch on phase_margin: 49.41 deg at sf_hot_highvin, 1 mA and 20 pF, 0.59
deg under the row, 50.61 deg at tt there and 53.04 deg or more elsewhere, so it is
caught at sf_hot_highvin alone, as the sizing predicts. Both figures are from the
faults of the signoff run in CI at 8050750.

In CI the row vout_mismatch runs 40 samples at every locked corner and both loads,
each powering up from the ramp. doc/monte_carlo.rst gives the run of 300 samples at
9d8f11a, in which three sigma lies between 21.7 and 25.1 mV and the lowest reach is
2.4713 V (ss_hot_lowvin, 1 mA).

The own row quiet holds vout_pp_mv at 0.5 mV or less at every corner and both
loads, because a start-up branch that is not fully off can ring with the bias where
no AC or step bench looks. Its microvolt values are printed in mV as they are, so
the bench declares them as_printed. In dc the peak-to-peak is measured before the
measure named vout, because ngspice then reads v(vout) as that measure and not as
the node.

dc runs its ramp at a largest step of 50 ns, which the 410 runs of vout and
vout_mismatch take, and the quiet row reads dc again at 10 ns (at = {tmax = "10n"}),
because ringing of several MHz, the 7 MHz of the start-up branch that the row was
written for among it, can be damped away by so long a step. A first try at 100 ns
stopped six of the 400 samples with a time step too small at VOUT while VIN passed
1.05 V at ff_cold_highvin (samples 27, 28 and 38 at both loads, a sign-off run of
the uncommitted tree); at 50 ns every run ends. In the signoff run in CI at 200be48
a dc run took 1.73 s on average against 6.92 s at 10 ns in the run at dc1e443 on the
same machine. VOUT has settled to microvolts well before it is read at 20 us.
tests/test_short_forms.py holds vout and vb of the short form against the fine form
at every locked corner and both loads within 0.5 mV, reading both from sign-off's
runs; in the signoff run in CI at 200be48 no vout row moved by 0.025 mV from the run
at dc1e443, the lowest mean less three sigma is 2.4682 V as before, and the quiet
row reads 0.0918 to 0.3777 mV as before.

`lumploadreg.measure` runs a bench's own measure lines, taken from its deck, on
waveforms from a file, one column for each node it drives, and tests/test_measure.py
runs the quiet measure on the cases of tests/cases/dc (written by make_quiet.py): a
ripple of 0.498 and 0.502 mV, a ripple only at the start of the window, a steady
line, and a garbled, a short and a missing waveform, which fail.
tests/test_bench_measures.py does the same for startup, linestep and dropout on the
cases of tests/cases/startup, linestep and dropout, each written by the script
beside it: a peak, an end value, an excursion and a headroom just inside and just
outside each row, the larger excursion in both orders, a first fall that comes
before a wider headroom, a dead block, a VOUT that never settles or never falls,
and a garbled, a short and a missing waveform, which fail.

tests/test_windup_measures.py does the same for vinramp and vindip (cases in
tests/cases/vinramp and vindip: a peak and an end value just inside and just
outside each row, a power-up peak before the dip that the dip's peak leaves out)
and for the windup figures of startup. Those run on the waveforms of VIN, nodes A
and B and Vcn of the startup run at tt and no load without and with the change,
sampled every 50 ns by tests/cases/windup/make_windup.py from the two signoff sim
runs above. The largest drop from Vcn to node A is held against the gate-source
voltage of MA1 alone carrying the 12.4 uA of M11 at tt's operating point, a second
simulation: 1.103 V with the change lies between the 0.837 V of MA1 at 0.1 uA and
that 1.204 V, and 1.470 V without it lies over it by more than 0.2 V, so a floor on
node B or one pulling node A down would fail. Each figure is also read again with
numpy from the case file, within one sample. The measure of a deck whose run ends
at a time made from its parameters, as vinramp's $&tstop, is given that end.

`lumploadreg.powerup` reads views/wlreg.spice at the end of the same ramp, every
node and the current of every device summed over its units, and
tests/test_regulator.py compares it with the sizing's operating point at every
locked corner and both loads. VOUT must lie within 2 mV of 2.5 V, nodes A, B, C,
Vcn and Vcp within 10 mV and every branch within 3 %, tolerances argued in the
test. A run of the same comparison on views/wlreg.spice as committed at d681479
(`powerup` against the sizing's `solve`, every corner and load, with the largest
differences printed) gave 0.62 mV of VOUT (ss_hot_lowvin, 1 mA), 6.6 mV at node C
(sf_hot_highvin, 1 mA) and 2.3 % in M13 to M10C (sf_hot_highvin, 1 mA), and the
currents of every branch whose source is VIN added up to the VIN current within
0.002 %.

The planted fault r_unit_to_r1 moves one divider unit from R2 to R1 in the design
(tests/faults/r_unit_to_r1.patch). tests/test_fault_views.py applies it to a copy
and shows that views/wlreg.spice changes in rdiv alone, with 14 and 11 units. VOUT
then rises to 1.2 V x 25/11 = 2.727 V, and sign-off must see the row vout fail. The
planted fault dead_bias moves the drain of the start-up injector MS2 from NBP to its
own gate X in the design (tests/faults/dead_bias.patch), so the beta multiplier has
no start-up branch while every device stays. The same test shows that only the MS2
line of startup_n and the startup_n instance of the block change. VOUT then stays
between 0 V and 2.71 V at the end of the window, depending on the corner's leakage,
and sign-off must see the row startup_settled fail. Both faults are built by `make
netlists`, which took 1.1 s on one core against 2.6 s for `make views` in a copy of
the project at commit f10216d.

The parts of the block that are not built yet are held in signoff/pending where a
check of sign-off covers them. Every row of the specification on wlreg names the
missing layout and extraction of wlreg (build step 6) in its reason. wlreg_probe,
like wlreg, is configured without a layout or a LEF until build step 6, so sign-off
checks neither's layout and no pending row names it. The xschem symbol,
the Verilog-A model and the datasheet (build step 7) have no row, because no check
of sign-off reads them and sign-off refuses a pending row that names no check of
the configuration (a run with the row wlreg:own:layout_wlreg ended in SIGNOFF ERROR, "must name one check of this configuration").
