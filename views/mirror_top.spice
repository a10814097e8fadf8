* Written by lumploadreg (python -m lumploadreg) from the mirror_top object; do not edit.
* mirror_top: sg13_hv_pmos mirror, unit w=10u l=2u ng=1, order DUMMY M10 M9 M10 M9 M10 M9 M9 M10 M9 M10 M9 M10 DUMMY
.subckt mirror_top D10 D9 C VIN
XDUMMY_1 VIN VIN VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM10_1 D10 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM9_1 D9 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM10_2 D10 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM9_2 D9 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM10_3 D10 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM9_3 D9 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM9_4 D9 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM10_4 D10 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM9_5 D9 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM10_5 D10 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM9_6 D9 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM10_6 D10 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XDUMMY_2 VIN VIN VIN VIN sg13_hv_pmos w=10u l=2u ng=1
.ends mirror_top
