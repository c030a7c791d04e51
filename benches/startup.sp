deltatherm startup: bias current after supply ramps from 0 V and after supply dips
.include $ROOT/netlist/wireloads.spice

* vcm load from the loop design, per half
.param cu = 50f
.param c1 = {100 * cu}
.param cr2 = {6 * cu}
.param c2 = {100 * cu}
.param cz = {40 * cu}
.param dither = {1 * cu}

* sampling array top plates through their reset switches
.param array = {(14 + 1) * cu}

* both halves while frst is high
.param vcm_load = {2 * (c1 + cr2 + c2 + cz + dither + array)}
.param vcm_side = {sqrt(vcm_load / 2e-15)}

* supply shape, set again for each run
.param ramp = 10u
.param level_start = {vdd}
.param event = 1
.param fall = 1u
.param depth = 0
.param hold = 30u
.param back = 10u
.param level_end = {vdd}
vdd vdd 0 pwl(0 0 {ramp} {level_start} {event} {level_start} {event + fall} {depth} {event + fall + hold} {depth}
+ {event + fall + hold + back} {level_end})

vsense vdd vdd_bias 0
xbias vdd_bias 0 pbias vcm dt_bias
xwl_bias 0 pbias vcm wl_dt_bias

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

* loop filter on vcm
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w={vcm_side} l={vcm_side}

.save v(vcm) i(vsense) @m.xtail0.msky130_fd_pr__pfet_01v8[id]
+ @m.xfrontend.xmp_unit0.msky130_fd_pr__pfet_01v8[id]
+ @m.xbias.xmp_start.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmp_sense.msky130_fd_pr__pfet_01v8[id]
+ @m.xbias.xmn_starve.msky130_fd_pr__nfet_01v8_lvt[id]
.option noinit

.control
set num_threads=1

* runs: 0 and 1 are ramps from 0 V in 10 us and 1 ms, 2 to 7 are dips held 30 us after a first
* start, 8 to 11 dips held 1 ms, and 12 steps the supply from 1.62 V to 1.98 V
let runs = 13
let depths = vector(10)
let depths[0] = 0
let depths[1] = 0.3
let depths[2] = 0.5
let depths[3] = 0.7
let depths[4] = 0.9
let depths[5] = 1.1
let depths[6] = 0.86
let depths[7] = 0.88
let depths[8] = 0.9
let depths[9] = 0.92
let window = 200u
let settle_first = 190u
let fall_now = 1u
let back_now = 10u
alterparam fall = $&fall_now
alterparam back = $&back_now
let settle = vector(runs - 1)
let branch = vector(runs - 1)
let vcm_settle = vector(runs - 1)
let vcm_end = 0
let bias_ua = 0
let unit_low = 0
let unit_high = 0

