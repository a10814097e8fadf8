=========
CI Budget
=========

The time that ``.ci/run`` takes, measured on a clean clone pinned to two cores
(``taskset -c 6,7``) with an empty HOME, before and after the repair of the operating
points and the short forms of this budget. Before is commit dc1e443, which took 52 min
50 s; after is commit 200be48, which took 25 min 25 s, against the target of 30 minutes
that leaves room for the extracted benches under the 45-minute target. While the run at
dc1e443 went on, other simulations used the machine's other six cores for most of its
time, so it ran slower than the 46 min 46 s that the same steps took at fceaf46; the run
at 200be48 had the machine nearly to itself. Commit 1004979 adds the corner crossing
ss_hot_highvin_bcs to the configuration, a sixth corner for every row but
vout_mismatch, and the sizing predicts there too; its run took 28 min 39 s on the same
pinning, with the machine nearly to itself. Commit c09969e carries Cvcn of 2 pF, the
node-B wiring allowance of the sizing and the transfer, allowance and loop-fit tests;
its run took 25 min 1 s on the same pinning, with no other simulation on the machine.

How the figures were read: the step times come from the CI log, each of whose lines
was stamped with the seconds since the start by the shell that started the run (not
by ``.ci/run``); the sign-off checks print their own seconds. A bench's core-minutes
are the sum, over its run folders under build/signoff/wlreg/spec, of the time from the
writing of the deck to the last write of its log, each run being one ngspice thread.
The same sum over the fault folders overcounts, because sign-off runs the faults' runs
side by side on more threads than cores.

Steps
=====

The steps of ``make test`` are given in the table below. At 200be48 sign-off runs
before the unit tests, which read the bench figures they hold from its runs.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Step of .ci/run
     - dc1e443 (min)
     - 200be48 (min)
     - 1004979 (min)
     - c09969e (min)
   * - Virtual environment and packages
     - 0.28
     - 0.30
     - 0.35
     - 0.23
   * - Views of every cell (GDS, SPICE, LEF) and doc/primitives.rst
     - 0.05
     - 0.03
     - 0.03
     - 0.03
   * - Own layout checks of 39 cells
     - 0.22
     - 0.18
     - 0.18
     - 0.17
   * - Sizing study, doc/sizing.rst
     - 4.63
     - 4.52
     - 4.92
     - 5.78
   * - Sign-off of wlreg: cell checks, spec and faults
     - 37.07
     - 14.62
     - 15.73
     - 13.07
   * - Sign-off of rom8x8 (every item pending)
     - 0.02
     - 0.02
     - 0.02
     - 0.02
   * - Unit tests (1229, 1279, 1312 and 1388 passed, with 4, 4, 4 and 3 listed misses)
     - 10.57
     - 5.72
     - 7.38
     - 5.72
   * - Whole run
     - 52.83
     - 25.42
     - 28.65
     - 25.02

Sign-off of wlreg printed its checks' own times, some of which overlap. At dc1e443:
lef 1 s, rebuilt 1 s, drc 29 s, pex 33 s, lvs 33 s, spec 1963 s and faults 261 s. At
200be48: lef 1 s, rebuilt 1 s, drc 25 s, pex 23 s, lvs 23 s, spec 774 s and faults
102 s. At c09969e: lef 0 s, rebuilt 0 s, drc 14 s, pex 17 s, lvs 17 s, spec 694 s and
faults 89 s. At 1004979: lef 1 s, rebuilt 1 s, drc 22 s, pex 24 s, lvs 24 s, spec 834 s and
faults 109 s.

Benches
=======

The core-minutes of each bench are given in the table below, with the runs at dc1e443,
200be48, 1004979 and c09969e.

.. list-table::
   :header-rows: 1
   :widths: 14 16 10 10 10 10 30

   * - Bench
     - Runs
     - dc1e443
     - 200be48
     - 1004979
     - c09969e
     - Rows
   * - dc
     - 410, 420, 424, 424
     - 47.29
     - 12.13
     - 12.68
     - 9.96
     - vout and vout_mismatch at a largest step of 50 ns (400 of the runs are the
       mismatch samples), quiet at 10 ns in ten runs of its own (twelve at 1004979)
   * - vinramp
     - 20, 20, 24, 24
     - 4.43
     - 3.49
     - 3.96
     - 3.44
     - ramp_peak and ramp_settled
   * - wlstep
     - 20, 20, 24, 24
     - 3.14
     - 2.25
     - 2.84
     - 2.40
     - recovery, recovery_load and the two CL stretch rows
   * - vindip
     - 10, 10, 12, 12
     - 2.59
     - 2.28
     - 2.43
     - 2.14
     - dip_peak and dip_settled
   * - linestep
     - 10, 10, 12, 12
     - 2.11
     - 2.27
     - 2.27
     - 2.04
     - line_step and line_step_load
   * - startup
     - 15, 15, 18, 18
     - 1.20
     - 1.31
     - 1.39
     - 1.15
     - startup_peak, startup_peak_load and startup_settled
   * - dropout
     - 5, 5, 6, 6
     - 0.73
     - 0.66
     - 0.77
     - 0.65
     - dropout
   * - loop
     - 30, 30, 36, 36
     - 2.59
     - 0.48
     - 0.63
     - 0.52
     - phase_margin
   * - iq
     - 5, 5, 6, 6
     - 0.35
     - 0.35
     - 0.37
     - 0.33
     - iq
   * - psrr
     - 5, 5, 6, 6
     - 0.46
     - 0.09
     - 0.10
     - 0.09
     - psrr, psrr_stretch and the own stretch row psrr_load
   * - All benches
     - 525, 535, 568, 568
     - 64.89
     - 25.31
     - 27.43
     - 22.73

