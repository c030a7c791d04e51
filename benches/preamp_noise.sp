preamp noise and operating point with the loop filter at its inputs
.include $ROOT/netlist/wireloads.spice
.param vcm=0.4 c2_units=101 cr2_units=6

VDD vdd 0 {vdd}
VSS vss 0 0

* bias from the bias block itself
XBIAS vdd vss pbias vcm_bias dt_bias
XWLBIAS vss pbias vcm_bias wl_dt_bias

* loop filter outputs: C2 with the dither unit, and CR2, on each input (units of Cu = 50 fF)
* The inputs take VCM through inductors that are a short at DC and open over the whole spectrum:
* at 1e17 H against C2 the resonance lies near 0.2 mHz, below the lowest frequency of any run. An
* open switch cannot hold them, because the chopper's NMOS switches sink about 1.6 pA each.
VCMP vcmp vss {vcm}
VCMN vcmn vss {vcm}
LHOLDP inp vcmp 1e17
LHOLDN inn vcmn 1e17
VSIGP botp vss dc 0 ac 0.5
VSIGN botn vss dc 0 ac 0.5 180
XC2P inp botp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF={c2_units} m={c2_units}
XC2N inn botn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF={c2_units} m={c2_units}
XCRP inp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF={cr2_units} m={cr2_units}
XCRN inn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF={cr2_units} m={cr2_units}

* phase A: EQ low and STROBE low, both from kit inverters
XIEP equalise vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIEN equalise vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XISP strobe vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XISN strobe vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

VDDPRE vddpre vdd 0
XRCHOP chop vss vss sky130_fd_pr__res_high_po_0p35 l=10.8
XCHOP vdd vss chop inp inn chopp chopn dt_chopper
XPRE vddpre vss pbias chopp chopn equalise outp outn dt_preamp
XLAT vdd vss outp outn strobe q qb dt_latch

* Q and QB carry no DC load in the circuit, so the SR latch has a third, metastable operating
* point, and gmin stepping can end on it. A 2 kohm kit resistor from Q to VSS is stronger than
* the latch's own gain and leaves only Q = 0, where it carries no current. The latch is held in
* reset while STROBE is low, so the preamplifier does not see it.
XRQ q vss vss sky130_fd_pr__res_high_po W=1 L=6 mult=1 m=1

* a copy of one preamplifier load, alone, for the noise check
XRCHECK rcheck vss vss sky130_fd_pr__res_high_po W=0.35 L=238.5 mult=1 m=1
XCQ q vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XCQB qb vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
.nodeset v(q)=0 v(qb)={vdd} v(inp)={vcm} v(inn)={vcm} v(outp)=0.38 v(outn)=0.38

.control
op
let vout_cm = (v(outp) + v(outn))/2
let pair_vsd = v(xpre.tail) - vout_cm
let tail_vds = v(vdd) - v(xpre.tail)
let preamp_ua = -i(VDDPRE)*1e6
print vout_cm pair_vsd tail_vds preamp_ua

* A latch left between states or an input off VCM makes every figure below wrong.
let latch_split = abs(v(q) - v(qb))/v(vdd)
let input_error = abs(v(inp) - v(vcmp)) + abs(v(inn) - v(vcmn))
if latch_split < 0.9
  echo "Error: the operating point leaves the latch between states"
end
if input_error > 1e-3
  echo "Error: the inputs are not held at VCM"
end

* low-frequency differential gain from the DC slope
dc VCMP 0.399 0.401 0.002
let gain = (v(outp)[1] - v(outn)[1] - v(outp)[0] + v(outn)[0])/(v(inp)[1] - v(inp)[0])
print gain
set gain_value = "$&gain"

* bandwidth with the signal on the C2 bottom plates
ac dec 40 50 100meg
let response = abs(v(outp) - v(outn))
meas ac response_1khz find response at=1e3
let corner = response_1khz/sqrt(2)
meas ac f3_hz when response=corner fall=1
let bw_khz = f3_hz/1e3
print bw_khz

* noise over 50 Hz to 100 MHz, referred by the DC gain
noise v(outp,outn) VSIGP dec 40 50 100meg 1
setplot noise2
let vn_uv = onoise_total/$gain_value*1e6
print vn_uv

* one load resistor alone, for its thermal noise at 1 kHz against 4kTR; the drawn load's segments
* have no fixed names, so the check is made on a copy of the kit device
setplot const
noise v(rcheck) VSIGP lin 1 1k 1k 1
setplot noise3
let load_noise_nv = onoise_spectrum*1e9
let kelvin = $temp + 273.15
let expected_nv = sqrt(4*1.380649e-23*kelvin*325*238.5/0.35)*1e9
print load_noise_nv expected_nv
if (load_noise_nv < 0.5*expected_nv) | (load_noise_nv > 2*expected_nv)
  echo "Error: the load resistor's noise is not its thermal noise"
end
.endc
.end
