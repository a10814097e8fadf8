* Written by lumploadreg (python -m lumploadreg) from the rbias object; do not edit.
* rbias: rppd array, unit w=0.5u l=19.2u b=0, RB 12 units NRB to VSS, RREP 6 units RR to VBN, order DUMMY RB RREP RB RB RREP RB RB RREP RB RB RREP RB RB RREP RB RB RREP RB DUMMY
.subckt rbias NRB RR VBN VSS
XDUMMY_1 VSS VSS VSS rppd w=0.5u l=19.2u b=0
XRB_1 NRB RB_n1 VSS rppd w=0.5u l=19.2u b=0
XRREP_1 RR RREP_n1 VSS rppd w=0.5u l=19.2u b=0
XRB_2 RB_n1 RB_n2 VSS rppd w=0.5u l=19.2u b=0
XRB_3 RB_n2 RB_n3 VSS rppd w=0.5u l=19.2u b=0
XRREP_2 RREP_n1 RREP_n2 VSS rppd w=0.5u l=19.2u b=0
XRB_4 RB_n3 RB_n4 VSS rppd w=0.5u l=19.2u b=0
XRB_5 RB_n4 RB_n5 VSS rppd w=0.5u l=19.2u b=0
XRREP_3 RREP_n2 RREP_n3 VSS rppd w=0.5u l=19.2u b=0
XRB_6 RB_n5 RB_n6 VSS rppd w=0.5u l=19.2u b=0
XRB_7 RB_n6 RB_n7 VSS rppd w=0.5u l=19.2u b=0
XRREP_4 RREP_n3 RREP_n4 VSS rppd w=0.5u l=19.2u b=0
XRB_8 RB_n7 RB_n8 VSS rppd w=0.5u l=19.2u b=0
XRB_9 RB_n8 RB_n9 VSS rppd w=0.5u l=19.2u b=0
XRREP_5 RREP_n4 RREP_n5 VSS rppd w=0.5u l=19.2u b=0
XRB_10 RB_n9 RB_n10 VSS rppd w=0.5u l=19.2u b=0
XRB_11 RB_n10 RB_n11 VSS rppd w=0.5u l=19.2u b=0
XRREP_6 RREP_n5 VBN VSS rppd w=0.5u l=19.2u b=0
XRB_12 RB_n11 VSS VSS rppd w=0.5u l=19.2u b=0
XDUMMY_2 VSS VSS VSS rppd w=0.5u l=19.2u b=0
.ends rbias
