* Written by lumploadreg (python -m lumploadreg) from the startup_p object; do not edit.
* startup_p: sg13_hv_pmos mirror, unit w=0.3u l=10u ng=1, order DUMMY MS1 DUMMY
.subckt startup_p X VCN VIN
XDUMMY_1 VIN VIN VIN VIN sg13_hv_pmos w=0.3u l=10u ng=1
XMS1_1 X VCN VIN VIN sg13_hv_pmos w=0.3u l=10u ng=1
XDUMMY_2 VIN VIN VIN VIN sg13_hv_pmos w=0.3u l=10u ng=1
.ends startup_p
