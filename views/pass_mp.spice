* Written by lumploadreg (python -m lumploadreg) from the pass_mp object; do not edit.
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
