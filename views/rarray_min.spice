* Written by lumploadreg (python -m lumploadreg) from the rarray_min object; do not edit.
* rarray_min: rppd array, unit w=0.5u l=0.5u b=0, RA 2 units T to M, RB 2 units M to VSS, order DUMMY RA RB RB RA DUMMY
.subckt rarray_min T M VSS
XDUMMY_1 VSS VSS VSS rppd w=0.5u l=0.5u b=0
XRA_1 T RA_n1 VSS rppd w=0.5u l=0.5u b=0
XRB_1 M RB_n1 VSS rppd w=0.5u l=0.5u b=0
XRB_2 RB_n1 VSS VSS rppd w=0.5u l=0.5u b=0
XRA_2 RA_n1 M VSS rppd w=0.5u l=0.5u b=0
XDUMMY_2 VSS VSS VSS rppd w=0.5u l=0.5u b=0
.ends rarray_min
