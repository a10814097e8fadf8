* Written by lumploadreg (python -m lumploadreg) from the mirror_top object; do not edit.
* mirror_top: sg13_hv_pmos mirror, unit w=5u l=4u ng=1, order DUMMY M10 M9 M9 M10 DUMMY
.subckt mirror_top C B VIN
XDUMMY_1 VIN VIN VIN VIN sg13_hv_pmos w=5u l=4u ng=1
XM10_1 C C VIN VIN sg13_hv_pmos w=5u l=4u ng=1
XM9_1 B C VIN VIN sg13_hv_pmos w=5u l=4u ng=1
XM9_2 B C VIN VIN sg13_hv_pmos w=5u l=4u ng=1
XM10_2 C C VIN VIN sg13_hv_pmos w=5u l=4u ng=1
XDUMMY_2 VIN VIN VIN VIN sg13_hv_pmos w=5u l=4u ng=1
.ends mirror_top
