* Written by lumploadreg (python -m lumploadreg) from the pair_cg object; do not edit.
* pair_cg: sg13_hv_nmos device row, unit w=10u l=0.5u ng=1, order DUMMY M13 M14 M13 M14 M13 M14 M13 M14 M13 M14 M13 M14 M14 M13 M14 M13 M14 M13 M14 M13 M14 M13 M14 M13 DUMMY
.subckt pair_cg B A C A2 VCN VSS
XDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM13_1 B VCN A VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM14_1 C VCN A2 VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM13_2 B VCN A VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM14_2 C VCN A2 VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM13_3 B VCN A VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM14_3 C VCN A2 VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM13_4 B VCN A VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM14_4 C VCN A2 VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM13_5 B VCN A VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM14_5 C VCN A2 VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM13_6 B VCN A VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM14_6 C VCN A2 VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM14_7 C VCN A2 VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM13_7 B VCN A VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM14_8 C VCN A2 VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM13_8 B VCN A VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM14_9 C VCN A2 VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM13_9 B VCN A VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM14_10 C VCN A2 VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM13_10 B VCN A VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM14_11 C VCN A2 VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM13_11 B VCN A VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM14_12 C VCN A2 VSS sg13_hv_nmos w=10u l=0.5u ng=1
XM13_12 B VCN A VSS sg13_hv_nmos w=10u l=0.5u ng=1
XDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1
.ends pair_cg
