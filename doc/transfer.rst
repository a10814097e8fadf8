===============================
wlreg Transfer of VIN at 20 MHz
===============================

This file is written by ``python -m lumploadreg.sizing.transfer report`` at commit 8050750 on 2026-12-25 and must not be edited.

VIN carries 1 V of AC in the psrr testbench, CL 50 pF, and every net of wlreg is read at 20 MHz from the bench's operating point. The sized core of the sizing, with ideal bias currents for the beta multiplier and the start-up branch and an ideal Cvcn, is read beside it at its own operating point. The first row is the gate-source ripple of MP, node B less VIN. A net that the core lacks reads a dash.

1 tt, 0 mA
==========

VOUT lies at 2.5002 V in the block and 2.5002 V in the core. The transfer to each net is given below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 12

   * - Net
     - Block (dB)
     - Block (deg)
     - Core (dB)
     - Core (deg)
   * - B-VIN
     - -13.2
     - 178
     - -14.9
     - 176
   * - VOUT
     - -41.9
     - -78
     - -43.7
     - -81
   * - A
     - -28.2
     - -46
     - -30.3
     - -45
   * - A2
     - -25.5
     - -3
     - -27.8
     - -1
   * - B
     - -2.1
     - 0
     - -1.7
     - 1
   * - C
     - -0.4
     - -3
     - -0.3
     - -2
   * - D9
     - 0.3
     - 2
     - 0.2
     - 1
   * - D10
     - 0.3
     - 2
     - 0.2
     - 1
   * - FB
     - -37.1
     - 40
     - -37.6
     - 40
   * - TAIL
     - -36.1
     - 25
     - -36.6
     - 25
   * - VBN
     - -35.9
     - -74
     - -40.0
     - -77
   * - VBP
     - -0.0
     - -1
     - -0.0
     - -1
   * - VCN
     - -27.7
     - -4
     - -31.6
     - -1
   * - VCP
     - 0.1
     - 1
     - 0.0
     - 1
   * - NBN
     - -36.9
     - -17
     - -
     - -
   * - NBP
     - -0.4
     - -1
     - -
     - -
   * - NC1
     - -34.8
     - -7
     - -38.6
     - -4
   * - NFF
     - -41.9
     - -78
     - -43.7
     - -81
   * - NRB
     - -41.9
     - -12
     - -
     - -
   * - RR
     - -20.5
     - -9
     - -22.3
     - -9
   * - X
     - -42.3
     - -18
     - -
     - -

2 tt, 1 mA
==========

VOUT lies at 2.4995 V in the block and 2.4995 V in the core. The transfer to each net is given below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 12

   * - Net
     - Block (dB)
     - Block (deg)
     - Core (dB)
     - Core (deg)
   * - B-VIN
     - -15.8
     - -109
     - -17.4
     - -106
   * - VOUT
     - -20.9
     - -26
     - -22.4
     - -24
   * - A
     - -24.1
     - 3
     - -26.3
     - 7
   * - A2
     - -25.0
     - 7
     - -27.3
     - 12
   * - B
     - -0.4
     - -9
     - -0.3
     - -8
   * - C
     - -0.1
     - 1
     - -0.1
     - 2
   * - D9
     - 0.2
     - 2
     - 0.2
     - 2
   * - D10
     - 0.2
     - 2
     - 0.2
     - 2
   * - FB
     - -23.5
     - -74
     - -24.0
     - -74
   * - TAIL
     - -24.0
     - -82
     - -24.4
     - -83
   * - VBN
     - -19.8
     - -63
     - -20.2
     - -65
   * - VBP
     - -0.1
     - 2
     - -0.1
     - 2
   * - VCN
     - -26.5
     - -3
     - -30.3
     - -0
   * - VCP
     - 0.2
     - 4
     - 0.3
     - 3
   * - NBN
     - -36.9
     - -17
     - -
     - -
   * - NBP
     - -0.4
     - -1
     - -
     - -
   * - NC1
     - -33.5
     - -6
     - -37.3
     - -3
   * - NFF
     - -20.9
     - -26
     - -22.4
     - -24
   * - NRB
     - -41.9
     - -12
     - -
     - -
   * - RR
     - -1.4
     - 4
     - -1.5
     - 3
   * - X
     - -42.4
     - -17
     - -
     - -

