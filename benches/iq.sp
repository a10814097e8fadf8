wlreg iq after power-up
* ==============================================================================
* iq.sp   Quiescent VIN current of wlreg at the end of a VIN ramp
* ==============================================================================

* Typical models for a run by hand; sign-off puts in the corner's own.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../views/wlreg.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
.param vdd = 3.3

* ------------------------------------------------------------------------------
* Block and supply, no external load
* ------------------------------------------------------------------------------
* Read at the end of a VIN ramp, as dc is, so that the latched state of the
* adaptive bias is not taken for the operating point.  The current is read at
* the source and not at a device, so that it survives extraction.
Xdut vin 0 vref vout wlreg
VVIN vin 0 PWL(0 0 10u {vdd})
VVREF vref 0 DC 1.2
CL vout 0 50p

.option method=gear

.control
tran 1n 16u 0 10n

* mean over the last microsecond, VIN steady since 10 us
meas tran iin avg i(vvin) from=15u to=16u
let iq_ua = -iin * 1e6
print iq_ua
.endc

.end
