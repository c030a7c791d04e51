deltatherm sensor: filter capacitors started at VSS
.ic v(xdut.xloopfilter.V1P)=0 v(xdut.xloopfilter.V2P)=0 v(xdut.xloopfilter.RP)=0 v(xdut.xloopfilter.ZP)=0 v(xdut.xloopfilter.V1N)=0 v(xdut.xloopfilter.V2N)=0 v(xdut.xloopfilter.RN)=0 v(xdut.xloopfilter.ZN)=0
.include $ROOT/benches/sensor.spice
.end
