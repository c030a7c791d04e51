deltatherm sensor: filter capacitors started at VDD
.ic v(xdut.xloopfilter.V1P)={vdd} v(xdut.xloopfilter.V2P)={vdd} v(xdut.xloopfilter.RP)={vdd} v(xdut.xloopfilter.ZP)={vdd} v(xdut.xloopfilter.V1N)={vdd} v(xdut.xloopfilter.V2N)={vdd} v(xdut.xloopfilter.RN)={vdd} v(xdut.xloopfilter.ZN)={vdd}
.include $ROOT/benches/sensor.spice
.end
