wlreg loop gain by probe
* ==============================================================================
* loop.sp   Loop gain of wlreg broken at its sense point, by Tian's probe
* ==============================================================================

* Typical models for a run by hand; sign-off puts in the corner's own.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../views/wlreg_probe.spice
.include regulating.inc

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
.param vdd   = 3.3
.param iload = 0
.param cload = 50p
.csparam at_no_load = {iload == 0}

* ------------------------------------------------------------------------------
* Block with its sense point on SENSE, the probe, supply and load
* ------------------------------------------------------------------------------
* wlreg_probe is wlreg with the top of the divider and the bottom plates of
* Cc and Cff on SENSE.  VI and II are Tian's double injection at the break
* from VOUT to SENSE: run 1 a 1 V source in series, run 2 a 1 A source into
* SENSE, each after its own operating point, led by the nodeset of the
* regulating state (regulating.inc).
Xdut vin 0 vref vout sense wlreg_probe
VVIN vin 0 DC {vdd}
VVREF vref 0 DC 1.2
CL vout 0 {cload}
ILOAD vout 0 DC {iload}
VI sense vout DC 0 AC {ev}
II 0 sense DC 0 AC {ej}
.param ev = 1
.param ej = 0

.control
op
let vout_op = v(vout)
let steady = (vout_op ge 2.425) and (vout_op le 2.575)
ac dec 10 1 1g
let vb1 = v(sense)
let is1 = -i(vi)
alterparam ev = 0
alterparam ej = 1
reset
op
ac dec 10 1 1g
let vb2 = v(sense)
let zo = vb2 / ac1.vb1
let zi = ac1.vb1 / ac1.is1
let aa = 1 / ac1.vb1 - 1 - zo / zi
let tt = aa * zi / (zi + zo)

* T in dB and its phase followed from 1 Hz, in degrees
let tdb = db(tt)
let tphase = cph(tt) * 180 / pi
let gain_db = op1.steady * tdb[0]
print gain_db

* the first crossing of |T| through one, and the margin there; 0 deg and
* 0 MHz when T never crosses or VOUT at the operating point lies outside
* 2.425 to 2.575 V
let ugf = 0
meas ac ugf when tdb=0 fall=1
let phase_at = -180
if ugf > 0
  meas ac phase_at find tphase at=ugf
end
let pm_deg = op1.steady * (180 + phase_at)
print pm_deg
let ugf_mhz = op1.steady * ugf / 1e6
print ugf_mhz

* the main-loop zero, where the phase comes back up through -135 deg, at no
* load only: at 1 mA the phase need not come back
if op1.at_no_load > 0
  let fzero = 0
  meas ac fzero when tphase=-135 rise=1
  let fzero_mhz = op1.steady * fzero / 1e6
  print fzero_mhz
end
.endc

.end
