* Written by lumploadreg (python -m lumploadreg) from the mirror_fold object; do not edit.
* mirror_fold: sg13_hv_nmos mirror, unit w=2.5u l=10u ng=1, order DUMMY M12 M11 M11 M12 MT M11 MBN M12 MFP M12 M11 M12 M11 DUMMY
.subckt mirror_fold A A2 VBN VBP VCP VSS
XDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XM12_1 A2 VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XM11_1 A VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XM11_2 A VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XM12_2 A2 VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XMT_1 VBP VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XM11_3 A VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XMBN_1 VBN VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XM12_3 A2 VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XMFP_1 VCP VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XM12_4 A2 VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XM11_4 A VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XM12_5 A2 VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XM11_5 A VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
.ends mirror_fold
