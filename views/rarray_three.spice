* Written by lumploadreg (python -m lumploadreg) from the rarray_three object; do not edit.
* rarray_three: rppd array, unit w=1u l=5u b=0, RA 1 unit T to M1, RB 4 units M1 to M2, RC 6 units M2 to VSS, order DUMMY RC RB RC RB RC RA RC RB RC RB RC DUMMY
.subckt rarray_three T M1 M2 VSS
XDUMMY_1 VSS VSS VSS rppd w=1u l=5u b=0
XRC_1 M2 RC_n1 VSS rppd w=1u l=5u b=0
XRB_1 M1 RB_n1 VSS rppd w=1u l=5u b=0
XRC_2 RC_n1 RC_n2 VSS rppd w=1u l=5u b=0
XRB_2 RB_n1 RB_n2 VSS rppd w=1u l=5u b=0
XRC_3 RC_n2 RC_n3 VSS rppd w=1u l=5u b=0
XRA_1 T M1 VSS rppd w=1u l=5u b=0
XRC_4 RC_n3 RC_n4 VSS rppd w=1u l=5u b=0
XRB_3 RB_n2 RB_n3 VSS rppd w=1u l=5u b=0
XRC_5 RC_n4 RC_n5 VSS rppd w=1u l=5u b=0
XRB_4 RB_n3 M2 VSS rppd w=1u l=5u b=0
XRC_6 RC_n5 VSS VSS rppd w=1u l=5u b=0
XDUMMY_2 VSS VSS VSS rppd w=1u l=5u b=0
.ends rarray_three
