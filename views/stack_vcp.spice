* Written by lumploadreg (python -m lumploadreg) from the stack_vcp object; do not edit.
* stack_vcp: sg13_hv_pmos mirror, unit w=3.2u l=2.4u ng=1, order DUMMY MC2 DUMMY
.subckt stack_vcp VCP VIN
XDUMMY_1 VIN VIN VIN VIN sg13_hv_pmos w=3.2u l=2.4u ng=1
XMC2_1 VCP VCP VIN VIN sg13_hv_pmos w=3.2u l=2.4u ng=1
XDUMMY_2 VIN VIN VIN VIN sg13_hv_pmos w=3.2u l=2.4u ng=1
.ends stack_vcp
