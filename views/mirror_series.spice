* Written by lumploadreg (python -m lumploadreg) from the mirror_series object; do not edit.
* mirror_series: sg13_hv_nmos mirror, unit w=5u l=10u ng=1 in stacks of 2, order DUMMY M11 M12 M12 M11 DUMMY
.subckt mirror_series A A2 VBN VSS
XDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=5u l=10u ng=1
XM11_1_1 M11_1_n1 VBN VSS VSS sg13_hv_nmos w=5u l=10u ng=1
XM11_1_2 A VBN M11_1_n1 VSS sg13_hv_nmos w=5u l=10u ng=1
XM12_1_1 M12_1_n1 VBN VSS VSS sg13_hv_nmos w=5u l=10u ng=1
XM12_1_2 A2 VBN M12_1_n1 VSS sg13_hv_nmos w=5u l=10u ng=1
XM12_2_1 M12_2_n1 VBN VSS VSS sg13_hv_nmos w=5u l=10u ng=1
XM12_2_2 A2 VBN M12_2_n1 VSS sg13_hv_nmos w=5u l=10u ng=1
XM11_2_1 M11_2_n1 VBN VSS VSS sg13_hv_nmos w=5u l=10u ng=1
XM11_2_2 A VBN M11_2_n1 VSS sg13_hv_nmos w=5u l=10u ng=1
XDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=5u l=10u ng=1
.ends mirror_series
