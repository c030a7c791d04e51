deltatherm sensor: whole circuit, 256 cycles from reset
.include $ROOT/benches/sensor.spice
.end
