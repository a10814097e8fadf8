* Written by lumploadreg (python -m lumploadreg) from the cff object; do not edit.
* cff: cap_cmim array of 2 x 2 units w=20u l=20u, top plate NFF, bottom plate SENSE
.subckt cff NFF SENSE
XC1 NFF SENSE cap_cmim w=20u l=20u
XC2 NFF SENSE cap_cmim w=20u l=20u
XC3 NFF SENSE cap_cmim w=20u l=20u
XC4 NFF SENSE cap_cmim w=20u l=20u
.ends cff
