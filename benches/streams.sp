deltatherm streams: whole circuit, one 2048-bit conversion from reset
.include $ROOT/benches/whole_circuit.spice

.control
set num_threads=1
set xtrtol=3
save v(clk) v(bs) v(xdut.frst) v(busy) v(done) v(code20) v(code19) v(code18) v(code17) v(code16) v(code15) v(code14) v(code13) v(code12) v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* The 1 us print step keeps the linearized table near 20,000 rows. Every sampled signal is
* registered and is read 2.5 us after a clk rise, far from its edges.
tran 1u 20610u 0 200n
let clk = v(clk)
let bs = v(bs)
let frst = v(xdut.frst)
let busy = v(busy)
let done = v(done)
let code20 = v(code20)
let code19 = v(code19)
let code18 = v(code18)
let code17 = v(code17)
let code16 = v(code16)
let code15 = v(code15)
let code14 = v(code14)
let code13 = v(code13)
let code12 = v(code12)
let code11 = v(code11)
let code10 = v(code10)
let code9 = v(code9)
let code8 = v(code8)
let code7 = v(code7)
let code6 = v(code6)
let code5 = v(code5)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
linearize clk bs frst busy done code20 code19 code18 code17 code16 code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
set wr_singlescale
set wr_vecnames
wrdata streams.dat clk bs frst busy done code20 code19 code18 code17 code16 code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
rusage time
.endc

.end
