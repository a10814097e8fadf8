* Written by lumploadreg (python -m lumploadreg) from the floor_ff object; do not edit.
* floor_ff: sg13_hv_nmos device row, unit w=1u l=1u ng=1, order DUMMY MA1 MA2 MD1 MD2 DUMMY
.subckt floor_ff VIN A A2 NFF FB VCN VSS
XDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMA1_1 VIN VCN A VSS sg13_hv_nmos w=1u l=1u ng=1
XMA2_1 VIN VCN A2 VSS sg13_hv_nmos w=1u l=1u ng=1
XMD1_1 NFF NFF FB VSS sg13_hv_nmos w=1u l=1u ng=1
XMD2_1 FB FB NFF VSS sg13_hv_nmos w=1u l=1u ng=1
XDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends floor_ff
