* Written by lumploadreg (python -m lumploadreg) from the row_chain_n object; do not edit.
* row_chain_n: sg13_hv_nmos device row, unit w=0.3u l=0.45u ng=1, order DUMMY MB MA MC MB DUMMY
.subckt row_chain_n T M D G VSS
XDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMB_1 M G VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMA_1 T T M VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMC_1 D M VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMB_2 M G VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends row_chain_n