3 ff_cold_highvin, 0 mA
=======================

VOUT lies at 2.5001 V in the block and 2.5001 V in the core. The transfer to each net is given below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 12

   * - Net
     - Block (dB)
     - Block (deg)
     - Core (dB)
     - Core (deg)
   * - B-VIN
     - -12.1
     - -180
     - -13.8
     - 180
   * - VOUT
     - -39.0
     - -79
     - -40.8
     - -80
   * - A
     - -26.3
     - -36
     - -28.6
     - -35
   * - A2
     - -24.8
     - -2
     - -27.2
     - 1
   * - B
     - -2.5
     - -0
     - -2.0
     - 0
   * - C
     - -0.3
     - -3
     - -0.2
     - -2
   * - D9
     - 0.2
     - 2
     - 0.1
     - 1
   * - D10
     - 0.2
     - 2
     - 0.1
     - 1
   * - FB
     - -40.7
     - 47
     - -40.6
     - 47
   * - TAIL
     - -39.3
     - 30
     - -39.2
     - 30
   * - VBN
     - -33.5
     - -76
     - -36.8
     - -77
   * - VBP
     - -0.0
     - -0
     - -0.0
     - -0
   * - VCN
     - -26.9
     - -4
     - -30.8
     - -1
   * - VCP
     - 0.0
     - 1
     - -0.0
     - 1
   * - NBN
     - -35.8
     - -15
     - -
     - -
   * - NBP
     - -0.4
     - -1
     - -
     - -
   * - NC1
     - -33.9
     - -6
     - -37.8
     - -3
   * - NFF
     - -39.0
     - -79
     - -40.8
     - -80
   * - NRB
     - -40.8
     - -10
     - -
     - -
   * - RR
     - -18.0
     - -9
     - -19.7
     - -7
   * - X
     - -36.9
     - -13
     - -
     - -

4 ff_cold_highvin, 1 mA
=======================

VOUT lies at 2.5000 V in the block and 2.4993 V in the core. The transfer to each net is given below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 12

   * - Net
     - Block (dB)
     - Block (deg)
     - Core (dB)
     - Core (deg)
   * - B-VIN
     - -15.5
     - -104
     - -17.2
     - -101
   * - VOUT
     - -19.5
     - -16
     - -21.2
     - -14
   * - A
     - -24.3
     - 1
     - -26.8
     - 5
   * - A2
     - -25.0
     - 4
     - -27.6
     - 8
   * - B
     - -0.2
     - -10
     - -0.1
     - -8
   * - C
     - -0.3
     - 1
     - -0.2
     - 1
   * - D9
     - 0.1
     - 3
     - 0.1
     - 2
   * - D10
     - 0.1
     - 3
     - 0.1
     - 2
   * - FB
     - -22.3
     - -48
     - -23.3
     - -49
   * - TAIL
     - -22.6
     - -55
     - -23.5
     - -56
   * - VBN
     - -20.3
     - -40
     - -21.2
     - -42
   * - VBP
     - -0.3
     - 2
     - -0.3
     - 2
   * - VCN
     - -25.7
     - -4
     - -29.6
     - -1
   * - VCP
     - -0.1
     - 5
     - -0.1
     - 4
   * - NBN
     - -35.9
     - -15
     - -
     - -
   * - NBP
     - -0.4
     - -1
     - -
     - -
   * - NC1
     - -32.7
     - -6
     - -36.6
     - -3
   * - NFF
     - -19.5
     - -16
     - -21.2
     - -14
   * - NRB
     - -40.8
     - -10
     - -
     - -
   * - RR
     - -2.4
     - 23
     - -3.0
     - 20
   * - X
     - -37.0
     - -13
     - -
     - -
