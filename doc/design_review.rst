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

Only build step 1 of the wlreg architecture (Section 8) exists, the generator package with its
units, kit layers and the primitives HvMirror and GuardRing, so every test below is still to come.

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
     - Not built yet: build step 4, three-node model, and step 5, loop bench, phase_margin row
   * - DR2
     - Overshoot of 60 to 97 mV, recovery 240 to 360 ns at tt, no load, CL 50 pF
     - Serious
     - Cc/CB of 2 to 3, M9 and M13 at 15 uA, adaptive bias, an output sink as reserve
     - Not built yet: build step 4, large-signal step model, and step 5, wlstep, recovery row
   * - DR3
     - Node B does not follow VIN, PSRR -31 dB against -35 dB at ff_cold_highvin
     - Serious
     - Cb of 0.5 pF from node B to VIN, estimate -42 to -47 dB
     - Not built yet: build step 5, psrr bench at ff_cold_highvin
   * - DR4
     - Hand loop check compares a different loop and fails a correct design at tt, CL 50 pF
     - Serious
     - Hand P2, beta gm1/(2 pi Cc) and three-node PM against ugf_mhz, fzero_mhz and pm_deg
     - Not built yet: build step 4, hand figures in the sizing code, and step 5, loop bench
   * - DR5
     - m13_quarter may pass, because in weak inversion the M13 surge does not depend on width
     - Serious
     - Recovery predicted at W and W/4 first, a faulted design that passes is listed as a miss
     - Not built yet: build step 4, sizing model at W and W/4, and step 5, m13_quarter fault
   * - DR6
     - SENSE left open at chip level drives VOUT to VIN (3.6 V at ff_cold_highvin)
     - Serious
     - SENSE joined to VOUT inside, delivered cell to have no SENSE pin, wlreg_probe for the loop
     - Not built yet: build step 6, ports of wlreg, LVS of wlreg and wlreg_probe
   * - DR7
     - CI takes 82 to 117 minutes against 60 on a 2-core machine
     - Serious
     - Core-minute budget with a 45 minute target, short bench forms, one row per fault
     - Not built yet: build step 5, CI time measured and written in doc/ci_budget.rst
   * - DR8
     - t_recover has no answer when VOUT does not settle, so the run is voided
     - Moderate
     - t_recover_ns always printed, the 500 ns window length when VOUT has not settled
     - Not built yet: build step 5, wlstep with a case that does not settle
   * - DR9
     - Quiescent current near 55 to 60 uA at sf_hot_highvin with rppd at bcs
     - Moderate
     - Every branch in the sizing code, a 1:3 top mirror and a smaller divider as levers
     - Not built yet: build step 4, every branch, step 5, iq row, step 7, hot crossings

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
     - Not built yet, open in signoff/pending as wlreg:spec:startup_settled, built at step 5
   * - R2, no recovery test at 1 mA
     - At 1 mA MPR raises M11 to 88 to 140 uA, so node B sees 250 to 440 uS before M9
       follows. No bench shows this loop at 1 mA, and recovery there is not measured.
     - Own row recovery_load (wlstep.t_recover_ns, max 50 ns at iload 0 and 1 mA at every
       corner). wlstep runs at both loads, prints the worse t_recover_ns, and prints the
       window length when VOUT is not steady before the select edge or at the window end.
     - Not built yet, open in signoff/pending as wlreg:spec:recovery_load, built at step 5
