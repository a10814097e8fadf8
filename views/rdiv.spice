* Written by lumploadreg (python -m lumploadreg) from the rdiv object; do not edit.
* rdiv: rppd array, unit w=0.5u l=19.2u b=0, R1 13 units VOUT to FB, R2 12 units FB to VSS, order DUMMY R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 DUMMY
.subckt rdiv VOUT FB VSS
XDUMMY_1 VSS VSS VSS rppd w=0.5u l=19.2u b=0
XR1_1 VOUT R1_n1 VSS rppd w=0.5u l=19.2u b=0
XR2_1 FB R2_n1 VSS rppd w=0.5u l=19.2u b=0
XR1_2 R1_n1 R1_n2 VSS rppd w=0.5u l=19.2u b=0
XR2_2 R2_n1 R2_n2 VSS rppd w=0.5u l=19.2u b=0
XR1_3 R1_n2 R1_n3 VSS rppd w=0.5u l=19.2u b=0
XR2_3 R2_n2 R2_n3 VSS rppd w=0.5u l=19.2u b=0
XR1_4 R1_n3 R1_n4 VSS rppd w=0.5u l=19.2u b=0
XR2_4 R2_n3 R2_n4 VSS rppd w=0.5u l=19.2u b=0
XR1_5 R1_n4 R1_n5 VSS rppd w=0.5u l=19.2u b=0
XR2_5 R2_n4 R2_n5 VSS rppd w=0.5u l=19.2u b=0
XR1_6 R1_n5 R1_n6 VSS rppd w=0.5u l=19.2u b=0
XR2_6 R2_n5 R2_n6 VSS rppd w=0.5u l=19.2u b=0
XR1_7 R1_n6 R1_n7 VSS rppd w=0.5u l=19.2u b=0
XR2_7 R2_n6 R2_n7 VSS rppd w=0.5u l=19.2u b=0
XR1_8 R1_n7 R1_n8 VSS rppd w=0.5u l=19.2u b=0
XR2_8 R2_n7 R2_n8 VSS rppd w=0.5u l=19.2u b=0
XR1_9 R1_n8 R1_n9 VSS rppd w=0.5u l=19.2u b=0
XR2_9 R2_n8 R2_n9 VSS rppd w=0.5u l=19.2u b=0
XR1_10 R1_n9 R1_n10 VSS rppd w=0.5u l=19.2u b=0
XR2_10 R2_n9 R2_n10 VSS rppd w=0.5u l=19.2u b=0
XR1_11 R1_n10 R1_n11 VSS rppd w=0.5u l=19.2u b=0
XR2_11 R2_n10 R2_n11 VSS rppd w=0.5u l=19.2u b=0
XR1_12 R1_n11 R1_n12 VSS rppd w=0.5u l=19.2u b=0
XR2_12 R2_n11 VSS VSS rppd w=0.5u l=19.2u b=0
XR1_13 R1_n12 FB VSS rppd w=0.5u l=19.2u b=0
XDUMMY_2 VSS VSS VSS rppd w=0.5u l=19.2u b=0
.ends rdiv
