* Written by lumploadreg (python -m lumploadreg) from the bias_p object; do not edit.
* bias_p: sg13_hv_pmos mirror, unit w=2u l=4u ng=1, order DUMMY MFN MFC MB3 MB4 MFC MFN DUMMY
.subckt bias_p NBP NBN VBN VCN VIN
XDUMMY_1 VIN VIN VIN VIN sg13_hv_pmos w=2u l=4u ng=1
XMFN_1 VBN NBP VIN VIN sg13_hv_pmos w=2u l=4u ng=1
XMFC_1 VCN NBP VIN VIN sg13_hv_pmos w=2u l=4u ng=1
XMB3_1 NBP NBP VIN VIN sg13_hv_pmos w=2u l=4u ng=1
XMB4_1 NBN NBP VIN VIN sg13_hv_pmos w=2u l=4u ng=1
XMFC_2 VCN NBP VIN VIN sg13_hv_pmos w=2u l=4u ng=1
XMFN_2 VBN NBP VIN VIN sg13_hv_pmos w=2u l=4u ng=1
XDUMMY_2 VIN VIN VIN VIN sg13_hv_pmos w=2u l=4u ng=1
.ends bias_p
