deltatherm sensor: filter capacitors started at VSS
.ic v(xdut.xloopfilter.V1P)=0
.ic v(xdut.v2p)=0
.ic v(xdut.xloopfilter.RP)=0
.ic v(xdut.xloopfilter.ZP)=0
.ic v(xdut.xloopfilter.V1N)=0
.ic v(xdut.v2n)=0
.ic v(xdut.xloopfilter.RN)=0
.ic v(xdut.xloopfilter.ZN)=0
.include $ROOT/benches/sensor.spice
.end
