wlreg charge sharing without the regulator
* ==============================================================================
* chargeshare.sp   VOUT when the driver selects a discharged 2 pF word line
*                  from CL alone, the regulator left out
* ==============================================================================

* Typical models for a run by hand; a test puts in each corner's own.
.lib cornerMOShv.lib mos_tt
.include wldriver.sp

* ------------------------------------------------------------------------------
* CL, driver and word line
* ------------------------------------------------------------------------------
* CL of 50 pF is charged to 2.5 V at the operating point and then left
* alone.  The driver's input, at 2.5 V, falls in 1 ns at 20 ns, and its
* pull-up shares the charge of CL with the discharged 2 pF line: eq. (1) of
* the reference gives 2.5 V x 2 pF / 52 pF = 96.2 mV.
CL vout 0 50p
Xdrv vout sel wl 0 wldriver
CWL wl 0 2p
VSEL sel 0 PWL(0 2.5 20n 2.5 21n 0)
.ic v(vout)=2.5 v(wl)=0

.option method=gear

.control
tran 0.05n 200n 0 0.1n

* VOUT at the edge against its value at the end, when the charge is shared
meas tran vout_before find v(vout) at=20n
meas tran vout_after find v(vout) at=200n
let drop_mv = (vout_before - vout_after) * 1000
print drop_mv
.endc

.end
