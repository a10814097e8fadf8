* Written by lumploadreg (python -m lumploadreg) from the mim_min object; do not edit.
* mim_min: cap_cmim array of 2 x 1 units w=1.14u l=1.15u, top plate T, bottom plate M
.subckt mim_min T M
XC1 T M cap_cmim w=1.14u l=1.15u
XC2 T M cap_cmim w=1.14u l=1.15u
.ends mim_min
