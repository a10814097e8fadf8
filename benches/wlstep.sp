wlreg word-line step
* ==============================================================================
* wlstep.sp   VOUT of wlreg when the driver selects a discharged 2 pF word line
* ==============================================================================

* Typical models for a run by hand; sign-off puts in the corner's own.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../views/wlreg.spice
.include wldriver.sp
.include regulating.inc

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
.param vdd   = 3.3
.param iload = 0
.param cload = 50p

* ------------------------------------------------------------------------------
* Block, supply, load and word line
* ------------------------------------------------------------------------------
* The run starts from an operating point led by the nodeset of the regulating
* state (regulating.inc), with the load applied.  The driver's input, at
* VOUT's 2.5 V, falls in 1 ns at 200 ns, and its pull-up connects the
* discharged line to VOUT.  The window is the 500 ns after the edge.
Xdut vin 0 vref vout wlreg
VVIN vin 0 DC {vdd}
VVREF vref 0 DC 1.2
CL vout 0 {cload}
ILOAD vout 0 DC {iload}
Xdrv vout sel wl 0 wldriver
CWL wl 0 2p
VSEL sel 0 PWL(0 2.5 200n 2.5 201n 0)

.option method=gear

.control
tran 0.1n 700n 0 0.2n

* VOUT at the edge; outside 2.425 to 2.575 V the block is not regulating, and
* t_recover_ns reads the window length, 500 ns
meas tran vout_before find v(vout) at=200n
let steady = (vout_before ge 2.425) and (vout_before le 2.575)

* lowest VOUT in the window, and the highest after it, against VOUT at the edge
meas tran vout_low min v(vout) from=200n to=700n
meas tran t_low min_at v(vout) from=200n to=700n
let drop_mv = (vout_before - vout_low) * 1000
print drop_mv
let after_low = time ge t_low
let overshoot_mv = max(0, vecmax(v(vout) * after_low) - vout_before) * 1000
print overshoot_mv

* the last sample in the window at which VOUT lies 25 mV or more from its value
* at the edge, from the input's 50 % point at 200.5 ns; the window length
* when that is the window's last sample, or VOUT was not steady
let away = (abs(v(vout) - vout_before) ge 0.025) and (time ge 200n)
let t_away = vecmax(time * away)
let settled = steady and (t_away lt 699.9n)
let t_recover_ns = settled * max(0, t_away - 200.5n) * 1e9 + (1 - settled) * 500
print t_recover_ns
.endc

.end
