* Written by lumploadreg (python -m lumploadreg) from the row_stack_n object; do not edit.
* row_stack_n: sg13_hv_nmos device row, unit w=1u l=1u ng=1 in stacks of 2, order DUMMY DUMMY MA MB MB MA DUMMY DUMMY
.subckt row_stack_n A S B GA GB VSS
XDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMA_1_1 MA_1_n1 GA S VSS sg13_hv_nmos w=1u l=1u ng=1
XMA_1_2 A GA MA_1_n1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMB_1_1 MB_1_n1 GB VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMB_1_2 B GB MB_1_n1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMB_2_1 MB_2_n1 GB VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMB_2_2 B GB MB_2_n1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMA_2_1 MA_2_n1 GA S VSS sg13_hv_nmos w=1u l=1u ng=1
XMA_2_2 A GA MA_2_n1 VSS sg13_hv_nmos w=1u l=1u ng=1
XDUMMY_3 VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XDUMMY_4 VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends row_stack_n
