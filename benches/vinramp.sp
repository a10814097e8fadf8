wlreg start-up from a slow VIN ramp
* ==============================================================================
* vinramp.sp   VOUT of wlreg while VIN ramps from 0 V in 40 or 400 us
* ==============================================================================

* Typical models for a run by hand; sign-off puts in the corner's own.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../views/wlreg.spice

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The window ends 20 us after the ramp, as the startup bench's does after its
* 10 us ramp.  The largest time step is the startup bench's 10 ns for the 40 us
* ramp and a 4000th of the ramp beyond it, 100 ns at 400 us, which moved no
* figure by 0.1 mV at any corner and load and takes a third of the time.
.param vdd   = 3.3
.param iload = 0
.param tramp = 40u
.csparam tstop = {tramp + 20u}
.csparam tmax = {max(10n, tramp / 4000)}

* ------------------------------------------------------------------------------
* Block, supply, reference and load
* ------------------------------------------------------------------------------
* As in startup, slower: VREF follows VIN as 1.2 V x VIN / 1.5 V until VIN
* passes 1.5 V, and the load is a conductance of iload / 2.5 V.
Xdut vin 0 vref vout wlreg
VVIN vin 0 PWL(0 0 {tramp} {vdd})
VVREF vref 0 PWL(0 0 {1.5 * tramp / vdd} 1.2)
CL vout 0 50p
GLOAD vout 0 vout 0 {iload / 2.5}

.option method=gear

.control
tran 1n $&tstop 0 $&tmax

meas tran ramp_peak max v(vout)
print ramp_peak

meas tran ramp_end find v(vout) at=$&tstop
print ramp_end
.endc

.end
