* Written by lumploadreg (python -m lumploadreg) from the mirror_tail object; do not edit.
* mirror_tail: sg13_hv_pmos mirror, unit w=4u l=1u ng=1, order DUMMY M5 M5D M5 DUMMY
.subckt mirror_tail VBP TAIL VIN
XDUMMY_1 VIN VIN VIN VIN sg13_hv_pmos w=4u l=1u ng=1
XM5_1 TAIL VBP VIN VIN sg13_hv_pmos w=4u l=1u ng=1
XM5D_1 VBP VBP VIN VIN sg13_hv_pmos w=4u l=1u ng=1
XM5_2 TAIL VBP VIN VIN sg13_hv_pmos w=4u l=1u ng=1
XDUMMY_2 VIN VIN VIN VIN sg13_hv_pmos w=4u l=1u ng=1
.ends mirror_tail
