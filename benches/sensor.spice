.include $ROOT/benches/whole_circuit.spice

.control
set num_threads=1

* The d_cosim bridges make ngspice tighten trtol to 1 for the whole circuit, and below 1 the run
* stops with a time step too small. In runs at tt, 27 C (extracted core, select lines still decoded
* at the rise) xtrtol 5 kept V2P - V2N within 1.2 uV of xtrtol 1 at every decision over 66 cycles,
* and xtrtol 3 within 0.2 uV over 256 cycles. The largest step stays at 200 ns, because at 1 us
* the latch's Q flipped at four CLK rises at tt, -40 C.
set xtrtol=5
save v(clk) v(bs) v(xdut.frst) v(xdut.swap) v(xdut.dem0) v(xdut.dem1) v(xdut.dem2) v(xdut.dem3) v(xdut.dem4) v(xdut.dem5)
save v(xdut.selp) v(xdut.seln) v(xdut.q) v(xdut.chop) v(xdut.pb) v(xdut.pbe) v(vdd) vdd#branch
tran 100n 2610u 0 200n
let supply_power = -v(vdd) * vdd#branch
meas tran power avg supply_power from=32.5u to=2592.5u
let power_uw = power * 1e6
echo "power_uw = $&power_uw"
let clk = v(clk)
let bs = v(bs)
let frst = v(xdut.frst)
let swap = v(xdut.swap)
let dem0 = v(xdut.dem0)
let dem1 = v(xdut.dem1)
let dem2 = v(xdut.dem2)
let dem3 = v(xdut.dem3)
let dem4 = v(xdut.dem4)
let dem5 = v(xdut.dem5)
let selp = v(xdut.selp)
let seln = v(xdut.seln)
let q = v(xdut.q)
let chop = v(xdut.chop)
let pb = v(xdut.pb)
let pbe = v(xdut.pbe)
set wr_singlescale
set wr_vecnames

* select lines against the phase-B switches at every time point, because PB outlasts the CLK rise
wrdata select.dat clk pb pbe selp seln

linearize clk bs frst swap dem0 dem1 dem2 dem3 dem4 dem5 selp seln q chop
wrdata sensor.dat clk bs frst swap dem0 dem1 dem2 dem3 dem4 dem5 selp seln q chop
rusage time
.endc

