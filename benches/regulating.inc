* written by benches/make_regulating.py from the end of the dc ramp at every locked
* corner, no load and 1 mA, each net fitted in vdd and iload; do not edit
.option rshunt=1e12
.nodeset v(vout)={2.4955 + 0.0012*vdd - 1.21*iload}
.nodeset v(xdut.a)={1.0775 + 0.0471*vdd - 89.52*iload}
.nodeset v(xdut.a2)={1.0837 + 0.0441*vdd - 83.58*iload}
.nodeset v(xdut.b)={-1.1890 + 1.1878*vdd - 621.91*iload}
.nodeset v(xdut.c)={-0.9132 + 1.0455*vdd - 319.46*iload}
.nodeset v(xdut.d9)={0.0347 + 0.9319*vdd - 297.69*iload}
.nodeset v(xdut.d10)={0.0355 + 0.9316*vdd - 296.96*iload}
.nodeset v(xdut.fb)={1.1991 + 0.0003*vdd - 0.57*iload}
.nodeset v(xdut.tail)={2.0966 - 0.0329*vdd + 346.21*iload}
.nodeset v(xdut.vbn)={0.5596 + 0.1558*vdd + 862.16*iload}
.nodeset v(xdut.vbp)={-0.9137 + 1.0303*vdd - 412.03*iload}
.nodeset v(xdut.vcn)={2.0282 + 0.0004*vdd - 0.00*iload}
.nodeset v(xdut.vcp)={-0.8931 + 0.9769*vdd - 658.43*iload}
.nodeset v(xdut.nbn)={0.8067 - 0.0050*vdd - 0.00*iload}
.nodeset v(xdut.nbp)={-1.2874 + 1.0765*vdd + 0.00*iload}
.nodeset v(xdut.nc1)={0.8879 + 0.0028*vdd - 0.00*iload}
.nodeset v(xdut.nff)={2.1202 - 0.0484*vdd + 0.43*iload}
.nodeset v(xdut.nrb)={0.0796 + 0.0092*vdd - 0.00*iload}
.nodeset v(xdut.rr)={-0.2480 + 0.4102*vdd + 1990.04*iload}
.nodeset v(xdut.x)={-0.0188 + 0.0065*vdd + 0.00*iload}
