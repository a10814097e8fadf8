Monte Carlo of VOUT
===================

1 Run
-----

The dc bench was run by ``make mc``, which calls ``signoff sim signoff/wlreg.toml dc --schematic --samples 300``, on the schematic of wlreg at commit d681479, on 2026-12-24. Each sample powers up from the VIN ramp with the kit's mismatch sections for transistors and resistors, on the fixed seeds that signoff gives, at every locked corner and at no load and 1 mA. The run gave 300 samples at each point.

2 VOUT over Mismatch
--------------------

The mean and three sample standard deviations of VOUT at the end of the ramp are given below, as signoff printed them for the vout_mismatch row.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 12 12 12 12

   * - Corner
     - Load
     - Samples
     - Mean (V)
     - 3 sigma (mV)
     - Low (V)
     - High (V)
   * - tt
     - no load
     - 300
     - 2.4998
     - 21.4
     - 2.4783
     - 2.5212
   * - tt
     - 1 mA
     - 300
     - 2.4997
     - 23.6
     - 2.4761
     - 2.5233
   * - ss_hot_lowvin
     - no load
     - 300
     - 2.4998
     - 21.7
     - 2.4781
     - 2.5216
   * - ss_hot_lowvin
     - 1 mA
     - 300
     - 2.4992
     - 23.5
     - 2.4757
     - 2.5227
   * - ff_cold_highvin
     - no load
     - 300
     - 2.4997
     - 21.1
     - 2.4786
     - 2.5208
   * - ff_cold_highvin
     - 1 mA
     - 300
     - 2.4998
     - 23.9
     - 2.4759
     - 2.5237
   * - fs_cold_lowvin
     - no load
     - 300
     - 2.4997
     - 21.3
     - 2.4784
     - 2.5210
   * - fs_cold_lowvin
     - 1 mA
     - 300
     - 2.4997
     - 23.5
     - 2.4762
     - 2.5232
   * - sf_hot_highvin
     - no load
     - 300
     - 2.5000
     - 21.5
     - 2.4785
     - 2.5215
   * - sf_hot_highvin
     - 1 mA
     - 300
     - 2.4993
     - 23.9
     - 2.4754
     - 2.5233

The lowest reach is 2.4754 V at sf_hot_highvin and 1 mA, the highest 2.5237 V at ff_cold_highvin and 1 mA, against the row's 2.425 to 2.575 V, which the run meets.
