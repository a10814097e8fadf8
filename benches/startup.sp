wlreg start-up from a VIN ramp
* ==============================================================================
* startup.sp   VOUT of wlreg while VIN ramps from 0 V in 10 us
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
* VREF follows VIN as a reference block would, 1.2 V x VIN / 1.5 V until VIN
* passes 1.5 V, then holds at 1.2 V.  The load is a conductance of iload /
* 2.5 V present from the start (2.5 kOhm at 1 mA, none at 0), because a
* current sink on an unpowered output drives it below ground.
Xdut vin 0 vref vout wlreg
VVIN vin 0 PWL(0 0 10u {vdd})
VVREF vref 0 PWL(0 0 {15u / vdd} 1.2)
CL vout 0 50p
GLOAD vout 0 vout 0 {iload / 2.5}

.option method=gear

.control
tran 1n 20u 0 10n

meas tran vout_peak max v(vout)
print vout_peak

meas tran vout_end find v(vout) at=20u
print vout_end

* last sample outside the startup_settled band, 20 us when VOUT ends outside it
let outside = (v(vout) lt 2.425) or (v(vout) gt 2.575)
let t_settle_us = vecmax(time * outside) * 1e6
print t_settle_us
.endc

.end
