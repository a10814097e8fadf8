wlreg line step
* ==============================================================================
* linestep.sp   VOUT of wlreg for VIN steps between 2.9 and 3.6 V
* ==============================================================================

* Typical models for a run by hand; sign-off puts in the corner's own.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../views/wlreg.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
.param vdd   = 3.3
.param iload = 0

* ------------------------------------------------------------------------------
* Block, supply and load
* ------------------------------------------------------------------------------
* The block powers up on a VIN ramp to the corner's supply in 10 us, as in dc,
* and VIN moves to 2.9 V by 12 us.  The steps are the same at every corner: to
* 3.6 V at 20 us and back at 25 us, with 1 us edges.  The load is applied once
* VIN has settled, as in dc.
Xdut vin 0 vref vout wlreg
VVIN vin 0 PWL(0 0 10u {vdd} 11u {vdd} 12u 2.9 20u 2.9 21u 3.6 25u 3.6 26u 2.9 30u 2.9)
VVREF vref 0 DC 1.2
CL vout 0 50p
ILOAD vout 0 PWL(0 0 12u 0 13u {iload})

.option method=gear

.control
tran 1n 30u 0 5n

* largest excursion from VOUT just before the first step; from 2.5 V when
* VOUT lies outside 2.425 to 2.575 V there, so a block that is not
* regulating fails instead of reading as a quiet line
meas tran vout_before find v(vout) at=20u
let steady = (vout_before ge 2.425) and (vout_before le 2.575)
let start = vout_before * steady + 2.5 * (1 - steady)
let excursion = abs(v(vout) - start)
meas tran dev max excursion from=20u to=30u
let dev_mv = dev * 1000
print dev_mv
.endc

.end
