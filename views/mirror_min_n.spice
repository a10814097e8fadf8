* Written by lumploadreg (python -m lumploadreg) from the mirror_min_n object; do not edit.
* mirror_min_n: sg13_hv_nmos mirror, unit w=0.3u l=0.45u ng=1, order DUMMY M11 M12 M12 M11 DUMMY
.subckt mirror_min_n A A2 VBN VSS
XDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM11_1 A VBN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM12_1 A2 VBN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM12_2 A2 VBN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XM11_2 A VBN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends mirror_min_n
