* Written by lumploadreg (python -m lumploadreg) from the pair_in object; do not edit.
* pair_in: sg13_hv_pmos pair, unit w=4u l=5u ng=1, rows DUMMY M1 M2 M2 M1 M1 M2 M2 M1 DUMMY / DUMMY M2 M1 M1 M2 M2 M1 M1 M2 DUMMY, n-well at TAIL
.subckt pair_in A A2 VREF FB TAIL
XDUMMY_1 TAIL TAIL TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM1_1 A VREF TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM2_1 A2 FB TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM2_2 A2 FB TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM1_2 A VREF TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM1_3 A VREF TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM2_3 A2 FB TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM2_4 A2 FB TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM1_4 A VREF TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XDUMMY_2 TAIL TAIL TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XDUMMY_3 TAIL TAIL TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM2_5 A2 FB TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM1_5 A VREF TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM1_6 A VREF TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM2_6 A2 FB TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM2_7 A2 FB TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM1_7 A VREF TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM1_8 A VREF TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM2_8 A2 FB TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XDUMMY_4 TAIL TAIL TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
.ends pair_in
