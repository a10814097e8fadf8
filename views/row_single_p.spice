* Written by lumploadreg (python -m lumploadreg) from the row_single_p object; do not edit.
* row_single_p: sg13_hv_pmos device row, unit w=10u l=10u ng=1, order DUMMY MA DUMMY
.subckt row_single_p D S G VIN
XDUMMY_1 VIN VIN VIN VIN sg13_hv_pmos w=10u l=10u ng=1
XMA_1 D G S VIN sg13_hv_pmos w=10u l=10u ng=1
XDUMMY_2 VIN VIN VIN VIN sg13_hv_pmos w=10u l=10u ng=1
.ends row_single_p
