* Written by lumploadreg (python -m lumploadreg) from the cvcn object; do not edit.
* cvcn: cap_cmim array of 2 x 2 units w=18.195u l=18.195u, top plate VCN, bottom plate VSS
.subckt cvcn VCN VSS
XC1 VCN VSS cap_cmim w=18.195u l=18.195u
XC2 VCN VSS cap_cmim w=18.195u l=18.195u
XC3 VCN VSS cap_cmim w=18.195u l=18.195u
XC4 VCN VSS cap_cmim w=18.195u l=18.195u
.ends cvcn
