wlreg dc after power-up
* ==============================================================================
* dc.sp   VOUT and node B of wlreg at the end of a VIN ramp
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
.param tmax  = 50n
.csparam tmax = {tmax}

* ------------------------------------------------------------------------------
* Block, supply and load
* ------------------------------------------------------------------------------
* The adaptive bias has a latched state that an operating point can find, so
* the block is read at the end of a VIN ramp, as the chip powers up.  The load
* is applied only once VIN has settled, because a current sink on an unpowered
* output drives it below ground.
Xdut vin 0 vref vout wlreg
VVIN vin 0 PWL(0 0 10u {vdd})
VVREF vref 0 DC 1.2
CL vout 0 50p
ILOAD vout 0 PWL(0 0 12u 0 13u {iload})

* VOUT settles to within microvolts long before 20 us, so a largest step of
* 50 ns moves it by under 0.01 mV; the 400 mismatch samples run that way.  At
* 100 ns six of them stopped on a time step too small at VOUT while VIN passed
* 1.05 V at ff_cold_highvin.  The quiet row watches for ringing at several
* MHz, which so long a step can damp away, and reads its own runs at 10 ns.
.option method=gear

.control
tran 1n 20u 0 $&tmax
* peak-to-peak of VOUT over the last 2 us, no stimulus there; measured first,
* because a measure named vout then stands for the node in v(vout)
meas tran vout_pp pp v(vout) from=18u to=20u
let vout_pp_mv = vout_pp * 1000
print vout_pp_mv

meas tran vb find v(xdut.b) at=20u
meas tran vout find v(vout) at=20u
.endc

.end
