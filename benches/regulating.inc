* written by benches/make_regulating.py from the end of the dc ramp at every corner
* of the configuration, no load and 1 mA, each net fitted in vdd and iload; do not edit
.option rshunt=1e12
.nodeset v(vout)={2.4960 + 0.0010*vdd - 1.15*iload}
.nodeset v(xdut.a)={0.8575 + 0.1306*vdd - 98.34*iload}
.nodeset v(xdut.a2)={0.8633 + 0.1278*vdd - 92.62*iload}
.nodeset v(xdut.b)={-1.0866 + 1.1556*vdd - 635.32*iload}
.nodeset v(xdut.c)={-0.8278 + 1.0259*vdd - 347.28*iload}
.nodeset v(xdut.d9)={0.1639 + 0.8889*vdd - 371.36*iload}
.nodeset v(xdut.d10)={0.1639 + 0.8888*vdd - 370.39*iload}
.nodeset v(xdut.fb)={1.1992 + 0.0003*vdd - 0.54*iload}
.nodeset v(xdut.tail)={2.0015 - 0.0107*vdd + 376.73*iload}
.nodeset v(xdut.vbn)={0.2269 + 0.2430*vdd + 943.28*iload}
.nodeset v(xdut.vbp)={-0.7827 + 0.9974*vdd - 446.53*iload}
.nodeset v(xdut.vcn)={1.7028 + 0.1177*vdd - 0.00*iload}
.nodeset v(xdut.vcp)={-0.6352 + 0.8974*vdd - 784.20*iload}
.nodeset v(xdut.nbn)={0.7113 + 0.0155*vdd - 0.00*iload}
.nodeset v(xdut.nbp)={-1.0634 + 1.0197*vdd + 0.00*iload}
.nodeset v(xdut.nc1)={0.7552 + 0.0506*vdd - 0.00*iload}
.nodeset v(xdut.nff)={2.1384 - 0.0546*vdd + 0.52*iload}
.nodeset v(xdut.nrb)={0.0319 + 0.0219*vdd - 0.00*iload}
.nodeset v(xdut.rr)={-0.4190 + 0.4442*vdd + 2073.76*iload}
.nodeset v(xdut.x)={-0.0168 + 0.0059*vdd + 0.00*iload}
