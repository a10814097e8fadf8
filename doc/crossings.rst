Corner Crossings
================

1 Run
-----

Every bench of wlreg was run once at each crossing by ``make crossings``, which calls ``signoff sim signoff/crossings.toml dc iq dropout linestep startup vinramp vindip wlstep psrr loop --schematic --samples 0 --corner CROSSINGS``, on the schematic of wlreg at commit 8050750, on 2026-12-25. The mismatch rows are left out. The crossings are the corners of signoff/crossings.toml and of signoff/wlreg.toml, which it includes, that the locked specification does not name. They are given below.

.. list-table::
   :header-rows: 1
   :widths: 28 10 14 10 10

   * - Crossing
     - MOS
     - RES, CAP
     - VIN (V)
     - T (C)
   * - ss_hot_highvin_bcs
     - ss
     - bcs
     - 3.6
     - 125
   * - tt_hot_lowvin_bcs
     - tt
     - bcs
     - 2.9
     - 125
   * - tt_hot_highvin_bcs
     - tt
     - bcs
     - 3.6
     - 125
   * - ss_hot_lowvin_bcs
     - ss
     - bcs
     - 2.9
     - 125
   * - ff_hot_lowvin_bcs
     - ff
     - bcs
     - 2.9
     - 125
   * - ff_hot_highvin_bcs
     - ff
     - bcs
     - 3.6
     - 125
   * - sf_hot_lowvin_bcs
     - sf
     - bcs
     - 2.9
     - 125
   * - sf_hot_highvin_bcs
     - sf
     - bcs
     - 3.6
     - 125
   * - fs_hot_lowvin_bcs
     - fs
     - bcs
     - 2.9
     - 125
   * - fs_hot_highvin_bcs
     - fs
     - bcs
     - 3.6
     - 125
   * - fs_hot_highvin
     - fs
     - typ
     - 3.6
     - 125
   * - ff_hot_lowvin
     - ff
     - typ
     - 2.9
     - 125
   * - ff_hot_lowvin_wcs
     - ff
     - wcs
     - 2.9
     - 125
   * - sf_cold_lowvin
     - sf
     - typ
     - 2.9
     - -40
   * - ss_cold_lowvin
     - ss
     - typ
     - 2.9
     - -40
   * - ss_cold_lowvin_wcs
     - ss
     - wcs
     - 2.9
     - -40
   * - ss_cold_highvin_bcs
     - ss
     - bcs
     - 3.6
     - -40
   * - ff_cold_highvin_wcs
     - ff
     - wcs
     - 3.6
     - -40

2 Figures at each Crossing
--------------------------

The worst figure of each row at every crossing is given below, over the row's loads, load capacitances and ramps. A figure outside its row is set in bold.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 10 10 10 10 10 10

   * - Crossing
     - IQ (uA)
     - Recovery (ns)
     - Recovery 1 mA (ns)
     - PM (deg)
     - PSRR (dB)
     - Dropout (mV)
     - Line step (mV)
     - VOUT (V)
   * - ss_hot_highvin_bcs
     - 52.23
     - 39.2
     - 10.4
     - 60.94
     - -42.54
     - 261.00
     - 9.59
     - 2.4982
   * - tt_hot_lowvin_bcs
     - 50.89
     - 38.4
     - 11.0
     - 61.06
     - -42.27
     - 205.96
     - 9.42
     - 2.4976
   * - tt_hot_highvin_bcs
     - 51.65
     - 37.2
     - 9.6
     - 61.13
     - -42.51
     - 205.95
     - 9.42
     - 2.4984
   * - ss_hot_lowvin_bcs
     - 51.57
     - 40.4
     - 12.8
     - 60.89
     - -42.35
     - 261.00
     - 9.59
     - 2.4971
   * - ff_hot_lowvin_bcs
     - 50.23
     - 37.0
     - 10.0
     - 61.05
     - -42.30
     - 165.43
     - 9.29
     - 2.4979
   * - ff_hot_highvin_bcs
     - 51.09
     - 35.8
     - 8.8
     - 61.07
     - -42.60
     - 165.43
     - 9.29
     - 2.4986
   * - sf_hot_lowvin_bcs
     - 51.29
     - 37.8
     - 10.6
     - 60.74
     - -42.25
     - 198.81
     - 9.39
     - 2.4977
   * - sf_hot_highvin_bcs
     - 52.04
     - 36.6
     - 9.2
     - 60.76
     - -42.48
     - 198.93
     - 9.38
     - 2.4985
   * - fs_hot_lowvin_bcs
     - 50.48
     - 39.2
     - 11.4
     - 61.34
     - -42.31
     - 212.84
     - 9.46
     - 2.4975
   * - fs_hot_highvin_bcs
     - 51.24
     - 37.8
     - 10.0
     - 61.43
     - -42.57
     - 212.84
     - 9.46
     - 2.4983
   * - fs_hot_highvin
     - 44.57
     - 37.0
     - 9.6
     - 61.29
     - -43.99
     - 198.38
     - 10.50
     - 2.4978
   * - ff_hot_lowvin
     - 43.66
     - 36.0
     - 9.8
     - 64.99
     - -43.67
     - 155.57
     - 10.31
     - 2.4975
   * - ff_hot_lowvin_wcs
     - 38.53
     - 35.4
     - 9.6
     - 64.77
     - -44.98
     - 148.37
     - 11.38
     - 2.4971
   * - sf_cold_lowvin
     - 36.03
     - 21.3
     - 7.4
     - 65.27
     - -40.24
     - 129.52
     - 8.58
     - 2.4985
   * - ss_cold_lowvin
     - 36.14
     - 23.4
     - 8.6
     - 66.89
     - -40.52
     - 172.83
     - 8.76
     - 2.4981
   * - ss_cold_lowvin_wcs
     - 31.98
     - 23.0
     - 8.4
     - 63.74
     - -41.75
     - 164.16
     - 9.75
     - 2.4979
   * - ss_cold_highvin_bcs
     - 42.18
     - 23.4
     - 7.8
     - 66.54
     - -39.28
     - 184.75
     - 7.86
     - 2.4992
   * - ff_cold_highvin_wcs
     - 32.60
     - 19.7
     - 6.1
     - 60.61
     - -41.69
     - 104.28
     - 9.55
     - 2.4991

