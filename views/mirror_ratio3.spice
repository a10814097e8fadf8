* Written by lumploadreg (python -m lumploadreg) from the mirror_ratio3 object; do not edit.
* mirror_ratio3: sg13_hv_pmos mirror, unit w=2.5u l=1u ng=1, order DUMMY DUMMY M9 M10 M9 M9 DUMMY DUMMY
.subckt mirror_ratio3 C B VIN
XDUMMY_1 VIN VIN VIN VIN sg13_hv_pmos w=2.5u l=1u ng=1
XDUMMY_2 VIN VIN VIN VIN sg13_hv_pmos w=2.5u l=1u ng=1
XM9_1 B C VIN VIN sg13_hv_pmos w=2.5u l=1u ng=1
XM10_1 C C VIN VIN sg13_hv_pmos w=2.5u l=1u ng=1
XM9_2 B C VIN VIN sg13_hv_pmos w=2.5u l=1u ng=1
XM9_3 B C VIN VIN sg13_hv_pmos w=2.5u l=1u ng=1
XDUMMY_3 VIN VIN VIN VIN sg13_hv_pmos w=2.5u l=1u ng=1
XDUMMY_4 VIN VIN VIN VIN sg13_hv_pmos w=2.5u l=1u ng=1
.ends mirror_ratio3
