=========
CI Budget
=========

The time that ``.ci/run`` takes, measured on a clean clone of commit fceaf46 pinned to
two cores (``taskset -c 4,5``) with an empty HOME, against the planning table of the
wlreg architecture (Section 7). The whole run took 46 min 46 s, over the target of 45
minutes and under the limit of 60. For its first 21 minutes another CI run shared the
machine on two other cores.

How the figures were read: the step times come from the CI log, each of whose lines
was stamped with the seconds since the start by the shell that started the run (not
by ``.ci/run``); the sign-off checks print their own seconds. A bench's core-minutes
are the sum, over its run folders under build/signoff/wlreg/spec, of the time from the
writing of the deck to the last write of its log, each run being one ngspice thread.
The same sum over the fault folders overcounts, because sign-off ran the faults' runs
side by side on more threads than cores: the faults' runs add to 11.5 core-minutes in
3.5 minutes of wall time on two cores, which hold at most 7.0.

Steps
=====

.. list-table::
   :header-rows: 1
   :widths: 40 14 14

   * - Step of .ci/run
     - Wall (min)
     - Core-minutes
   * - Virtual environment and packages
     - 0.37
     - 0.4
   * - Views of every cell (GDS, SPICE, LEF) and doc/primitives.rst
     - 0.06
     - 0.1
   * - Sizing study, doc/sizing.rst
     - 4.38
     - 8.8
   * - Unit tests (1229 passed, 4 listed misses)
     - 11.49
     - 23.0
   * - Own layout checks of 39 cells
     - 0.20
     - 0.2
   * - Sign-off of wlreg
     - 30.27
     - 60.5
   * - Sign-off of rom8x8 (every item pending)
     - 0.01
     - 0.0
   * - Whole run
     - 46.77
     - 93.0

The core-minutes of a step are twice its wall time where it keeps both cores busy
(sizing, unit tests and sign-off), and its wall time where it runs on one. Sign-off
of wlreg printed its checks' own times, some of which overlap: lef 1 s, rebuilt 1 s,
drc 33 s, pex 50 s, lvs 50 s, spec 1606 s (the benches below) and faults 209 s (the
faults below).

Benches
=======

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 40

   * - Bench
     - Runs
     - Core-minutes
     - Rows
   * - dc
     - 410
     - 36.08
     - vout and quiet at five corners and two loads, vout_mismatch at 40 samples each
   * - vinramp
     - 20
     - 4.14
     - ramp_peak and ramp_settled
   * - wlstep
     - 20
     - 3.16
     - recovery, recovery_load and the two CL stretch rows
   * - loop
     - 30
     - 2.40
     - phase_margin
   * - vindip
     - 10
     - 2.29
     - dip_peak and dip_settled
   * - linestep
     - 10
     - 2.25
     - line_step and line_step_load
   * - startup
     - 15
     - 1.28
     - startup_peak, startup_peak_load and startup_settled
   * - dropout
     - 5
     - 0.79
     - dropout
   * - psrr
     - 5
     - 0.38
     - psrr and psrr_stretch
   * - iq
     - 5
     - 0.34
     - iq
   * - All benches
     - 530
     - 54.76
     -

Faults
======

Each netlist fault is rebuilt by ``make netlists`` in 1.7 to 3.0 s. The two layout
faults run the own structure check alone.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 16

   * - Fault
     - Row
     - Runs
     - Run-time sum (min)
   * - m13_quarter_pm
     - phase_margin
     - 30
     - 5.79
   * - r_unit_to_r1
     - vout
     - 10
     - 1.87
   * - dead_bias
     - startup_settled
     - 10
     - 1.52
   * - m13_quarter
     - recovery
     - 5
     - 1.17
   * - cc_to_b
     - psrr
     - 5
     - 1.12
   * - rdiv_dummy, ring_segment
     - structure check
     - 0
     - 0

Against the plan
================

.. list-table::
   :header-rows: 1
   :widths: 40 14 14

   * - Step of the plan
     - Plan (core-min)
     - Measured (core-min)
   * - Views, unit tests and the sizing checks
     - 5
     - 32.3
   * - DRC, LVS, LEF and extraction of the cells (their printed times added)
     - 3
     - 2.3
   * - Benches at five corners (schematic; extraction is not built yet)
     - 45
     - 18.7
   * - Monte Carlo, short power-up transients (dc)
     - 15
     - 36.1
   * - Netlist faults with their rebuilds
     - 25
     - 7.0
   * - Layout faults, structure check only
     - 1
     - 0
   * - Total on 2 cores
     - about 47 min
     - 46.8 min

The unit tests and the Monte Carlo power-ups take four and two times their plan, the
benches under half of theirs, on the schematic. The benches will grow once they run
on the extracted netlist (build step 6).

The short forms that bring the run back under 45 minutes, none of which drops a
corner, a row or a sample: the power-up of dc, which the 400 Monte Carlo samples
repeat, with a coarser largest step, as vinramp took for its 400 us ramp, once it is
shown to move no figure; and the unit tests that
simulate the whole netlist at every corner, whose slowest are given below, sharing
their runs with one fixture. Neither is applied yet.

The slowest unit tests on six cores at fceaf46 (``pytest --durations``) are given
below, the ten slowest; the whole suite took 5 min 37 s there. A setup is a module's
fixture, shared by the tests of that module.

.. list-table::
   :header-rows: 1
   :widths: 10 8 60

   * - Seconds
     - Phase
     - Test
   * - 65.42
     - setup
     - ``tests/test_windup.py::test_the_recovery_at_its_worst_corner_stays``
   * - 58.57
     - setup
     - ``tests/test_regulator.py::test_every_corner_and_load_regulates[tt-0]``
   * - 25.19
     - setup
     - ``tests/test_bench_measures.py::test_the_dropout_at_tt_against_mp_at_300_mv``
   * - 22.43
     - setup
     - ``tests/test_step_proof.py::test_the_model_s_recovery_lies_within_40_percent_of_the_bench_s[0]``
   * - 15.42
     - setup
     - ``tests/test_loop_proofs.py::test_hand_p2_of_eq_4_against_the_bench_s_crossover``
   * - 13.88
     - call
     - ``tests/test_sizing_compare.py::test_offset_matches_forty_seeds_at_tt[0``
   * - 13.03
     - call
     - ``tests/test_sizing_compare.py::test_offset_matches_forty_seeds_at_tt[1``
   * - 10.20
     - setup
     - ``tests/test_sizing_core.py::test_ramp_at_tt_reaches_the_regulating_state``
   * - 9.88
     - call
     - ``tests/test_bench_measures.py::test_the_dropout_at_tt_against_mp_at_300_mv``
   * - 9.78
     - setup
     - ``tests/test_fault_views.py::test_the_patch_changes_only_the_expected_cells[cc_to_b]``
