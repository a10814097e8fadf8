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

* The windup, read while VIN lies between 2.0 V, where VREF has been at 1.2 V
* for 1.5 us and the bias is up, and the 2.5 V target: the lowest voltages of
* nodes A and B, and the largest drop from Vcn to node A, which a floor from
* Vcn holds under one gate-source voltage.  Node B is lifted when it parts
* from node A, which M13 in triode holds it to while the loop is saturated:
* t_lift_us is the last sample after VIN passes 2.0 V with B within 0.2 V of
* A, 0 when B never comes that close.
let window = (v(vin) gt 2.0) and (v(vin) lt 2.5)
let a_low_v = vecmin(v(xdut.a) * window + 10 * (1 - window))
print a_low_v
let b_low_v = vecmin(v(xdut.b) * window + 10 * (1 - window))
print b_low_v
let a_gap_v = vecmax((v(xdut.vcn) - v(xdut.a)) * window)
print a_gap_v
let joined = (v(vin) gt 2.0) and ((v(xdut.b) - v(xdut.a)) lt 0.2)
let t_lift_us = vecmax(time * joined) * 1e6
print t_lift_us
.endc

.end
