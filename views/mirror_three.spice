* Written by lumploadreg (python -m lumploadreg) from the mirror_three object; do not edit.
* mirror_three: sg13_hv_nmos mirror, unit w=1.23u l=0.93u ng=1, order DUMMY MB MA MC MB MB MC MA MB DUMMY
.subckt mirror_three A B C VBN VSS
XDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=1.23u l=0.93u ng=1
XMB_1 B VBN VSS VSS sg13_hv_nmos w=1.23u l=0.93u ng=1
XMA_1 A VBN VSS VSS sg13_hv_nmos w=1.23u l=0.93u ng=1
XMC_1 C VBN VSS VSS sg13_hv_nmos w=1.23u l=0.93u ng=1
XMB_2 B VBN VSS VSS sg13_hv_nmos w=1.23u l=0.93u ng=1
XMB_3 B VBN VSS VSS sg13_hv_nmos w=1.23u l=0.93u ng=1
XMC_2 C VBN VSS VSS sg13_hv_nmos w=1.23u l=0.93u ng=1
XMA_2 A VBN VSS VSS sg13_hv_nmos w=1.23u l=0.93u ng=1
XMB_4 B VBN VSS VSS sg13_hv_nmos w=1.23u l=0.93u ng=1
XDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=1.23u l=0.93u ng=1
.ends mirror_three
