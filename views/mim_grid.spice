* Written by lumploadreg (python -m lumploadreg) from the mim_grid object; do not edit.
* mim_grid: cap_cmim array of 3 x 2 units w=5u l=8u, top plate T, bottom plate M
.subckt mim_grid T M
XC1 T M cap_cmim w=5u l=8u
XC2 T M cap_cmim w=5u l=8u
XC3 T M cap_cmim w=5u l=8u
XC4 T M cap_cmim w=5u l=8u
XC5 T M cap_cmim w=5u l=8u
XC6 T M cap_cmim w=5u l=8u
.ends mim_grid
