===================
wlreg Design Review
===================

1 Design
========

wlreg is a low-dropout regulator on the IHP SG13G2 open PDK that supplies the word-line drivers
during read. It follows *Very Fast Recovery Word-line Voltage Regulator for Multilevel
Nonvolatile Memories* (Section 2), and the wlreg architecture (Section 2.1) adds a capacitor Cb
from node B to VIN and an adaptive bias that scales every amplifier current with the load.

The plan was read twice before any circuit existed. The first review (the wlreg design review,
Section 1) used hand calculation and a three-node small-signal model of nodes A, B and OUT, with
one large-signal step model, and no circuit simulation. An independent three-node model gave a
phase margin of 9 to 41 deg for the first plan and 58 to 79 deg with the fix of DR1. The second
review read the plan only, and nothing was simulated for it.

Build steps 1 to 3 of the wlreg architecture (Section 8) are built and pass the sign-off cell
checks. They give the primitives HvMirror (now the mirror case of DeviceRow), DiffPair, ResistorArray, GuardRing and MimArray, the
cells mirror_top, mirror_fold, ring_n, ring_p, pair_in, rdiv, rbias, ccomp, cbyp and the corner
cells, and the own layout checks (LU.b, wide-metal spacing, closed rings and the end dummies of
resistor rows) with the planted faults rdiv_dummy and ring_segment.

Build step 4 is built. The sizing package src/lumploadreg/sizing/ takes its device figures from
ngspice operating points of the kit's models at every locked corner, steps a large-signal model
of the word-line step, solves the rejection of VIN and the offset, runs the sized core in ngspice
with ideal bias currents, and writes doc/sizing.rst (``python -m lumploadreg.sizing``). The tests
tests/test_sizing*.py cover it. By this model MP carries 1.35 to 2.61 mA at 300 mV over the
five locked corners (check dropout_current, worst at ss_hot_lowvin). Every figure of the sizing
is a prediction from models and a core with ideal bias, not a measurement of the block.

Build step 5 part 1 is built. The mirror became the special case of the device row DeviceRow,
whose branches name their own drain, gate and source, and every device of wlreg is drawn in a
cell of its own row that passes drc, lvs, lef and pex: pass_mp, mirror_tail, pair_cg,
cascode_top, bias_n, bias_p, startup_n, startup_p, stack_vcn and stack_vcp, with mirror_top,
mirror_fold and pair_in at their sized devices, RREP beside RB in rbias and Cvcn in the MIM
array cvcn. The cells take their devices from the sizing result, one unit for each finger.

Not built yet are the regulator netlist with its benches, Monte Carlo and netlist faults (step 5
part 2), wlreg_probe and the layout (step 6), and doc/ci_budget.rst. No bench of the regulator
exists yet.

2 First Review
==============

