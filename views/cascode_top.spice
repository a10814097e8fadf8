* Written by lumploadreg (python -m lumploadreg) from the cascode_top object; do not edit.
* cascode_top: sg13_hv_pmos device row, unit w=10u l=1u ng=1, order DUMMY M10C M9C M10C M9C M10C M9C M9C M10C M9C M10C M9C M10C DUMMY
.subckt cascode_top C D10 B D9 VCP VIN
XDUMMY_1 VIN VIN VIN VIN sg13_hv_pmos w=10u l=1u ng=1
XM10C_1 C VCP D10 VIN sg13_hv_pmos w=10u l=1u ng=1
XM9C_1 B VCP D9 VIN sg13_hv_pmos w=10u l=1u ng=1
XM10C_2 C VCP D10 VIN sg13_hv_pmos w=10u l=1u ng=1
XM9C_2 B VCP D9 VIN sg13_hv_pmos w=10u l=1u ng=1
XM10C_3 C VCP D10 VIN sg13_hv_pmos w=10u l=1u ng=1
XM9C_3 B VCP D9 VIN sg13_hv_pmos w=10u l=1u ng=1
XM9C_4 B VCP D9 VIN sg13_hv_pmos w=10u l=1u ng=1
XM10C_4 C VCP D10 VIN sg13_hv_pmos w=10u l=1u ng=1
XM9C_5 B VCP D9 VIN sg13_hv_pmos w=10u l=1u ng=1
XM10C_5 C VCP D10 VIN sg13_hv_pmos w=10u l=1u ng=1
XM9C_6 B VCP D9 VIN sg13_hv_pmos w=10u l=1u ng=1
XM10C_6 C VCP D10 VIN sg13_hv_pmos w=10u l=1u ng=1
XDUMMY_2 VIN VIN VIN VIN sg13_hv_pmos w=10u l=1u ng=1
.ends cascode_top
