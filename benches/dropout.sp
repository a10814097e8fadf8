wlreg dropout at 1 mA
* ==============================================================================
* dropout.sp   VIN minus VOUT of wlreg where VOUT has fallen 25 mV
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
.param iload = 1m

* ------------------------------------------------------------------------------
* Block, supply and load
* ------------------------------------------------------------------------------
* The block powers up on a VIN ramp to the corner's supply in 10 us, as in dc,
* and VIN moves to 3.3 V by 12 us, when the load is applied.  The sweep is the
* same at every corner: from 20 us VIN falls at 20 mV/us to 2.2 V at 75 us, at
* which rate CL takes 1 uA, a thousandth of the load.
Xdut vin 0 vref vout wlreg
VVIN vin 0 PWL(0 0 10u {vdd} 11u {vdd} 12u 3.3 20u 3.3 75u 2.2)
VVREF vref 0 DC 1.2
CL vout 0 50p
ILOAD vout 0 PWL(0 0 12u 0 13u {iload})

.option method=gear

.control
tran 1n 75u 0 20n

* VOUT at VIN 3.3 V, just before the sweep
meas tran vout_top find v(vout) at=20u

* VIN minus VOUT at the first sample of the sweep with VOUT 25 mV under
* vout_top.  A sweep that never gets there, or starts with VOUT outside 2.425
* to 2.575 V, prints its span of 1100 mV, so it fails instead of reading zero.
let fallen = (v(vout) lt (vout_top - 0.025)) and (time ge 20u)
let first_time = vecmin(time * fallen + (1 - fallen))
let first = fallen and (time le first_time)
let found = vecmax(fallen) and (vout_top ge 2.425) and (vout_top le 2.575)
let dropout_mv = 1000 * vecmax((v(vin) - v(vout)) * first) * found + 1100 * (1 - found)
print dropout_mv
.endc

.end
