* Written by lumploadreg (python -m lumploadreg) from the mirror_stack3 object; do not edit.
* mirror_stack3: sg13_hv_pmos mirror, unit w=1u l=0.4u ng=1 in stacks of 3, order DUMMY MD MO MO MD DUMMY
.subckt mirror_stack3 C B VIN
XDUMMY_1 VIN VIN VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMD_1_1 MD_1_n1 C VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMD_1_2 MD_1_n2 C MD_1_n1 VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMD_1_3 C C MD_1_n2 VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMO_1_1 MO_1_n1 C VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMO_1_2 MO_1_n2 C MO_1_n1 VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMO_1_3 B C MO_1_n2 VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMO_2_1 MO_2_n1 C VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMO_2_2 MO_2_n2 C MO_2_n1 VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMO_2_3 B C MO_2_n2 VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMD_2_1 MD_2_n1 C VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMD_2_2 MD_2_n2 C MD_2_n1 VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMD_2_3 C C MD_2_n2 VIN sg13_hv_pmos w=1u l=0.4u ng=1
XDUMMY_2 VIN VIN VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
.ends mirror_stack3
