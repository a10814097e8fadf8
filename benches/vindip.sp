wlreg VIN dip
* ==============================================================================
* vindip.sp   VOUT of wlreg when VIN dips to 2.6 V and comes back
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
* Block, supply, reference and load
* ------------------------------------------------------------------------------
* The block powers up as in startup and has 20 us to settle.  VIN then falls
* from the corner's supply to 2.6 V in 1 us, under VOUT plus the dropout, so
* the loop saturates as at power-up; it stays there 10 us, long enough for
* nodes A and B to reach their floors, and comes back in 1 us.  The window
* ends 20 us after VIN is back.
Xdut vin 0 vref vout wlreg
VVIN vin 0 PWL(0 0 10u {vdd} 30u {vdd} 31u 2.6 41u 2.6 42u {vdd})
VVREF vref 0 PWL(0 0 {15u / vdd} 1.2)
CL vout 0 50p
GLOAD vout 0 vout 0 {iload / 2.5}

.option method=gear

.control
tran 1n 62u 0 10n

* highest and lowest VOUT from the start of the dip to the end of the window
meas tran dip_peak max v(vout) from=30u to=62u
print dip_peak

meas tran dip_low min v(vout) from=30u to=62u
print dip_low

meas tran dip_end find v(vout) at=62u
print dip_end
.endc

.end
