* Written by lumploadreg (python -m lumploadreg) from the cbyp object; do not edit.
* cbyp: cap_cmim array of 1 x 2 units w=9.935u l=9.935u, top plate B, bottom plate VIN
.subckt cbyp B VIN
XC1 B VIN cap_cmim w=9.935u l=9.935u
XC2 B VIN cap_cmim w=9.935u l=9.935u
.ends cbyp
