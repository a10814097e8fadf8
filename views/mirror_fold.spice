* Written by lumploadreg (python -m lumploadreg) from the mirror_fold object; do not edit.
* mirror_fold: sg13_hv_nmos mirror, unit w=5u l=10u ng=1, order DUMMY M11 M12 M12 M11 DUMMY
.subckt mirror_fold A A2 VBN VSS
XDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=5u l=10u ng=1
XM11_1 A VBN VSS VSS sg13_hv_nmos w=5u l=10u ng=1
XM12_1 A2 VBN VSS VSS sg13_hv_nmos w=5u l=10u ng=1
XM12_2 A2 VBN VSS VSS sg13_hv_nmos w=5u l=10u ng=1
XM11_2 A VBN VSS VSS sg13_hv_nmos w=5u l=10u ng=1
XDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=5u l=10u ng=1
.ends mirror_fold
