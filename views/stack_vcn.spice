* Written by lumploadreg (python -m lumploadreg) from the stack_vcn object; do not edit.
* stack_vcn: sg13_hv_nmos device row, unit w=1u l=5.5u ng=1, order DUMMY MC1 MC1B MC1B MC1 DUMMY
.subckt stack_vcn VCN NC1 VSS
XDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=1u l=5.5u ng=1
XMC1_1 VCN VCN NC1 VSS sg13_hv_nmos w=1u l=5.5u ng=1
XMC1B_1 NC1 NC1 VSS VSS sg13_hv_nmos w=1u l=5.5u ng=1
XMC1B_2 NC1 NC1 VSS VSS sg13_hv_nmos w=1u l=5.5u ng=1
XMC1_2 VCN VCN NC1 VSS sg13_hv_nmos w=1u l=5.5u ng=1
XDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=1u l=5.5u ng=1
.ends stack_vcn
