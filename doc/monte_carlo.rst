Monte Carlo of VOUT
===================

1 Run
-----

The dc bench was run by ``make mc``, which calls ``signoff sim signoff/wlreg.toml dc --schematic --samples 300``, on the schematic of wlreg at commit 9d8f11a, on 2026-12-25. Each sample powers up from the VIN ramp with the kit's mismatch sections for transistors and resistors, on the fixed seeds that signoff gives, at every locked corner and at no load and 1 mA. The run gave 300 samples at each point.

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
     - 2.4988
     - 22.1
     - 2.4767
     - 2.5210
   * - tt
     - 1 mA
     - 300
     - 2.4982
     - 24.8
     - 2.4734
     - 2.5230
   * - ss_hot_lowvin
     - no load
     - 300
     - 2.4984
     - 22.6
     - 2.4757
     - 2.5210
   * - ss_hot_lowvin
     - 1 mA
     - 300
     - 2.4961
     - 24.8
     - 2.4713
     - 2.5208
   * - ff_cold_highvin
     - no load
     - 300
     - 2.4991
     - 21.7
     - 2.4774
     - 2.5208
   * - ff_cold_highvin
     - 1 mA
     - 300
     - 2.4991
     - 25.0
     - 2.4741
     - 2.5241
   * - fs_cold_lowvin
     - no load
     - 300
     - 2.4989
     - 22.0
     - 2.4769
     - 2.5209
   * - fs_cold_lowvin
     - 1 mA
     - 300
     - 2.4981
     - 24.8
     - 2.4733
     - 2.5229
   * - sf_hot_highvin
     - no load
     - 300
     - 2.4988
     - 22.3
     - 2.4766
     - 2.5211
   * - sf_hot_highvin
     - 1 mA
     - 300
     - 2.4977
     - 25.1
     - 2.4726
     - 2.5228

The lowest reach is 2.4713 V at ss_hot_lowvin and 1 mA, the highest 2.5241 V at ff_cold_highvin and 1 mA, against the row's 2.425 to 2.575 V, which the run meets.
