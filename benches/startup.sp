deltatherm startup: bias current after a supply ramp from 0 V
.include $ROOT/netlist/wireloads.spice

* filter capacitors held at VCM while FRST is high (estimates until the loop design fixes them)
.param c2 = 2p
.param cr2 = 0.5p
.param vcm_load = {2 * (c2 + cr2)}
.param vcm_side = {sqrt(vcm_load / 2e-15)}

* ramp time, set again for each run
.param ramp = 10u
vdd vdd 0 pwl(0 0 {ramp} {vdd})

xbias vdd 0 pbias nbias vcm dt_bias
xwl_bias 0 pbias nbias vcm wl_dt_bias

* front end with DEM = 000001 and SWAP = 0, tied to the rails
xfrontend vdd 0 pbias 0 0 0 0 0 vdd 0 ve1 ve5 dt_frontend
xwl_frontend 0 0 0 0 0 0 vdd 0 ve1 ve5 wl_dt_frontend

* preamplifier tail units, each into a diode load
xtail0 tail0 pbias vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1 tail1 pbias vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail2 pbias vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail3 pbias vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 tail4 pbias vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail5 tail5 pbias vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail6 tail6 pbias vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail7 tail7 pbias vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail8 tail8 pbias vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail9 tail9 pbias vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload0 tail0 tail0 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload1 tail1 tail1 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2 tail2 tail2 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload3 tail3 tail3 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload4 tail4 tail4 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload5 tail5 tail5 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload6 tail6 tail6 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload7 tail7 tail7 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload8 tail8 tail8 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload9 tail9 tail9 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop-filter capacitors on VCM
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w={vcm_side} l={vcm_side}

.save v(vcm) @m.xtail0.msky130_fd_pr__pfet_01v8[id]
+ @m.xbias.xmp_start.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmp_sense.msky130_fd_pr__pfet_01v8[id]
+ @m.xbias.xmp_precharge.msky130_fd_pr__pfet_01v8[id]
.option noinit

.control
set num_threads=1

* The settled time is the last sample outside 1 % of the final unit current. A unit current
* still moving at the end of the window, or under a quarter of its nominal 0.4 uA there (a
* dead core), counts as not settled, and the window length is printed as the time.
let window = 200u
let settle = vector(2)
let branch = vector(2)
let vcm_settle = vector(2)
let ramps = vector(2)
let ramps[1] = 1m
let ramps[0] = 10u
let run = 0
while run < 2
  let ramp_now = ramps[run]
  alterparam ramp = $&ramp_now
  reset
  let stop = ramp_now + window
  let step = stop / 4000
  tran $&step $&stop 0 $&step

  let unit = @m.xtail0.msky130_fd_pr__pfet_01v8[id]
  let last = length(unit) - 1
  let final = unit[last]
  let before = time le (stop - 20u)
  let earlier = unit[mean(before) * length(before) - 1]
  let outside = abs(unit - final) gt 0.01 * final
  let settled = vecmax(time * outside) - ramp_now
  if settled < 0
    let settled = 0
  end
  if final < 0.1u
    let settled = window
  end
  if abs(final - earlier) > 0.005 * final
    let settled = window
  end
  let settle[$&run] = settled
  let start_branch = abs(@m.xbias.xmp_start.msky130_fd_pr__pfet_01v8[id])
  let start_branch = start_branch + abs(@m.xbias.xmp_sense.msky130_fd_pr__pfet_01v8[id])
  let start_branch = start_branch + abs(@m.xbias.xmp_precharge.msky130_fd_pr__pfet_01v8[id])
  let branch[$&run] = start_branch[last]
  let common = v(vcm)
  let common_off = abs(common - common[last]) gt 0.004
  let vcm_settle[$&run] = vecmax(time * common_off) - ramp_now
  let run = run + 1
end

let time_us = vecmax(settle) * 1e6
let time_fast_us = settle[0] * 1e6
let time_slow_us = settle[1] * 1e6
let branch_fast_na = branch[0] * 1e9
let branch_slow_na = branch[1] * 1e9
let vcm_final = v(vcm)
let vcm_v = vcm_final[length(vcm_final) - 1]
echo "time_us = $&time_us"
echo "time_fast_us = $&time_fast_us"
echo "time_slow_us = $&time_slow_us"
echo "branch_fast_na = $&branch_fast_na"
echo "branch_slow_na = $&branch_slow_na"
let vcm_time_us = vecmax(vcm_settle) * 1e6
echo "vcm_v = $&vcm_v"
echo "vcm_time_us = $&vcm_time_us"
.endc
.end
