deltatherm sensor: filter capacitors started at VDD
.ic v(xdut.xloopfilter.V1P)={vdd}
.ic v(xdut.v2p)={vdd}
.ic v(xdut.xloopfilter.RP)={vdd}
.ic v(xdut.xloopfilter.ZP)={vdd}
.ic v(xdut.xloopfilter.V1N)={vdd}
.ic v(xdut.v2n)={vdd}
.ic v(xdut.xloopfilter.RN)={vdd}
.ic v(xdut.xloopfilter.ZN)={vdd}
.include $ROOT/benches/sensor.spice
.end
