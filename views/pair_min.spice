* Written by lumploadreg (python -m lumploadreg) from the pair_min object; do not edit.
* pair_min: sg13_hv_pmos pair, unit w=0.3u l=0.4u ng=1, rows DUMMY M1 M2 M2 M1 DUMMY / DUMMY M2 M1 M1 M2 DUMMY, n-well at TAIL
.subckt pair_min A A2 VREF FB TAIL
XDUMMY_1 TAIL TAIL TAIL TAIL sg13_hv_pmos w=0.3u l=0.4u ng=1
XM1_1 A VREF TAIL TAIL sg13_hv_pmos w=0.3u l=0.4u ng=1
XM2_1 A2 FB TAIL TAIL sg13_hv_pmos w=0.3u l=0.4u ng=1
XM2_2 A2 FB TAIL TAIL sg13_hv_pmos w=0.3u l=0.4u ng=1
XM1_2 A VREF TAIL TAIL sg13_hv_pmos w=0.3u l=0.4u ng=1
XDUMMY_2 TAIL TAIL TAIL TAIL sg13_hv_pmos w=0.3u l=0.4u ng=1
XDUMMY_3 TAIL TAIL TAIL TAIL sg13_hv_pmos w=0.3u l=0.4u ng=1
XM2_3 A2 FB TAIL TAIL sg13_hv_pmos w=0.3u l=0.4u ng=1
XM1_3 A VREF TAIL TAIL sg13_hv_pmos w=0.3u l=0.4u ng=1
XM1_4 A VREF TAIL TAIL sg13_hv_pmos w=0.3u l=0.4u ng=1
XM2_4 A2 FB TAIL TAIL sg13_hv_pmos w=0.3u l=0.4u ng=1
XDUMMY_4 TAIL TAIL TAIL TAIL sg13_hv_pmos w=0.3u l=0.4u ng=1
.ends pair_min
