* Written by lumploadreg (python -m lumploadreg) from the mirror_diode_n object; do not edit.
* mirror_diode_n: sg13_hv_nmos mirror, unit w=3u l=2u ng=1, order DUMMY MB MA MB DUMMY
.subckt mirror_diode_n G B VSS
XDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=3u l=2u ng=1
XMB_1 B G VSS VSS sg13_hv_nmos w=3u l=2u ng=1
XMA_1 G G VSS VSS sg13_hv_nmos w=3u l=2u ng=1
XMB_2 B G VSS VSS sg13_hv_nmos w=3u l=2u ng=1
XDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=3u l=2u ng=1
.ends mirror_diode_n
