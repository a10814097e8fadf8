wlreg supply rejection
* ==============================================================================
* psrr.sp   VOUT over VIN of wlreg at 20 MHz, CL 50 pF, no load and 1 mA
* ==============================================================================

* Typical models for a run by hand; sign-off puts in the corner's own.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../views/wlreg.spice
.include regulating.inc

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
.param vdd   = 3.3
.param iload = 0

* ------------------------------------------------------------------------------
* Block, supply with 1 V of AC, and load
* ------------------------------------------------------------------------------
* The operating point is led by the nodeset of the regulating state
* (regulating.inc).  The row reads the run at iload, no load unless set; the
* same block is then read again at 1 mA, printed only.
Xdut vin 0 vref vout wlreg
VVIN vin 0 DC {vdd} AC 1
VVREF vref 0 DC 1.2
CL vout 0 50p
ILOAD vout 0 DC {iload}

.control
* VOUT over VIN at 20 MHz in dB; 0 dB when VOUT at the operating point lies
* outside 2.425 to 2.575 V, so a block that is not regulating fails the row
op
let vout_op = v(vout)
let steady = (vout_op ge 2.425) and (vout_op le 2.575)
ac lin 1 20meg 20meg
let rejection = vecmax(db(v(vout)))
let psrr_20meg_db = op1.steady * rejection
print psrr_20meg_db

* the same at 1 mA; the circuit is read again so that the nodeset follows
* the load
alterparam iload = 1m
reset
op
let vout_op_1ma = v(vout)
let steady_1ma = (vout_op_1ma ge 2.425) and (vout_op_1ma le 2.575)
ac lin 1 20meg 20meg
let rejection_1ma = vecmax(db(v(vout)))
let psrr_20meg_1ma_db = op2.steady_1ma * rejection_1ma
print psrr_20meg_1ma_db
.endc

.end
