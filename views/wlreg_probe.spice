* Written by lumploadreg (python -m lumploadreg) from the wlreg_probe object; do not edit.
* pass_mp: sg13_hv_pmos mirror, unit w=2.5u l=0.45u ng=1, order DUMMY MP MP MP MP MP MP MP MP MP MP MP MP MP MP MP MP MPR MP MP MP MP MP MP MP MP MP MP MP MP MP MP MP MP DUMMY
.subckt pass_mp VOUT RR B VIN
XDUMMY_1 VIN VIN VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_1 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_2 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_3 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_4 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_5 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_6 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_7 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_8 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_9 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_10 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_11 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_12 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_13 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_14 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_15 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_16 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMPR_1 RR B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_17 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_18 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_19 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_20 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_21 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_22 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_23 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_24 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_25 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_26 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_27 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_28 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_29 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_30 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_31 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XMP_32 VOUT B VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
XDUMMY_2 VIN VIN VIN VIN sg13_hv_pmos w=2.5u l=0.45u ng=1
.ends pass_mp
* pair_in: sg13_hv_pmos pair, unit w=4u l=5u ng=1, rows DUMMY M1 M2 M2 M1 M1 M2 M2 M1 DUMMY / DUMMY M2 M1 M1 M2 M2 M1 M1 M2 DUMMY, n-well at TAIL
.subckt pair_in A A2 VREF FB TAIL
XDUMMY_1 TAIL TAIL TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM1_1 A VREF TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM2_1 A2 FB TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM2_2 A2 FB TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM1_2 A VREF TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM1_3 A VREF TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM2_3 A2 FB TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM2_4 A2 FB TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM1_4 A VREF TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XDUMMY_2 TAIL TAIL TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XDUMMY_3 TAIL TAIL TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM2_5 A2 FB TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM1_5 A VREF TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM1_6 A VREF TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM2_6 A2 FB TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM2_7 A2 FB TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM1_7 A VREF TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM1_8 A VREF TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XM2_8 A2 FB TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
XDUMMY_4 TAIL TAIL TAIL TAIL sg13_hv_pmos w=4u l=5u ng=1
.ends pair_in
* mirror_tail: sg13_hv_pmos mirror, unit w=4u l=1u ng=1, order DUMMY M5 M5D M5 DUMMY
.subckt mirror_tail VBP TAIL VIN
XDUMMY_1 VIN VIN VIN VIN sg13_hv_pmos w=4u l=1u ng=1
XM5_1 TAIL VBP VIN VIN sg13_hv_pmos w=4u l=1u ng=1
XM5D_1 VBP VBP VIN VIN sg13_hv_pmos w=4u l=1u ng=1
XM5_2 TAIL VBP VIN VIN sg13_hv_pmos w=4u l=1u ng=1
XDUMMY_2 VIN VIN VIN VIN sg13_hv_pmos w=4u l=1u ng=1
.ends mirror_tail
* mirror_fold: sg13_hv_nmos mirror, unit w=2.5u l=10u ng=1, order DUMMY M12 M11 M11 M12 MT M11 MBN M12 MFP M12 M11 M12 M11 DUMMY
.subckt mirror_fold A A2 VBN VBP VCP VSS
XDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XM12_1 A2 VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XM11_1 A VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XM11_2 A VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XM12_2 A2 VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XMT_1 VBP VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XM11_3 A VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XMBN_1 VBN VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XM12_3 A2 VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XMFP_1 VCP VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XM12_4 A2 VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XM11_4 A VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XM12_5 A2 VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XM11_5 A VBN VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
XDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=2.5u l=10u ng=1
.ends mirror_fold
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
* mirror_top: sg13_hv_pmos mirror, unit w=10u l=2u ng=1, order DUMMY M10 M9 M10 M9 M10 M9 M9 M10 M9 M10 M9 M10 DUMMY
.subckt mirror_top D10 D9 C VIN
XDUMMY_1 VIN VIN VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM10_1 D10 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM9_1 D9 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM10_2 D10 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM9_2 D9 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM10_3 D10 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM9_3 D9 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM9_4 D9 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM10_4 D10 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM9_5 D9 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM10_5 D10 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM9_6 D9 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XM10_6 D10 C VIN VIN sg13_hv_pmos w=10u l=2u ng=1
XDUMMY_2 VIN VIN VIN VIN sg13_hv_pmos w=10u l=2u ng=1
.ends mirror_top
* cascode_top: sg13_hv_pmos device row, unit w=10u l=1u ng=1, order DUMMY M10C M9C M10C M9C M10C M9C M9C M10C M9C M10C M9C M10C DUMMY
.subckt cascode_top C D10 B D9 VCP VIN
XDUMMY_1 VIN VIN VIN VIN sg13_hv_pmos w=10u l=1u ng=1
XM10C_1 C VCP D10 VIN sg13_hv_pmos w=10u l=1u ng=1
XM9C_1 B VCP D9 VIN sg13_hv_pmos w=10u l=1u ng=1
XM10C_2 C VCP D10 VIN sg13_hv_pmos w=10u l=1u ng=1
XM9C_2 B VCP D9 VIN sg13_hv_pmos w=10u l=1u ng=1
XM10C_3 C VCP D10 VIN sg13_hv_pmos w=10u l=1u ng=1
XM9C_3 B VCP D9 VIN sg13_hv_pmos w=10u l=1u ng=1
XM9C_4 B VCP D9 VIN sg13_hv_pmos w=10u l=1u ng=1
XM10C_4 C VCP D10 VIN sg13_hv_pmos w=10u l=1u ng=1
XM9C_5 B VCP D9 VIN sg13_hv_pmos w=10u l=1u ng=1
XM10C_5 C VCP D10 VIN sg13_hv_pmos w=10u l=1u ng=1
XM9C_6 B VCP D9 VIN sg13_hv_pmos w=10u l=1u ng=1
XM10C_6 C VCP D10 VIN sg13_hv_pmos w=10u l=1u ng=1
XDUMMY_2 VIN VIN VIN VIN sg13_hv_pmos w=10u l=1u ng=1
.ends cascode_top
* bias_n: sg13_hv_nmos device row, unit w=2u l=4u ng=1, order DUMMY MB2 MB2 MB1 MB2 MB2 DUMMY
.subckt bias_n NBN NBP NRB VSS
XDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMB2_1 NBP NBN NRB VSS sg13_hv_nmos w=2u l=4u ng=1
XMB2_2 NBP NBN NRB VSS sg13_hv_nmos w=2u l=4u ng=1
XMB1_1 NBN NBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMB2_3 NBP NBN NRB VSS sg13_hv_nmos w=2u l=4u ng=1
XMB2_4 NBP NBN NRB VSS sg13_hv_nmos w=2u l=4u ng=1
XDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=2u l=4u ng=1
.ends bias_n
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
* startup_n: sg13_hv_nmos device row, unit w=4u l=4u ng=1, order DUMMY MS3 MS3 MS2 MS3 MS3 DUMMY
.subckt startup_n X NBP NBN VSS
XDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMS3_1 X NBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMS3_2 X NBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMS2_1 NBP X VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMS3_3 X NBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMS3_4 X NBN VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=4u l=4u ng=1
.ends startup_n
* startup_p: sg13_hv_pmos mirror, unit w=0.3u l=10u ng=1, order DUMMY MS1 DUMMY
.subckt startup_p X VCN VIN
XDUMMY_1 VIN VIN VIN VIN sg13_hv_pmos w=0.3u l=10u ng=1
XMS1_1 X VCN VIN VIN sg13_hv_pmos w=0.3u l=10u ng=1
XDUMMY_2 VIN VIN VIN VIN sg13_hv_pmos w=0.3u l=10u ng=1
.ends startup_p
* floor_ff: sg13_hv_nmos device row, unit w=1u l=1u ng=1, order DUMMY MA1 MA2 MD1 MD2 DUMMY
.subckt floor_ff VIN A A2 NFF FB VCN VSS
XDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMA1_1 VIN VCN A VSS sg13_hv_nmos w=1u l=1u ng=1
XMA2_1 VIN VCN A2 VSS sg13_hv_nmos w=1u l=1u ng=1
XMD1_1 NFF NFF FB VSS sg13_hv_nmos w=1u l=1u ng=1
XMD2_1 FB FB NFF VSS sg13_hv_nmos w=1u l=1u ng=1
XDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends floor_ff
* stack_vcn: sg13_hv_nmos device row, unit w=1u l=5.5u ng=1, order DUMMY MC1 MC1B MC1B MC1 DUMMY
.subckt stack_vcn VCN NC1 VSS
XDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=1u l=5.5u ng=1
XMC1_1 VCN VCN NC1 VSS sg13_hv_nmos w=1u l=5.5u ng=1
XMC1B_1 NC1 NC1 VSS VSS sg13_hv_nmos w=1u l=5.5u ng=1
XMC1B_2 NC1 NC1 VSS VSS sg13_hv_nmos w=1u l=5.5u ng=1
XMC1_2 VCN VCN NC1 VSS sg13_hv_nmos w=1u l=5.5u ng=1
XDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=1u l=5.5u ng=1
.ends stack_vcn
* stack_vcp: sg13_hv_pmos mirror, unit w=3.2u l=2.4u ng=1, order DUMMY MC2 DUMMY
.subckt stack_vcp VCP VIN
XDUMMY_1 VIN VIN VIN VIN sg13_hv_pmos w=3.2u l=2.4u ng=1
XMC2_1 VCP VCP VIN VIN sg13_hv_pmos w=3.2u l=2.4u ng=1
XDUMMY_2 VIN VIN VIN VIN sg13_hv_pmos w=3.2u l=2.4u ng=1
.ends stack_vcp
* rdiv: rppd array, unit w=0.5u l=19.2u b=0, R1 13 units VOUT to FB, R2 12 units FB to VSS, order DUMMY R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 DUMMY
.subckt rdiv VOUT FB VSS
XDUMMY_1 VSS VSS VSS rppd w=0.5u l=19.2u b=0
XR1_1 VOUT R1_n1 VSS rppd w=0.5u l=19.2u b=0
XR2_1 FB R2_n1 VSS rppd w=0.5u l=19.2u b=0
XR1_2 R1_n1 R1_n2 VSS rppd w=0.5u l=19.2u b=0
XR2_2 R2_n1 R2_n2 VSS rppd w=0.5u l=19.2u b=0
XR1_3 R1_n2 R1_n3 VSS rppd w=0.5u l=19.2u b=0
XR2_3 R2_n2 R2_n3 VSS rppd w=0.5u l=19.2u b=0
XR1_4 R1_n3 R1_n4 VSS rppd w=0.5u l=19.2u b=0
XR2_4 R2_n3 R2_n4 VSS rppd w=0.5u l=19.2u b=0
XR1_5 R1_n4 R1_n5 VSS rppd w=0.5u l=19.2u b=0
XR2_5 R2_n4 R2_n5 VSS rppd w=0.5u l=19.2u b=0
XR1_6 R1_n5 R1_n6 VSS rppd w=0.5u l=19.2u b=0
XR2_6 R2_n5 R2_n6 VSS rppd w=0.5u l=19.2u b=0
XR1_7 R1_n6 R1_n7 VSS rppd w=0.5u l=19.2u b=0
XR2_7 R2_n6 R2_n7 VSS rppd w=0.5u l=19.2u b=0
XR1_8 R1_n7 R1_n8 VSS rppd w=0.5u l=19.2u b=0
XR2_8 R2_n7 R2_n8 VSS rppd w=0.5u l=19.2u b=0
XR1_9 R1_n8 R1_n9 VSS rppd w=0.5u l=19.2u b=0
XR2_9 R2_n8 R2_n9 VSS rppd w=0.5u l=19.2u b=0
XR1_10 R1_n9 R1_n10 VSS rppd w=0.5u l=19.2u b=0
XR2_10 R2_n9 R2_n10 VSS rppd w=0.5u l=19.2u b=0
XR1_11 R1_n10 R1_n11 VSS rppd w=0.5u l=19.2u b=0
XR2_11 R2_n10 R2_n11 VSS rppd w=0.5u l=19.2u b=0
XR1_12 R1_n11 R1_n12 VSS rppd w=0.5u l=19.2u b=0
XR2_12 R2_n11 VSS VSS rppd w=0.5u l=19.2u b=0
XR1_13 R1_n12 FB VSS rppd w=0.5u l=19.2u b=0
XDUMMY_2 VSS VSS VSS rppd w=0.5u l=19.2u b=0
.ends rdiv
* rbias: rppd array, unit w=0.5u l=19.2u b=0, RB 12 units NRB to VSS, RREP 6 units RR to VBN, order DUMMY RB RREP RB RB RREP RB RB RREP RB RB RREP RB RB RREP RB RB RREP RB DUMMY
.subckt rbias NRB RR VBN VSS
XDUMMY_1 VSS VSS VSS rppd w=0.5u l=19.2u b=0
XRB_1 NRB RB_n1 VSS rppd w=0.5u l=19.2u b=0
XRREP_1 RR RREP_n1 VSS rppd w=0.5u l=19.2u b=0
XRB_2 RB_n1 RB_n2 VSS rppd w=0.5u l=19.2u b=0
XRB_3 RB_n2 RB_n3 VSS rppd w=0.5u l=19.2u b=0
XRREP_2 RREP_n1 RREP_n2 VSS rppd w=0.5u l=19.2u b=0
XRB_4 RB_n3 RB_n4 VSS rppd w=0.5u l=19.2u b=0
XRB_5 RB_n4 RB_n5 VSS rppd w=0.5u l=19.2u b=0
XRREP_3 RREP_n2 RREP_n3 VSS rppd w=0.5u l=19.2u b=0
XRB_6 RB_n5 RB_n6 VSS rppd w=0.5u l=19.2u b=0
XRB_7 RB_n6 RB_n7 VSS rppd w=0.5u l=19.2u b=0
XRREP_4 RREP_n3 RREP_n4 VSS rppd w=0.5u l=19.2u b=0
XRB_8 RB_n7 RB_n8 VSS rppd w=0.5u l=19.2u b=0
XRB_9 RB_n8 RB_n9 VSS rppd w=0.5u l=19.2u b=0
XRREP_5 RREP_n4 RREP_n5 VSS rppd w=0.5u l=19.2u b=0
XRB_10 RB_n9 RB_n10 VSS rppd w=0.5u l=19.2u b=0
XRB_11 RB_n10 RB_n11 VSS rppd w=0.5u l=19.2u b=0
XRREP_6 RREP_n5 VBN VSS rppd w=0.5u l=19.2u b=0
XRB_12 RB_n11 VSS VSS rppd w=0.5u l=19.2u b=0
XDUMMY_2 VSS VSS VSS rppd w=0.5u l=19.2u b=0
.ends rbias
* ccomp: cap_cmim array of 2 x 2 units w=20u l=20u, top plate A, bottom plate SENSE
.subckt ccomp A SENSE
XC1 A SENSE cap_cmim w=20u l=20u
XC2 A SENSE cap_cmim w=20u l=20u
XC3 A SENSE cap_cmim w=20u l=20u
XC4 A SENSE cap_cmim w=20u l=20u
.ends ccomp
* cbyp: cap_cmim array of 1 x 2 units w=9.935u l=9.935u, top plate B, bottom plate VIN
.subckt cbyp B VIN
XC1 B VIN cap_cmim w=9.935u l=9.935u
XC2 B VIN cap_cmim w=9.935u l=9.935u
.ends cbyp
* cvcn: cap_cmim array of 2 x 2 units w=18.195u l=18.195u, top plate VCN, bottom plate VSS
.subckt cvcn VCN VSS
XC1 VCN VSS cap_cmim w=18.195u l=18.195u
XC2 VCN VSS cap_cmim w=18.195u l=18.195u
XC3 VCN VSS cap_cmim w=18.195u l=18.195u
XC4 VCN VSS cap_cmim w=18.195u l=18.195u
.ends cvcn
* cff: cap_cmim array of 2 x 2 units w=20u l=20u, top plate NFF, bottom plate SENSE
.subckt cff NFF SENSE
XC1 NFF SENSE cap_cmim w=20u l=20u
XC2 NFF SENSE cap_cmim w=20u l=20u
XC3 NFF SENSE cap_cmim w=20u l=20u
XC4 NFF SENSE cap_cmim w=20u l=20u
.ends cff
* wlreg_probe: 20 cells, 33 devices of the sizing
.subckt wlreg_probe VIN VSS VREF VOUT SENSE
Xpass_mp VOUT RR B VIN pass_mp
Xpair_in A A2 VREF FB TAIL pair_in
Xmirror_tail VBP TAIL VIN mirror_tail
Xmirror_fold A A2 VBN VBP VCP VSS mirror_fold
Xpair_cg B A C A2 VCN VSS pair_cg
Xmirror_top D10 D9 C VIN mirror_top
Xcascode_top C D10 B D9 VCP VIN cascode_top
Xbias_n NBN NBP NRB VSS bias_n
Xbias_p NBP NBN VBN VCN VIN bias_p
Xstartup_n X NBP NBN VSS startup_n
Xstartup_p X VCN VIN startup_p
Xfloor_ff VIN A A2 NFF FB VCN VSS floor_ff
Xstack_vcn VCN NC1 VSS stack_vcn
Xstack_vcp VCP VIN stack_vcp
Xrdiv SENSE FB VSS rdiv
Xrbias NRB RR VBN VSS rbias
Xccomp A SENSE ccomp
Xcbyp B VIN cbyp
Xcvcn VCN VSS cvcn
Xcff NFF SENSE cff
.ends wlreg_probe
