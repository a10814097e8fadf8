* Written by lumploadreg (python -m lumploadreg) from the ccomp object; do not edit.
* ccomp: cap_cmim array of 2 x 2 units w=20u l=20u, top plate A, bottom plate SENSE
.subckt ccomp A SENSE
XC1 A SENSE cap_cmim w=20u l=20u
XC2 A SENSE cap_cmim w=20u l=20u
XC3 A SENSE cap_cmim w=20u l=20u
XC4 A SENSE cap_cmim w=20u l=20u
.ends ccomp
