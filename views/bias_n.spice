* Written by lumploadreg (python -m lumploadreg) from the bias_n object; do not edit.
* bias_n: sg13_hv_nmos device row, unit w=2u l=4u ng=1, order DUMMY MB2 MB2 MB1 MB2 MB2 DUMMY
.subckt bias_n NBN NBP NRB VSS
XDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMB2_1 NBP NBN NRB VSS sg13_hv_nmos w=2u l=4u ng=1
XMB2_2 NBP NBN NRB VSS sg13_hv_nmos w=2u l=4u ng=1
XMB1_1 NBN NBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMB2_3 NBP NBN NRB VSS sg13_hv_nmos w=2u l=4u ng=1
XMB2_4 NBP NBN NRB VSS sg13_hv_nmos w=2u l=4u ng=1
XDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
.ends bias_n
