* ==============================================================================
* wldriver.sp   The word-line driver of the benches that select a word line
* ==============================================================================
.subckt wldriver VOUT SEL WL VSS
XMWP WL SEL VOUT VOUT sg13_hv_pmos w=10u l=0.45u ng=2
XMWN WL SEL VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
.ends wldriver