* The settled time is the last sample outside 1 % of the final unit current, counted from the
* end of the run's last ramp. A unit current still moving at the end of the window, under a
* quarter of its nominal 0.4 uA there (a dead core), or away from its level before a dip by
* more than 1 % counts as not settled, and the window length is printed as the time. VCM is
* timed the same way to within 4 mV, and a VCM left under 0.2 V counts as not settled.
let run = 0
while run < runs
  let ramp_now = 10u
  let event_now = 1
  let depth_now = 0
  let hold_now = 30u
  if run = 1
    let ramp_now = 1m
  end
  if run ge 8
    let hold_now = 1m
  end
  let done = ramp_now
  if run ge 2
    let event_now = ramp_now + settle_first
    let done = event_now + fall_now + hold_now + back_now
  end
  if run ge 2 & run < 12
    let depth_now = depths[run - 2]
  end
  alterparam ramp = $&ramp_now
  alterparam event = $&event_now
  alterparam depth = $&depth_now
  alterparam hold = $&hold_now

  * the supply step is the last run, so the plateaus need not be set back
  if run = 12
    let done = event_now
    alterparam level_start = 1.62
    alterparam depth = 1.98
    alterparam level_end = 1.98
  end
  reset
  let stop = done + window
  let step = stop / 4000
  tran $&step $&stop 0 $&step

  let unit = @m.xtail0.msky130_fd_pr__pfet_01v8[id]
  let last = length(unit) - 1
  let final = unit[last]

  if run = 12
    let cascoded = @m.xfrontend.xmp_unit0.msky130_fd_pr__pfet_01v8[id]
    let before_step = time le event_now
    let unit_low = abs(cascoded[mean(before_step) * length(before_step) - 1])
    let unit_high = abs(cascoded[last])
  else
    let before = time le (stop - 20u)
    let earlier = unit[mean(before) * length(before) - 1]
    let outside = abs(unit - final) gt 0.01 * abs(final)
    let settled = vecmax(time * outside) - done
    if settled < 0
      let settled = 0
    end
    if abs(final) < 0.1u
      let settled = window
    end
    if abs(final - earlier) > 0.005 * abs(final)
      let settled = window
    end
    if run ge 2
      let before_dip = time le event_now
      let level = unit[mean(before_dip) * length(before_dip) - 1]
      if abs(final - level) > 0.01 * abs(final)
        let settled = window
      end
    end
    let settle[run] = settled

    let start_branch = abs(@m.xbias.xmp_start.msky130_fd_pr__pfet_01v8[id])
    let start_branch = start_branch + abs(@m.xbias.xmp_sense.msky130_fd_pr__pfet_01v8[id])
    let branch[run] = start_branch[last]

    let common = v(vcm)
    let common_off = abs(common - common[last]) gt 0.004
    let vcm_settled = vecmax(time * common_off) - done
    if vcm_settled < 0
      let vcm_settled = 0
    end
    if common[last] < 0.2
      let vcm_settled = window
    end
    let vcm_settle[run] = vcm_settled
    if run = 0
      let vcm_end = common[last]
      let drawn = vsense#branch
      let bias_ua = drawn[last] * 1e6
    end
  end
  let run = run + 1
end

let time_us = vecmax(settle) * 1e6
let time_fast_us = settle[0] * 1e6
let time_slow_us = settle[1] * 1e6
let time_dip_0v0_us = settle[2] * 1e6
let time_dip_0v3_us = settle[3] * 1e6
let time_dip_0v5_us = settle[4] * 1e6
let time_dip_0v7_us = settle[5] * 1e6
let time_dip_0v9_us = settle[6] * 1e6
let time_dip_1v1_us = settle[7] * 1e6
let time_hold_0v86_us = settle[8] * 1e6
let time_hold_0v88_us = settle[9] * 1e6
let time_hold_0v90_us = settle[10] * 1e6
let time_hold_0v92_us = settle[11] * 1e6
let time_hold_us = vecmax(settle[8,11]) * 1e6
echo "time_us = $&time_us"
echo "time_fast_us = $&time_fast_us"
echo "time_slow_us = $&time_slow_us"
echo "time_dip_0v0_us = $&time_dip_0v0_us"
echo "time_dip_0v3_us = $&time_dip_0v3_us"
echo "time_dip_0v5_us = $&time_dip_0v5_us"
echo "time_dip_0v7_us = $&time_dip_0v7_us"
echo "time_dip_0v9_us = $&time_dip_0v9_us"
echo "time_dip_1v1_us = $&time_dip_1v1_us"
echo "time_hold_0v86_us = $&time_hold_0v86_us"
echo "time_hold_0v88_us = $&time_hold_0v88_us"
echo "time_hold_0v90_us = $&time_hold_0v90_us"
echo "time_hold_0v92_us = $&time_hold_0v92_us"
echo "time_hold_us = $&time_hold_us"

let branch_na = vecmax(branch) * 1e9
echo "branch_na = $&branch_na"
echo "bias_ua = $&bias_ua"

let vcm_v = vcm_end
let vcm_time_us = vecmax(vcm_settle) * 1e6
echo "vcm_v = $&vcm_v"
echo "vcm_time_us = $&vcm_time_us"

let unit_na_low = unit_low * 1e9
let unit_na_high = unit_high * 1e9
let unit_supply_pct = 100 * (unit_high - unit_low) / unit_low
echo "unit_na_low = $&unit_na_low"
echo "unit_na_high = $&unit_na_high"
echo "unit_supply_pct = $&unit_supply_pct"
.endc
.end
