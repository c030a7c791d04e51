deltatherm clock generator: gaps, leads, strobe and equaliser timing, current
.include $ROOT/netlist/wireloads.spice

* clock through a kit resistor as in the sensor bench
vclk clk_drive 0 pulse(0 {vdd} 2.5u 5n 5n 4.995u 10u)
xrclk clk_drive clk 0 sky130_fd_pr__res_high_po_0p35 l=10.8

* the block on a supply of its own, for its current
vdd vdd 0 {vdd}
vddclk vddclk vdd 0
xclkgen vddclk 0 clk pa pae pb pbe strobe eq dt_clkgen
xwl_clkgen 0 clk wl_dt_clkgen

* bias for the preamplifier
xbias vdd 0 pbias vcm dt_bias
xwl_bias 0 pbias vcm wl_dt_bias

* loads: the loop filter running open loop, the preamplifier's equaliser and the latch
vve1 ve1 0 0.65
vve5 ve5 0 0.69
xloopfilter vdd 0 vcm ve1 ve5 pa pae pb pbe vdd 0 0 0 v2p v2n dt_loopfilter

* a 1 mV input on INP that changes sign in every phase B, so Q moves every cycle
vinp in_drive 0 pulse(-1m 1m 5u 1n 1n 10u 20u)
einn inn_drive 0 vcm 0 1
xrinp in_drive_p inp 0 sky130_fd_pr__res_high_po_0p35 l=10.8
xrinn inn_drive inn 0 sky130_fd_pr__res_high_po_0p35 l=10.8
einp in_drive_p 0 vol='v(vcm) + v(in_drive)'
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=107
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=107
xpreamp vdd 0 pbias inp inn eq outp outn dt_preamp
xlatch vdd 0 outp outn strobe q qb dt_latch
.nodeset v(q)=0 v(qb)={vdd} v(outp)=0.38 v(outn)=0.38

.save v(vdd) v(clk) v(pa) v(pae) v(pb) v(pbe) v(strobe) v(eq) v(q) i(vddclk)

.control
set num_threads=1
tran 1n 30u 0 20n

* the third cycle: B to A at 22.5 us, A to B at 27.5 us
let low = 0.1 * v(vdd)[0]
let mid = 0.5 * v(vdd)[0]
meas tran pb_off when v(pb)=$&low fall=1 td=20u
meas tran pbe_off when v(pbe)=$&low fall=1 td=20u
meas tran pa_on when v(pa)=$&low rise=1 td=20u
meas tran pae_on when v(pae)=$&low rise=1 td=20u
meas tran pa_off when v(pa)=$&low fall=1 td=25u
meas tran pae_off when v(pae)=$&low fall=1 td=25u
meas tran pb_on when v(pb)=$&low rise=1 td=25u
meas tran pbe_on when v(pbe)=$&low rise=1 td=25u
meas tran pa_fall when v(pa)=$&mid fall=1 td=25u
meas tran pae_fall when v(pae)=$&mid fall=1 td=25u
meas tran pb_fall when v(pb)=$&mid fall=1 td=20u
meas tran pbe_fall when v(pbe)=$&mid fall=1 td=20u
meas tran pae_rise when v(pae)=$&mid rise=1 td=20u
meas tran eq_fall when v(eq)=$&mid fall=1 td=20u
meas tran strobe_rise when v(strobe)=$&mid rise=1 td=25u
meas tran q_move when v(q)=$&mid cross=1 td=25u
meas tran current avg i(vddclk) from=20u to=30u

* a failed measure keeps an old value, so a missing edge voids the run
if (pb_off < 20u) | (pa_on < 20u) | (pa_off < 25u) | (pb_on < 25u) | (q_move < 25u)
  echo "Error: an edge of the third cycle was not found"
end

* two-operand min and max written out
let gap_ba_ns = (((pa_on) + (pae_on) - abs((pa_on) - (pae_on))) / 2 - ((pb_off) + (pbe_off) + abs((pb_off) - (pbe_off))) / 2) * 1e9
let gap_ab_ns = (((pb_on) + (pbe_on) - abs((pb_on) - (pbe_on))) / 2 - ((pa_off) + (pae_off) + abs((pa_off) - (pae_off))) / 2) * 1e9
let gap_ns = ((gap_ab_ns) + (gap_ba_ns) - abs((gap_ab_ns) - (gap_ba_ns))) / 2
let lead_a_ns = (pa_fall - pae_fall) * 1e9
let lead_b_ns = (pb_fall - pbe_fall) * 1e9
let lead_ns = ((lead_a_ns) + (lead_b_ns) - abs((lead_a_ns) - (lead_b_ns))) / 2
let strobe_before_pae_ns = (pae_fall - strobe_rise) * 1e9
let eq_before_pae_ns = (pae_rise - eq_fall) * 1e9
let decide_ns = (q_move - strobe_rise) * 1e9
let q_before_pb_ns = (((pb_on) + (pbe_on) - abs((pb_on) - (pbe_on))) / 2 - q_move) * 1e9
let current_na = -current * 1e9
echo "gap_ab_ns = $&gap_ab_ns"
echo "gap_ba_ns = $&gap_ba_ns"
echo "gap_ns = $&gap_ns"
echo "lead_a_ns = $&lead_a_ns"
echo "lead_b_ns = $&lead_b_ns"
echo "lead_ns = $&lead_ns"
echo "strobe_before_pae_ns = $&strobe_before_pae_ns"
echo "eq_before_pae_ns = $&eq_before_pae_ns"
echo "decide_ns = $&decide_ns"
echo "q_before_pb_ns = $&q_before_pb_ns"
echo "current_na = $&current_na"
.endc
.end
