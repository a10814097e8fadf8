* written by benches/make_regulating.py from the sizing's operating point at tt and no load;
* do not edit
.nodeset v(vout)=2.5000
.nodeset v(xdut.a)=1.2143
.nodeset v(xdut.a2)=1.2109
.nodeset v(xdut.b)=2.6992
.nodeset v(xdut.c)=2.5194
.nodeset v(xdut.d10)=3.1213
.nodeset v(xdut.d9)=3.1215
.nodeset v(xdut.fb)=1.2000
.nodeset v(xdut.nbn)=0.7941
.nodeset v(xdut.nbp)=2.2624
.nodeset v(xdut.nc1)=0.8940
.nodeset v(xdut.nff)=1.2000
.nodeset v(xdut.nrb)=0.1042
.nodeset v(xdut.rr)=1.0767
.nodeset v(xdut.tail)=2.0023
.nodeset v(xdut.vbn)=1.0551
.nodeset v(xdut.vbp)=2.4741
.nodeset v(xdut.vcn)=2.0202
.nodeset v(xdut.vcp)=2.3282
.nodeset v(xdut.x)=0.0021
