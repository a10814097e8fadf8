* Written by lumploadreg (python -m lumploadreg) from the mirror_min_p object; do not edit.
* mirror_min_p: sg13_hv_pmos mirror, unit w=0.3u l=0.4u ng=1, order DUMMY M10 M9 M9 M10 DUMMY
.subckt mirror_min_p C B VIN
XDUMMY_1 VIN VIN VIN VIN sg13_hv_pmos w=0.3u l=0.4u ng=1
XM10_1 C C VIN VIN sg13_hv_pmos w=0.3u l=0.4u ng=1
XM9_1 B C VIN VIN sg13_hv_pmos w=0.3u l=0.4u ng=1
XM9_2 B C VIN VIN sg13_hv_pmos w=0.3u l=0.4u ng=1
XM10_2 C C VIN VIN sg13_hv_pmos w=0.3u l=0.4u ng=1
XDUMMY_2 VIN VIN VIN VIN sg13_hv_pmos w=0.3u l=0.4u ng=1
.ends mirror_min_p