The findings of the first review are listed in the table below, each with its build step.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Fast-path loop underdamped, phase margin about 9 deg at tt, CL 20 pF, 1 mA
     - Serious
     - Cb sets CB near 1 pF, adaptive bias, sizing on the return ratio at SENSE
     - The three-node model is built (step 4 part 1), and tests/test_sizing_loop.py compares it
       with an ngspice AC run of the same network. The first device table (sinks of four units,
       M13 of 80 um, the replica through eight resistor units; doc/sizing.rst at commit 53b47ac)
       gave 45.4 deg at tt and 43.5 deg at sf_hot_highvin at 1 mA and 20 pF. Sinks of five units,
       M13 and M14 of 120 um and six replica units raise the worst to 52.1 deg
       (sf_hot_highvin) and cost 6.1 uA of quiescent current there (47.8 against 54.0 uA,
       doc/sizing.rst at 53b47ac and at 42e4595). With the fingers of the drawn cells (MP in 32
       fingers of MPR's 2.5 um, M13, M14 and the top mirror in 10 um fingers, MS2 at 4/4 um) the
       worst is 51.5 deg and the quiescent current there 53.6 uA (doc/sizing.rst, Sections 6 and
       9). Cb is 0.30 pF (FS1). A Tian probe of the sized core at tt gave 61.5 to 79.0 deg, 2 to
       9 deg above the model (doc/sizing.rst, Section 10). Not built yet: the loop bench and the phase_margin row (step 5 part 2).
   * - DR2
     - Overshoot of 60 to 97 mV, recovery 240 to 360 ns at tt, no load, CL 50 pF
     - Serious
     - Cc/CB of 2 to 3, M9 and M13 at 15 uA, adaptive bias, an output sink as reserve
     - The step model (doc/sizing.rst, Sections 7 and 10) gives an overshoot of 6 to 8 mV and a
       recovery of 16.4 to 32.6 ns at no load and CL 50 pF over the five corners, worst at
       ss_hot_lowvin. On the sized core at tt the step recovered in 25.3 ns with 7.1 mV of
       overshoot, against 21.7 ns and 6.1 mV by the model. At CL 20 pF the overshoot of 63 to
       118 mV remains and the recovery takes 111 to 500 ns, a stretch case (Section 3.6 of the
       wlreg architecture). Not built yet: wlstep and the recovery row (step 5 part 2).
   * - DR3
     - Node B does not follow VIN, PSRR -31 dB against -35 dB at ff_cold_highvin
     - Serious
     - Cb of 0.5 pF from node B to VIN, estimate -42 to -47 dB
     - Cb is 0.30 pF (FS1), and about 87 % of node B's capacitance leads to VIN. The supply
       model gives -41.5 to -47.7 dB at no load over the five corners, worst at
       ff_cold_highvin, and the sized core at tt -41.3 dB against -44.3 dB by the model
       (doc/sizing.rst, Sections 8 and 10). Not built yet: the psrr bench at ff_cold_highvin
       (step 5 part 2).
   * - DR4
     - Hand loop check compares a different loop and fails a correct design at tt, CL 50 pF
     - Serious
     - Hand P2, beta gm1/(2 pi Cc) and three-node PM against ugf_mhz, fzero_mhz and pm_deg
     - The hand figures are built (step 4 part 1): eqs. (3) to (6) and (9) of the reference,
       tested in tests/test_sizing.py, and the three-node margin and crossover, all with gm
       from ngspice operating points. Not built yet: their comparison with the loop bench
       (build step 5 part 2).
   * - DR5
     - m13_quarter may pass, because in weak inversion the M13 surge does not depend on width
     - Serious
     - Recovery predicted at W and W/4 first, a faulted design that passes is listed as a miss
     - By the three-node model M13 at W/4 brings the margin at 1 mA and 20 pF to 41.4 to 48.3
       deg (NR7), and by the step model its recovery at no load and CL 50 pF stays at 14.9 to
       29.0 ns, so m13_quarter is predicted to pass the recovery row. The sized core gives 49.1
       to 56.5 deg at W/4 there, 7.6 to 8.4 deg over the model, so m13_quarter_pm is predicted
       to be caught at sf_hot_highvin alone, by 0.9 deg (doc/sizing.rst, Sections 10 and 11).
       Not built yet: both fault entries (step 5 part 2).
   * - DR6
     - SENSE left open at chip level drives VOUT to VIN (3.6 V at ff_cold_highvin)
     - Serious
     - SENSE joined to VOUT inside, delivered cell to have no SENSE pin, wlreg_probe for the loop
     - Not built yet: build step 6, ports of wlreg, LVS of wlreg and wlreg_probe
   * - DR7
     - CI takes 82 to 117 minutes against 60 on a 2-core machine
     - Serious
     - Core-minute budget with a 45 minute target, short bench forms, one row per fault
     - Not built yet: build step 5 part 2, CI time measured and written in doc/ci_budget.rst
   * - DR8
     - t_recover has no answer when VOUT does not settle, so the run is voided
     - Moderate
     - t_recover_ns always printed, the 500 ns window length when VOUT has not settled
     - Not built yet: build step 5 part 2, wlstep with a case that does not settle
   * - DR9
     - Quiescent current near 55 to 60 uA at sf_hot_highvin with rppd at bcs
     - Moderate
     - Every branch in the sizing code, a 1:3 top mirror and a smaller divider as levers
     - Every branch is in the sizing code (step 4 part 1) under the check iq, bound 60 uA, and
       the model gives 41.2 to 53.6 uA over the five locked corners, worst at sf_hot_highvin.
       tests/test_sizing_bias.py compares the branches with an ngspice operating point of the
       sized bias network at tt. Not built yet: the iq row (build step 5 part 2) and the hot
       crossings (step 7).

3 Second Review
===============

The second review raised two cases, named R1 and R2 here. Both sharpen hazards of the wlreg
architecture (Sections 3.2 and 10), whose startup and wlstep testbenches carry no load. Each
case enters sign-off as a row of its own, as given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 8 32 36 24

   * - Id
     - Case
     - Fix
     - State
   * - R1, dead bias passes start-up
     - The bias stays at zero current at one corner and VOUT near 0 V, which meets
       startup_peak (max 2.575 V), and no row holds t_settle_us.
     - Own row startup_settled (startup.vout_end, 2.425 to 2.575 V at the window end). The
       startup bench prints a failing figure unless VOUT settles in the window, and a
       dead-bias case tests this.
     - Built. startup prints vout_end at 20 us and t_settle_us, the window length when VOUT
       ends outside the band, so no measure can fail. The planted fault dead_bias leaves VOUT
       between 0 V and 2.71 V at the end of the window and fails startup_settled at every
       corner and load, which sign-off counts as caught (signoff run at commit f10216d).
   * - R2, no recovery test at 1 mA
     - At 1 mA MPR raises M11 to 88 to 140 uA, so node B sees 250 to 440 uS before M9
       follows. No bench shows this loop at 1 mA, and recovery there is not measured.
     - Own row recovery_load (wlstep.t_recover_ns, max 50 ns at iload 0 and 1 mA at every
       corner). wlstep runs at both loads, prints the worse t_recover_ns, and prints the
       window length when VOUT is not steady before the select edge or at the window end.
     - Not built yet, open in signoff/pending as wlreg:spec:recovery_load, built at step 5

4 Feasibility at Transistor Level
=================================

Simulation of a feasibility netlist of the core with the kit's models found the six cases FS1 to
FS6 of the wlreg design review (Section 4), and the table below lists them with the fixes that
the wlreg architecture (Section 3.6) carries.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FS1
     - Cb of 1 pF at tt, no load, CL 50 pF: VOUT needs 102 ns to return within 25 mV, one pole
       of time constant CL CB / (gmp Cc)
     - Serious
     - Cb of 0.3 pF or less, with the margin at 1 mA held by the adaptive bias instead of by CB
     - Cb is 0.30 pF, and doc/sizing.rst gives the capacitance at node B by part. The
       small-signal time constant (CL + CWL) CB / (gmp Cc) is 42.1 to 71.1 ns at no load. The
       word-line step is large signal, because MP leaves weak inversion, and recovers in 16.4 to
       32.6 ns by the step model. On the sized core at tt with Cb of 1 pF and a 0.1 pF word line
       the time constant was 105.8 ns against 126.0 ns by hand (doc/sizing.rst, Sections 7 and
       10). Not built yet: the recovery row at no load in wlstep (step 5 part 2).
   * - FS2
     - Replica MPR wired straight into the sink reference: an operating point with VOUT at VIN,
       node B at 0.2 V and the sinks and cascodes in triode
     - Serious
     - A limited replica current, and a VIN ramp shown to reach the regulating state at every
       corner
     - MPR (2.5/0.45 um) feeds the sink reference through 6 rppd units of about 59 kOhm, which
       limit its current, and doc/sizing.rst gives every branch with the replica fully on. Not
       startup powers the whole netlist up from a VIN ramp at every locked corner, at no load
       and 2.5 kOhm, and every run ends regulating, VOUT 2.4994 to 2.5003 V at 20 us (signoff
       run at commit f10216d).
   * - FS3
     - tt, 1 mA: VOUT at 2.75 V with the sinks scaled and 2.60 V with the tail scaled too, as
       node B tracks the MP gate voltage while node C stays one M10 gate voltage under VIN
     - Serious
     - A cascoded top mirror (2.5005 V at no load and 2.4959 V at 1 mA on the feasibility core)
     - doc/sizing.rst gives the node voltages at no load and 1 mA at every corner. Not built
       yet: the offset prediction and the sized core in ngspice (build step 4 part 2) and the
       vout row at 1 mA (step 5 part 2).
   * - FS4
     - tt, 1 mA, cascode 20 um wide with its gates 0.95 V under VIN: it cannot carry the scaled
       current, node C drops to 0.17 V and VOUT rises to VIN
     - Serious
     - A cascode 60 um wide with its gates 1.1 V under VIN, sized for the largest scaled current
     - The Vcp diode MC2 (3.2/2 um) is fed by one sink unit (MFP), so the cascode gate bias
       follows the load current. The check saturation covers every device at no load, 1 mA
       and the surge state, and by the model its thinnest margin is M9 at no load, about 28 mV
       at ss_hot_lowvin. The vout row at 1 mA and startup at every corner and both loads are
       met on the schematic (CI run at commit 6ca2816 and signoff run at commit f10216d).
   * - FS5
     - Vcn of M13 and M14 from a 1 uA diode stack alone follows node A through the M13 gate
       capacitance: no-load recovery 62 ns at ss_hot_lowvin, PSRR -30 dB at ff_cold_highvin
     - Serious
     - A capacitor from Vcn to VSS, where 1 pF gave 21 to 40 ns and -41 to -46 dB on the
       feasibility core
     - Cvcn is 1 pF, and the check vcn_coupling bounds the share of a step that reaches Vcn
       through M13 at 0.25. The step model holds Vcn with its stack, and Vcn falls by 7.7 to 8.4
       mV during the step at no load (doc/sizing.rst, Section 7). Not built yet: the recovery
       and psrr rows at every corner (step 5 part 2).
   * - FS6
     - Transistor-biased core, tt, 1 mA, 40 mismatch samples: 96 mV at 3 sigma about a mean of
       2.522 V, with one sample at 2.579 V
     - Serious
     - A wider input pair (16/10, then 32/5 after the corner runs of NR6), with a longer sink
       channel of units in series as the remaining lever
     - The input pair is 32/5 um. The sinks carry five units for the phase margin of DR1, so
       their current, and with it their share of the offset, is a quarter larger than with
       four. The offset model gives 25.9 to 28.2 mV at 1 mA and 22.5 to 23.4 mV at no load over
       the five corners at three sigma, the top mirror the largest part. 40 seeds of the sized
       core at tt gave 30.2 and 25.0 mV (doc/sizing.rst, Sections 8 and 10). The block with the
       beta multiplier gave 24.0 mV at tt and 1 mA over 40 samples (CI run at commit 6ca2816),
       and doc/monte_carlo.rst gives 300 samples.

5 Review of the Netlist Step
============================

A reading of the work items of build step 5 against the plan, the sizing and the sign-off
configuration, together with runs of the feasibility core at every locked corner, found the
nine cases NR1 to NR9 of the wlreg design review (Section 5), and the table below lists them
with the fixes that the wlreg architecture (Sections 3.6, 6.2, 6.4 and 8) carries.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - NR1
     - A netlist fault patches the dataclass while the benches read the committed views, so
       r_unit_to_r1 leaves VOUT at 2.500 V and reads as a miss
     - Serious
     - build = "make views" in every netlist fault entry, and a test that the rebuilt faulted
       view differs from the clean one before any miss is listed
     - r_unit_to_r1 moves one divider unit in the design, and ``make views`` now writes the
       views from the device table and the cells without the sizing study, which refuses a
       design off its rows. tests/test_fault_views.py shows that the rebuilt view changes in
       rdiv alone, with 14 and 11 units, and sign-off caught the fault on spec:vout at 2.7275 V
       (CI run at commit 6ca2816). Every netlist fault is now built by ``make netlists``, which
       writes the SPICE views alone. dead_bias is built and caught on startup_settled. Not
       built yet: the patches of m13_quarter, m13_quarter_pm and cc_to_b.
   * - NR2
     - A plain operating point lands in the latched state of FS2: a dc mismatch sample at
       sf_hot_highvin and 1 mA reads about 3.6 V, and wlstep passes in that state
     - Serious
     - dc read at the end of a VIN ramp with node B printed, loop, psrr and wlstep started from
       a nodeset of the regulating state and failing when VOUT is outside 2.425 to 2.575 V,
       startup at both loads
     - doc/sizing.rst gives the node voltages of the regulating state at no load and 1 mA. dc
       and iq read views/wlreg.spice at the end of a VIN ramp, and dc prints node B, which
       agreed with the sizing within 0.3 mV at every corner and load in a run of
       lumploadreg.powerup against the sizing's operating point on the view of commit d681479,
       which tests/test_regulator.py holds within 10 mV.
       startup runs the whole netlist from a VIN ramp at both loads (signoff run at commit f10216d).
       Not built yet: the loop, psrr and wlstep benches.
   * - NR3
     - The device probes of iq are gone in the extracted netlist, which voids iq at every
       corner, and at 1 mA and 20 pF the phase crosses -135 deg once, so the loop zero cannot
       be measured and phase_margin is voided there
     - Serious
     - iq prints only iq_ua, with the branch currents from a schematic-only run in a test, and
       the zero is measured at no load only
     - tests/test_sizing_bias.py compares the predicted current of every branch with one
       ngspice operating point of the sized bias network at tt. iq prints iq_ua alone, 41.27 to
       53.83 uA over the corners (CI run at commit 6ca2816), and tests/test_regulator.py
       compares every branch of a schematic-only run of views/wlreg.spice with the sizing
       within 3 % at every corner and load. Not built yet: the loop bench.
   * - NR4
     - One work item holding six or more new cells through every cell check, the netlist, two
       benches, 400 mismatch runs, a fault and a five-corner comparison
     - Serious
     - The new cells with the generalised device row, and the netlist, as two items, with the
       later items waiting on the netlist
     - Build step 5 is split into part 1 (the remaining cells) and part 2 (the netlist, benches
       and faults). Part 1 is built. Not built yet: part 2.
   * - NR5
     - 85 bench runs, four netlist faults with rebuilds and 29 cells come to 110 to 130
       core-minutes, 55 to 65 minutes on 2 cores against the 45 minute target
     - Serious
     - recovery_load at 1 mA only, the budget table of the wlreg architecture (Section 7)
       corrected, real figures measured at the netlist step
     - Not built yet: doc/ci_budget.rst with the CI time measured on the regulator benches
       (build step 5 part 2).
   * - NR6
     - Five corners with an rppd divider and resistor mismatch, 16/10 pair: 68 mV at 3 sigma at
       fs_cold_lowvin and 1 mA (down to 2.4305 V), and an ideal 1 mA sink during the VIN ramp
       stops 9 of 200 runs
     - Serious
     - A 32/5 pair with Cc of 2.4 pF (26 to 34 mV at 1 mA), current loads applied once VIN has
       settled, or 2.5 kOhm where a load must be present during the ramp
     - The input pair is 32/5 um and Cc 2.41 pF. The offset model gives at most 28.2 mV at
       three sigma (sf_hot_highvin, 1 mA), and the sized core reached the regulating state from
       a VIN ramp at every corner at both loads with the load applied after VIN settled
       (doc/sizing.rst, Sections 8 and 10). On views/wlreg.spice, with the load applied after
       VIN settled, vout_mismatch gave 19.9 to 24.9 mV at three sigma over 40 samples at every
       corner and both loads, the lowest reach 2.474 V at sf_hot_highvin and 1 mA (CI run at
       commit 6ca2816), and doc/monte_carlo.rst gives the run of 300 samples.
   * - NR7
     - M13 swept from 80 to 2.5 um: the recovery moves too little for m13_quarter to fail it,
       while at a quarter width the margin at 1 mA and 20 pF drops to 45 to 57 deg
     - Serious
     - A second entry m13_quarter_pm on spec:phase_margin beside m13_quarter on spec:recovery,
       which stays a listed miss with its figure
     - M13 at W/4 brings the margin at 1 mA and 20 pF to 41.4 to 48.3 deg by the three-node
       model, but 49.1 to 56.5 deg on the sized core, so m13_quarter_pm is expected to
       be caught at sf_hot_highvin alone, 0.9 deg under the row. The step model gives 14.9 to
       29.0 ns at W/4 against 16.4 to 32.6 ns at W at no load, so m13_quarter is expected to
       stay a listed miss. Not built yet: both fault entries (step 5 part 2).
   * - NR8
     - 100 fF of wiring at node B: no-load recovery at ss_hot_lowvin from 32 to 43 ns and a
       margin of 56 deg at no load and 80 pF, while the same at nodes A, C or FB moves no
       figure by more than 2 ns or 2 deg
     - Serious
     - The recovery bound taken on the total at node B, node B drawn short, and cbyp trimmed
       after extraction to keep the sized total
     - doc/sizing.rst gives the capacitance at node B by part, with Cb at 0.30 pF, and the cell
       cbyp exists. By the step model node B may gain 196 fF at ss_hot_lowvin (243 to 660 fF at
       the other corners) before the recovery at no load reaches 50 ns (doc/sizing.rst,
       Section 7). Not built yet: the
       layout of wlreg, its extraction and the extracted wlstep at ss_hot_lowvin (build step 6).
   * - NR9
     - ff_cold_highvin, VIN held, no stimulus: ringing at 7 MHz with 1.7 mV on VOUT, 14 mV on
       node B and 536 mV on node X, which a weak pull-down MS3 (4/4) leaves at 0.38 V
     - Serious
     - MS3 at 16/4, and dc prints vout_pp_mv over its last 2 us, held at 0.5 mV or less by an
       own row quiet at every corner and both loads
     - MS3 is 16/4 um in four units of the startup_n cell, and the pull-up MS1 takes its gate
       from Vcn, so it is off once Vcn has risen. The checks startup_x (node X at most 0.1 V) and startup_leak (MS2 current at
       most 0.01 of the bias current) apply at every corner. dc prints vout_pp_mv, and the row
       quiet is met at every corner and both loads, at most 0.0002 mV at ss_hot_lowvin and 1
       mA and 0.000004 mV at ff_cold_highvin (CI run at commit 6ca2816).

6 Sizing
========

The sizing of build step 4 predicts every row at every locked corner (doc/sizing.rst,
Section 11). It found the case below, named SZ1 here, which no earlier review saw. The
figures come from the sized core in ngspice with ideal bias currents, generated with
doc/sizing.rst, unless a cell says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SZ1
     - Power-up with VIN ramped to the corner's supply in 10 us: VOUT peaks at 2.644 to 2.664 V
       at no load and 2.578 to 2.604 V with 2.5 kOhm, against the 2.575 V of startup_peak. Under
       its target VOUT drags node A down with node B, and once VOUT passes 2.5 V node A and Cc
       must be charged back before M13 saturates, so node B rises too late and VOUT follows VIN.
     - Serious
     - Taken: MA1 and MA2, 1/1 um copies of M13 from VIN on nodes A and A2 (gate Vcn), and Cff
       of four ccomp units from SENSE to NFF, joined to FB by the antiparallel 1/1 um diodes MD1
       and MD2 (cells floor_ff and cff). On the whole netlist the peak is 2.536 to 2.564 V at no
       load and at most 2.4995 V with 2.5 kOhm, VOUT ends 0.3 to 3.8 mV low at 20 us while MD1
       still discharges Cff, quiet reads at most 0.378 mV, and the dropout rose by 22 to 35 mV
       (signoff run in CI at ebe083f). On 40 and 400 us ramps the peak is at most 2.545 V and on a
       VIN dip to 2.6 V at most 2.569 V (rows ramp_peak and dip_peak, README Section 7).
     - Attempts on the whole netlist (study runs of the startup bench with devices added to
       views/wlreg.spice, scripts not committed): the floors alone gave 2.586 to 2.618 V at no
       load and 2.518 to 2.532 V with 2.5 kOhm; with Cff of seven units 2.503 to 2.530 V, but
       quiet read 0.844 mV at ss_hot_lowvin and 1 mA against 0.5 mV; with five units the last
       2 us of the startup window moved by 0.60 mV at ss_hot_lowvin and 1 mA; four units were
       taken. On the sized core the change moved the recovery at ss_hot_lowvin by 0.25 ns, the
       phase margin at sf_hot_highvin, 1 mA and 20 pF by 0.07 deg and the PSRR at
       ff_cold_highvin by 0.04 dB (tests/test_windup.py), and at tt the phase margin by at most
       0.1 deg at CL 20 to 80 pF (doc/sizing.rst, Section 10). Earlier attempts on the sized
       core: Cff of 12 ccomp units with 26 rppd units across R1 (2.509 V, but 1.8 to 2.0 mV of
       settling and up to 6.0 deg less phase margin, doc/sizing.rst, Section 10), a soft start
       of VREF (2.499 V, but 2.598 V for a 40 us ramp and three times the line step at 1 mA) and
       M1 and M2 at 32/0.5 um (2.568 V, 46.1 deg at no load and 80 pF), the last two study runs
       whose scripts are not committed. A floor on node B, a 1/1 um copy of M13 from VIN with
       its gate on Vcn, gave 2.587 to 2.617 V at no load, and at 4/1 um 2.584 to 2.607 V. The
       attempts at every corner are given in the table below.

The attempts on the whole netlist of SZ1 at every corner are given below: the peak of the
startup bench at no load and with 2.5 kOhm, and the peak-to-peak of VOUT over the last 2 us
of its window at 2.5 kOhm, where the creep of Cff through MD1 is largest and which the dc
bench's quiet row reads over the same span after its own ramp. Each ran the startup deck of
the signoff run on views/wlreg.spice of commit 1d594ea with the devices added to the wlreg
subcircuit (study scripts not committed).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13

   * - Attempt
     - tt
     - ss_hot_lowvin
     - ff_cold_highvin
     - fs_cold_lowvin
     - sf_hot_highvin
   * - Without a change
     - 2.654 / 2.594 V, 0.00 mV
     - 2.657 / 2.579 V, 0.00 mV
     - 2.654 / 2.606 V, 0.00 mV
     - 2.647 / 2.596 V, 0.00 mV
     - 2.666 / 2.591 V, 0.00 mV
   * - Floors of A and A2 alone
     - 2.600 / 2.525 V, 0.00 mV
     - 2.609 / 2.523 V, 0.00 mV
     - 2.595 / 2.525 V, 0.00 mV
     - 2.586 / 2.518 V, 0.00 mV
     - 2.618 / 2.532 V, 0.00 mV
   * - Floor of B, 1/1 um
     - 2.600 / 2.528 V, 0.00 mV
     - 2.608 / 2.523 V, 0.00 mV
     - 2.597 / 2.529 V, 0.00 mV
     - 2.587 / 2.522 V, 0.00 mV
     - 2.617 / 2.533 V, 0.00 mV
   * - Floor of B, 4/1 um
     - 2.594 / 2.516 V, 0.00 mV
     - 2.598 / 2.509 V, 0.00 mV
     - 2.594 / 2.523 V, 0.00 mV
     - 2.584 / 2.516 V, 0.00 mV
     - 2.607 / 2.516 V, 0.00 mV
   * - Floors, Cff 7 units
     - 2.511 / 2.498 V, 0.44 mV
     - 2.523 / 2.494 V, 0.97 mV
     - 2.511 / 2.499 V, 0.22 mV
     - 2.503 / 2.498 V, 0.41 mV
     - 2.530 / 2.497 V, 0.53 mV
   * - Floors, Cff 5 units
     - 2.534 / 2.498 V, 0.27 mV
     - 2.544 / 2.496 V, 0.61 mV
     - 2.532 / 2.499 V, 0.14 mV
     - 2.525 / 2.498 V, 0.26 mV
     - 2.552 / 2.498 V, 0.33 mV
   * - Floors at 2/1 um, Cff 4 units
     - 2.542 / 2.498 V, 0.21 mV
     - 2.550 / 2.495 V, 0.45 mV
     - 2.543 / 2.500 V, 0.11 mV
     - 2.535 / 2.498 V, 0.19 mV
     - 2.557 / 2.498 V, 0.25 mV
   * - Floors, Cff 4 units (taken)
     - 2.546 / 2.499 V, 0.21 mV
     - 2.556 / 2.496 V, 0.45 mV
     - 2.544 / 2.500 V, 0.11 mV
     - 2.536 / 2.499 V, 0.19 mV
     - 2.564 / 2.498 V, 0.25 mV

Each cell reads peak at no load / peak at 2.5 kOhm, then the peak-to-peak at 2.5 kOhm.

7 Cells
=======

Drawing every device of the block in cells of one device row each (build step 5 part 1) found
the cases below. The figures are taken from the committed views and the GDS of the cells, as
built by ``make views``, unless a cell says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CL1
     - One row holds every unit of a cell, so mirror_fold, with 13 units of 2.5/10 um and two
       dummies, is 173.5 um long and 11.5 um high, longer than the 150 um outline of the wlreg
       architecture (Section 4). pair_in is 70.5 um and pass_mp 66.4 um long.
     - Moderate
     - A device row of two or more rows, as the pair already draws, before the floorplan.
     - Open for build step 6. The LEF sizes are in views/*.lef.
   * - CL2
     - A branch of one unit cannot share the centroid of the row with another one-unit branch.
       In mirror_fold the feeds MT and MFP stand 22.6 um either side of the centroid that M11,
       M12 and MBN share, and in bias_p the diode MB3 stands 5.3 um from MB4, the 1:1 pmos pair
       of the beta multiplier, so a gradient moves the tail and Vcp currents and the bias
       current.
     - Minor
     - Two units a device where the ratio matters, or a second row, with the current budget
       of the sizing checked again.
     - tests/test_cells.py measures the mirror_fold offsets from the GDS. The bias_p offset was
       read from the GDS by ``lumploadreg.checks.centroids`` and is not held by a test.
   * - CL3
     - MP and MPR share one row of 2.5/0.45 um units, so MP takes 32 fingers where the sizing
       had 16, M13, M14 and the top mirror take 10 um fingers where it had 5 um, and MS2 is one
       4/4 um unit of MS3's row where it was 1/1 um. The sizing was run again with these
       fingers: the worst phase margin moved from 52.1 to 51.5 deg and the worst quiescent
       current from 54.0 to 53.6 uA (doc/sizing.rst, Sections 6 and 9, against its state at
       c0e843b).
     - Minor
     - None needed for the rows. The start-up with MS2 at 4/4 um is run first on the regulator
       netlist, because the sized core has ideal bias currents.
     - startup brings the bias up through MS1 to MS3 at every locked corner and both loads
       (signoff run at commit f10216d), and dead_bias, with MS2 cut off NBP, leaves it dead.
   * - CL4
     - The tracks of pass_mp are 2 um of Metal2 for the 1 mA load and the divider current along
       66 um, but the current density limit of the kit's metals was not read here. The process
       specification is a PDF, pdftotext is not installed, and a plain inflate of its streams
       gave no text.
     - Minor
     - The limit taken from the kit's documents before the layout of the block, and the widths
       of VIN and VOUT set from it.
     - Open for build step 6.

8 Word-Line Step
================

Running the word-line step on the whole netlist (build step 5 part 5) found the cases
below. The figures come from `signoff run signoff/wlreg.toml --only spec,faults` at
0c04a57, on the committed views unless a cell says otherwise; the runs with a
capacitor added at node B or with M13 at a quarter ran the same bench on a copy of
the project with views/wlreg.spice changed (study runs, not committed).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - WS1
     - The sizing allows node B 196 fF of wiring at ss_hot_lowvin before the no-load
       recovery reaches 50 ns (doc/sizing.rst, Section 7), but the block is slower than the
       sizing's step model (42.6 ns against 36.99 ns on the sized core at ss_hot_lowvin), and
       with 196 fF from node B to VIN it recovers in 65.2 ns at ss_hot_lowvin and 61.4 ns at
       sf_hot_highvin, 35.9 to 45.5 ns elsewhere.
     - Serious
     - The node B allowance taken from the block, not from the step model, before the layout of
       wlreg is drawn (build step 6); the wiring at node B kept under it, or cbyp trimmed.
     - Study run: wlstep at every locked corner, no load, with Cwire of 196 fF from B to VIN in
       the wlreg subcircuit of a copy of views/wlreg.spice.
   * - WS2
     - The planted fault m13_quarter (M13 at 30 um in three fingers) is not caught by recovery:
       M13 runs in weak inversion, where its surge current does not follow its width, and its
       drain, a quarter as wide, leaves node B less capacitance, so the step recovers faster
       than with M13 whole. The sizing predicts 14.8 to 29.0 ns.
     - Minor
     - None: M13 is never made weaker to catch it. The fault stays a listed miss, and
       m13_quarter_pm judges the same patch on phase_margin with the loop bench.
     - Three runs at every locked corner and no load, M13 whole against a quarter: CL 50 pF
       22.7 to 42.6 ns against 18.3 to 34.4 ns; CL 80 pF 31.7 to 59.0 ns against 25.9 to 48.4
       ns; CL 50 pF with 196 fF at node B 35.9 to 65.2 ns against 29.7 to 54.6 ns. In every
       run the quarter recovers sooner at every corner, so no load capacitance or wiring
       catches the fault without failing the whole design first. tests/test_fault_views.py
       shows the faulted views hold M13 at 3 units and change nothing else.

9 Loop and Supply
=================

Running the loop and psrr benches on the whole netlist (build step 5 part 6) found the
cases below. The figures come from `signoff sim` of loop and psrr at the tree of
fceaf46, on the committed views unless a cell says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LP1
     - Hand P2 of eq. (4), 3.007 MHz at tt, no load and 50 pF, lies 43 % over the block's
       crossover of 2.097 MHz, past the 40 % of the proof; the three-node model crosses at
       3.18 MHz and the sized core at 2.30 MHz. The node C pole, the replica's path and the
       coupling of node B to Vcn move the phase, not |T| at the crossover, and the term that
       lowers it was not found.
     - Minor
     - The missing term found and added to the three-node network, with eq. (4) kept as the
       paper writes it.
     - tests/test_loop_proofs.py, a listed miss until Cvcn took 2 pF
       (Section 11): the block now crosses at 2.279 MHz and eq. (4) lies 32 % over it, so
       the case passes (its run with ``pytest -s`` at 8050750). The same file fits the
       swept loop gain and holds eq. (4) against the fitted P2 (3.008 against 2.456 MHz)
       and the hand crossover against the bench's (3.036 against 2.279 MHz).
   * - LP2
     - At ff_cold_highvin and fs_cold_lowvin with no load, and in wlstep at tt with 1 mA,
       ngspice's gmin and source stepping fail and the operating point comes from its
       transient fallback. The loop gain under 10 kHz then depends on where that transient
       stops: 88 to 135 dB at 1 Hz for the same corner at different CL, and at
       fs_cold_lowvin and 20 pF T starts at -180 deg and fzero_mhz reads 497 Hz. The cause
       is NFF, which only the diodes MD1 and MD2 reach at zero bias, with far under a
       picoampere at -40 C, and a nodeset of tt that lies up to 2 V from the other corners
       and 1 mA (README Section 7).
     - Minor
     - Mended: regulating.inc sets rshunt of 1 TOhm, which stands for the junction leakage
       of NFF, and a nodeset fitted in vdd and iload to the end of the dc ramp at every
       locked corner and load. Every operating point of wlstep, loop and psrr converges by
       Newton from it, and the gain at 1 Hz is the same at every CL of a corner.
     - tests/test_operating_points.py (the operating points against the end of the ramp
       within 5 mV at ff_cold_highvin, and the way to every operating point of the loop
       deck there) and tests/test_oplog.py.
   * - LP3
     - The PSRR at 20 MHz and no load is 4.9 to 5.3 dB worse on the block than on the sized
       core, 1.3 dB inside the row at ff_cold_highvin (-36.33 against -35 dB).
     - Moderate
     - The path from VIN studied on the block against the core, whose bias currents are
       ideal, before the layout adds its wiring at node B.
     - Found and mended in Section 11: Vcn's ripple through M13.

10 Corner Crossings
===================

Running every bench at the corner crossings of the wlreg architecture (Section 6.5) found the
case below. The crossings are the corners of signoff/crossings.toml. The failing case comes
from ``signoff sim`` of every bench at the crossings on the schematic at 135cb14, the
attempts from the same runs on copies of that tree with RB, the divider or the Vcn diodes
changed in views/wlreg.spice (study runs, not committed), and the fix from the signoff run in
CI at 1004979 and from ``make crossings`` at that commit (doc/crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CX1
     - At 125 C with the bcs passives the quiescent current is over its 60 uA row at every
       transistor corner but ff at 2.9 V: 60.32 to 62.67 uA, worst at ss and 3.6 V. The beta
       multiplier current, and with it every bias current, follows 1/RB and rises about 25 %
       from 27 to 125 C (the budget of doc/sizing.rst, Section 9, at 135cb14), and the divider current follows rdiv, so both rise as the rppd
       corner falls 10 %. The kit moves every resistor type the same way (res_bcs lowers
       rhigh by 25 %, rppd by 10 % and rsil by 14 %), so no mix of types makes the two
       spreads cancel. The locked corners never put the low-resistance passives at 125 C.
     - Serious
     - RB of 12 rppd units in place of 10, so the bias currents fall by a sixth to a quarter,
       and the Vcn diodes MC1 and MC1B 5.5 um long in place of 4 um and the Vcp diode MC2
       2.4 um in place of 2 um, so that both cascode gates keep their level at the lower
       current. IQ is at most 51.03 uA, at ss_hot_highvin_bcs, over the locked corners and
       every crossing. The lower bias lowers the main-loop zero beta gm1/Cc against P2, so
       the least phase margin over the crossings rises from 54.46 to 58.63 deg and the PSRR
       at ff_cold_highvin from -36.33 to -36.67 dB (signoff runs in CI at 135cb14 and
       1004979). Attempts that were
       no fix: the divider 20 % higher (60.07 uA, recovery 48.8 ns and 51.0 deg, because the
       divider current is MP's whole current at no load), and a quarter of RB in rsil, whose
       +3100 ppm/K takes out part of the rise at 125 C (58.79 uA, and the PSRR at
       ff_cold_highvin fell to -36.23 dB as the cold currents rose). RB of 12 units alone
       took M11 out of saturation at sf_hot_highvin and 1 mA (-37 mV in a study run of the
       sizing's operating points with the old diode lengths, not committed), because Vcn
       fell with the bias while the sinks carry the replica's current there.
     - ss_hot_highvin_bcs is a corner of signoff/wlreg.toml, so sign-off holds every row
       there; ``make crossings`` writes doc/crossings.rst; tests/test_crossings.py, and
       tests/test_sizing_bias.py holds the sizing's quiescent budget at ss_hot_highvin_bcs
       within 5 % of the iq bench there (50.85 against 51.03 uA in its run with ``pytest -s``
       on the tree of 1004979).

11 Node B Before the Layout
===========================

The layout's wiring at node B spends the margins of the recovery, phase_margin and psrr
rows at once, so they were won back on the schematic and made one budget before any route
is drawn. The cases below are LP3 of Section 9 and LR2 of the wlreg design review. The
study figures come from the transfer script (``python -m lumploadreg.sizing.transfer``) on
copies of views/wlreg.spice at eeb47f8 with one part changed, and the attempts from
``signoff sim`` of iq, wlstep, loop, psrr, startup and vindip on copies of that tree with
the design changed (study runs, not committed). The fix comes from the signoff run in CI
at 8050750 and doc/transfer.rst of that commit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LP3
     - At ff_cold_highvin and no load MP's gate-source ripple was at -9.6 dB of VIN and
       Vcn at -22.1 dB. The drains of M13 and M14 couple VIN into Vcn through their gate
       overlap, 31 fF each, against 1 pF of Cvcn, and Vcn's ripple drives a current
       through M13 into node B. The sizing's supply model held Vcn still, which is the 5
       dB between it and the block: with 100 pF on Vcn the block read -42.5 dB against
       -36.7 dB. The block's Vcn rippled 3.7 dB more than the core's, 0.6 dB of PSRR from
       the gate of MS1 and 0.4 dB from the cvcn cell against an ideal 1 pF, under 0.1 dB
       from MFC and MFN.
     - Moderate
     - Cvcn of 2 pF, four units of the cvcn cell, on a Vcn stack of two units of MFC and
       two of each diode MC1 and MC1B, so Vcn keeps its level and charges as fast at
       power-up. Attempt 1, Cvcn of 2 pF alone, reached -39.02 dB, 39.2 ns and 60.09 deg
       but took startup_peak to 2.587 V at sf_hot_highvin (2.582 at ss_hot_lowvin), past
       2.575 V, because Vcn rose half as fast. Attempt 2, the fix, reads -39.03 dB at
       ff_cold_highvin and -39.0 dB or better at every corner, recovery at most 39.2 ns
       and phase margin at least 60.08 deg. Studied and not taken: Cvcn of 3 and 4 pF
       (-40.2 and -40.8 dB) and M14's gates on a net of their own behind 200 kOhm (-38.8
       dB). The supply model solves Vcn as a node and reads -38.65 dB there. The doubled
       stack costs 1.2 uA of quiescent current, 52.23 uA at ss_hot_highvin_bcs against
       51.03 uA, the dropout there rose by 0.4 mV to 261.0 mV and the own row quiet by 0.2
       uV to 0.372 mV; every other gating row gained or held its margin. Of the stretch
       rows, which were missed before and are missed now, recovery_cl20 is slower at the
       three hot corners that recover inside the window (60.8 against 39.4 ns at best).
     - doc/transfer.rst; psrr at every corner; tests/test_transfer.py (an RC divider by
       hand within 0.1 dB and 1 deg, a missing net and a failed operating point) and
       tests/test_sizing_compare.py, the model against the core at tt at no load and 1 mA.
   * - LR2
     - With cbyp trimmed against 40 fF of wiring to VSS, PSRR at ff_cold_highvin would have
       moved from -36.33 to about -34.9 dB, and the recovery at ss_hot_lowvin of 42.6 ns
       left 0.4 ns for the rest of the extraction.
     - Serious
     - One budget of wiring at node B in the sizing, from the margins of the recovery,
       phase_margin and psrr rows at every corner and point, each less a reserve of 3 ns,
       2 deg and 1 dB, with the slopes of 40 fF drawn to VSS and to VIN on the schematic.
       cbyp gives up only wiring that goes to VIN. With LP3 mended node B may gain 74 fF
       to VSS, bound by the recovery at ss_hot_highvin_bcs (39.2 ns, 0.105 ns per fF);
       psrr allows 80 fF (0.038 dB per fF) and phase_margin 182 fF.
     - doc/sizing.rst, Section 9, and the check node_b_wiring of at least 40 fF;
       tests/test_allowance.py, with psrr at ff_cold_highvin against 40 fF drawn into a
       copy of the netlist and a listed miss at 80 fF (0.22 dB, on the safe side).
