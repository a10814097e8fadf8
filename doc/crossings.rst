Corner Crossings
================

1 Run
-----

Every bench of wlreg was run once at each crossing by ``make crossings``, which calls ``signoff sim signoff/crossings.toml dc iq dropout linestep startup vinramp vindip wlstep psrr loop --schematic --samples 0 --corner CROSSINGS``, on the schematic of wlreg at commit 1004979, on 2026-12-25. The mismatch rows are left out. The crossings are the corners of signoff/crossings.toml and of signoff/wlreg.toml, which it includes, that the locked specification does not name. They are given below.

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
     - 51.03
     - 43.2
     - 10.8
     - 58.89
     - -40.52
     - 260.57
     - 12.92
     - 2.4982
   * - tt_hot_lowvin_bcs
     - 49.74
     - 42.8
     - 11.4
     - 58.93
     - -40.29
     - 205.58
     - 12.70
     - 2.4976
   * - tt_hot_highvin_bcs
     - 50.47
     - 41.2
     - 9.8
     - 59.05
     - -40.46
     - 205.58
     - 12.77
     - 2.4984
   * - ss_hot_lowvin_bcs
     - 50.39
     - 44.8
     - 13.0
     - 58.78
     - -40.43
     - 260.57
     - 12.85
     - 2.4971
   * - ff_hot_lowvin_bcs
     - 49.10
     - 41.2
     - 10.4
     - 58.92
     - -40.28
     - 165.12
     - 12.56
     - 2.4979
   * - ff_hot_highvin_bcs
     - 49.94
     - 39.6
     - 9.2
     - 59.00
     - -40.52
     - 165.22
     - 12.62
     - 2.4986
   * - sf_hot_lowvin_bcs
     - 50.13
     - 42.0
     - 10.8
     - 58.63
     - -40.28
     - 198.43
     - 12.63
     - 2.4977
   * - sf_hot_highvin_bcs
     - 50.86
     - 40.6
     - 9.6
     - 58.71
     - -40.44
     - 198.56
     - 12.70
     - 2.4985
   * - fs_hot_lowvin_bcs
     - 49.34
     - 43.6
     - 11.8
     - 59.18
     - -40.32
     - 212.47
     - 12.77
     - 2.4975
   * - fs_hot_highvin_bcs
     - 50.08
     - 42.0
     - 10.2
     - 59.33
     - -40.52
     - 212.47
     - 12.84
     - 2.4983
   * - fs_hot_highvin
     - 43.58
     - 40.8
     - 10.0
     - 62.59
     - -42.09
     - 198.04
     - 14.22
     - 2.4978
   * - ff_hot_lowvin
     - 42.69
     - 39.8
     - 10.0
     - 63.02
     - -41.80
     - 155.38
     - 13.89
     - 2.4975
   * - ff_hot_lowvin_wcs
     - 37.69
     - 38.8
     - 9.8
     - 66.32
     - -43.29
     - 148.09
     - 15.28
     - 2.4971
   * - sf_cold_lowvin
     - 35.34
     - 23.1
     - 7.8
     - 66.63
     - -38.10
     - 129.22
     - 11.70
     - 2.4985
   * - ss_cold_lowvin
     - 35.44
     - 25.4
     - 8.8
     - 68.28
     - -38.45
     - 172.45
     - 11.93
     - 2.4981
   * - ss_cold_lowvin_wcs
     - 31.37
     - 24.6
     - 8.6
     - 65.14
     - -39.82
     - 163.79
     - 13.20
     - 2.4979
   * - ss_cold_highvin_bcs
     - 41.34
     - 25.6
     - 8.2
     - 66.43
     - -36.98
     - 184.36
     - 10.78
     - 2.4992
   * - ff_cold_highvin_wcs
     - 32.00
     - 21.1
     - 6.5
     - 61.74
     - -39.60
     - 104.02
     - 12.95
     - 2.4992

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
     - 2.5693
     - ff_hot_highvin_bcs
     - met
   * - dip_settled
     - 2.425 to 2.575 V
     - 2.4979
     - ss_hot_lowvin_bcs
     - met
   * - dropout
     - at most 300 mV
     - 260.57
     - ss_hot_lowvin_bcs
     - met
   * - iq
     - at most 60 uA
     - 51.03
     - ss_hot_highvin_bcs
     - met
   * - line_step
     - at most 75 mV
     - 15.28
     - ff_hot_lowvin_wcs
     - met
   * - line_step_load
     - at most 75 mV
     - 6.88
     - ss_hot_highvin_bcs
     - met
   * - phase_margin
     - at least 50 deg
     - 58.63
     - sf_hot_lowvin_bcs
     - met
   * - psrr
     - at most -35 dB
     - -36.98
     - ss_cold_highvin_bcs
     - met
   * - psrr_load
     - at most -35 dB
     - **-13.79**
     - ss_hot_lowvin_bcs
     - missed (stretch)
   * - psrr_stretch
     - at most -50 dB
     - **-36.98**
     - ss_cold_highvin_bcs
     - missed (stretch)
   * - quiet
     - at most 0.5 mV
     - 0.37
     - ff_hot_lowvin_wcs
     - met
   * - ramp_peak
     - at most 2.575 V
     - 2.5477
     - ff_hot_lowvin_wcs
     - met
   * - ramp_settled
     - 2.425 to 2.575 V
     - 2.4976
     - ss_hot_lowvin_bcs
     - met
   * - recovery
     - at most 50 ns
     - 44.8
     - ss_hot_lowvin_bcs
     - met
   * - recovery_cl20
     - at most 50 ns
     - **500.0**
     - sf_cold_lowvin
     - missed (stretch)
   * - recovery_cl80
     - at most 50 ns
     - **58.4**
     - ss_hot_lowvin_bcs
     - missed (stretch)
   * - recovery_load
     - at most 50 ns
     - 13.0
     - ss_hot_lowvin_bcs
     - met
   * - startup_peak
     - at most 2.575 V
     - 2.5707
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
