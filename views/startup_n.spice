* Written by lumploadreg (python -m lumploadreg) from the startup_n object; do not edit.
* startup_n: sg13_hv_nmos device row, unit w=4u l=4u ng=1, order DUMMY MS3 MS3 MS2 MS3 MS3 DUMMY
.subckt startup_n X NBP NBN VSS
XDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMS3_1 X NBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMS3_2 X NBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMS2_1 NBP X VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMS3_3 X NBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMS3_4 X NBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=4u l=4u ng=1
.ends startup_n