Three changes made the difference. dc took 6.92 s a run at a largest step of 10 ns
and takes 1.73 s at 50 ns; tests/test_short_forms.py holds its vout and vb against
the ten runs at 10 ns that the quiet row reads anyway. The transient fallback of
ngspice, which loop, psrr and wlstep took at the cold corners, cost most of their
time: a loop run took 5.17 s on average and takes 0.96 s now that every operating
point converges by Newton from the nodeset. The other benches ran as before. At
1004979 the sixth corner adds a fifth to the runs of every bench but the 400 mismatch
samples of dc, 2.1 core-minutes of benches in all, and the sizing at six corners adds
0.4 minutes. The unit tests add 1.7 minutes: the tests that run at every corner of the
configuration run at six, and tests/test_sizing_numerics.py sizes the earlier design
at tt once more. At c09969e the sizing measures the node-B wiring allowance on the
schematic, 144 runs of wlstep, loop and psrr, and its step took 0.86 minutes more. The
same 568 bench runs took 22.73 core-minutes against 27.43 at 1004979, dc 9.96 against
12.68, for a design that differs only in Cvcn and the Vcn stack; the cause of that
difference was not studied.

Faults
======

The run-time sums of the faults' runs are given in the table below, with the runs at
dc1e443, 200be48, 1004979 and c09969e. Each netlist fault is rebuilt by ``make netlists``, and
the two layout faults run the own structure check alone.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 10 10 10 10

   * - Fault
     - Row
     - Runs
     - dc1e443 (min)
     - 200be48 (min)
     - 1004979 (min)
     - c09969e (min)
   * - m13_quarter_pm
     - phase_margin
     - 30, 30, 36, 36
     - 7.13
     - 1.18
     - 1.25
     - 1.01
   * - r_unit_to_r1
     - vout
     - 10, 10, 12, 12
     - 2.03
     - 0.53
     - 0.64
     - 0.51
   * - dead_bias
     - startup_settled
     - 10, 10, 12, 12
     - 2.10
     - 1.62
     - 1.62
     - 1.40
   * - m13_quarter
     - recovery
     - 5, 5, 6, 6
     - 1.58
     - 1.00
     - 1.26
     - 1.05
   * - cc_to_b
     - psrr
     - 5, 5, 6, 6
     - 1.33
     - 0.18
     - 0.21
     - 0.16
   * - rdiv_dummy, ring_segment
     - structure check
     - 0, 0, 0, 0
     - 0
     - 0
     - 0
     - 0

Unit tests
==========

The unit tests took 10.57 minutes at dc1e443, 5.72 minutes at 200be48 with 50 more
tests, 7.38 minutes at 1004979 with 33 more, and 5.72 minutes at c09969e with 76 more. The sizing study and the unit tests simulated many of the same decks:
in a profiling run of ``make build`` and the unit tests on six cores, on the tree of
dc1e443 with the first changes of this repair and every ngspice run logged, 425 of
the decks of the unit tests were decks that the sizing had
just run, and the unit tests ran 280 of their own decks more than once. make now keeps
the log of each run that passed under a hash of its deck (LUMPLOADREG_RUNS), and a run
of the same deck reads it. The proof tests that compare the sizing with wlstep, loop
and dropout at tt, and the short form of dc with its fine form at every locked corner,
read sign-off's runs instead of simulating those points again. The ten power-up
ramps of test_regulator.py are shared with the new operating-point tests, which add
six operating points and two loop runs at ff_cold_highvin.

Against the plan
================

The planning table of the wlreg architecture (Section 7) set 47 minutes on two cores
for the block on its extracted netlists. On the schematic the run now takes 25 min
1 s at c09969e, so about 20 minutes stand for what extraction adds to reach 45: the
cell-level rc runs were 6 to 33 % slower, which on the 23 core-minutes of benches and
the 4 of faults is about 2 to 9 core-minutes, and the rebuilds and extractions of the
faulted tops come on top.