3 Every Row
-----------

The worst figure of every row over all crossings is given below, with its place. A stretch row gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 22 20 12 28 14

   * - Row
     - Bound
     - Worst
     - Crossing
     - Status
   * - dip_peak
     - at most 2.575 V
     - 2.5645
     - ff_hot_highvin_bcs
     - met
   * - dip_settled
     - 2.425 to 2.575 V
     - 2.4979
     - ss_hot_lowvin_bcs
     - met
   * - dropout
     - at most 300 mV
     - 261.00
     - ss_hot_lowvin_bcs
     - met
   * - iq
     - at most 60 uA
     - 52.23
     - ss_hot_highvin_bcs
     - met
   * - line_step
     - at most 75 mV
     - 11.38
     - ff_hot_lowvin_wcs
     - met
   * - line_step_load
     - at most 75 mV
     - 5.54
     - ss_hot_highvin_bcs
     - met
   * - phase_margin
     - at least 50 deg
     - 60.61
     - ff_cold_highvin_wcs
     - met
   * - psrr
     - at most -35 dB
     - -39.28
     - ss_cold_highvin_bcs
     - met
   * - psrr_load
     - at most -35 dB
     - **-15.02**
     - ss_hot_lowvin_bcs
     - missed (stretch)
   * - psrr_stretch
     - at most -50 dB
     - **-39.28**
     - ss_cold_highvin_bcs
     - missed (stretch)
   * - quiet
     - at most 0.5 mV
     - 0.36
     - ff_hot_lowvin_wcs
     - met
   * - ramp_peak
     - at most 2.575 V
     - 2.5469
     - ff_hot_lowvin_wcs
     - met
   * - ramp_settled
     - 2.425 to 2.575 V
     - 2.4976
     - ss_hot_lowvin_bcs
     - met
   * - recovery
     - at most 50 ns
     - 40.4
     - ss_hot_lowvin_bcs
     - met
   * - recovery_cl20
     - at most 50 ns
     - **500.0**
     - sf_cold_lowvin
     - missed (stretch)
   * - recovery_cl80
     - at most 50 ns
     - **53.6**
     - ss_hot_lowvin_bcs
     - missed (stretch)
   * - recovery_load
     - at most 50 ns
     - 12.8
     - ss_hot_lowvin_bcs
     - met
   * - startup_peak
     - at most 2.575 V
     - 2.5675
     - sf_hot_highvin_bcs
     - met
   * - startup_peak_load
     - at most 2.575 V
     - 2.4991
     - ss_cold_highvin_bcs
     - met
   * - startup_settled
     - 2.425 to 2.575 V
     - 2.4970
     - ff_hot_lowvin_wcs
     - met
   * - vout
     - 2.425 to 2.575 V
     - 2.4971
     - ff_hot_lowvin_wcs
     - met

Every row that gates is met at every crossing. The stretch rows psrr_load, psrr_stretch, recovery_cl20, recovery_cl80 are missed.
