* Written by lumploadreg (python -m lumploadreg) from the mirror_single object; do not edit.
* mirror_single: sg13_hv_pmos mirror, unit w=0.3u l=0.4u ng=1, order DUMMY MD DUMMY
.subckt mirror_single C VIN
XDUMMY_1 VIN VIN VIN VIN sg13_hv_pmos w=0.3u l=0.4u ng=1
XMD_1 C C VIN VIN sg13_hv_pmos w=0.3u l=0.4u ng=1
XDUMMY_2 VIN VIN VIN VIN sg13_hv_pmos w=0.3u l=0.4u ng=1
.ends mirror_single
