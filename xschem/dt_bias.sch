v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p1 lab=VSS}
C {devices/opin.sym} -300 80 0 0 {name=p2 lab=PBIAS}
C {devices/opin.sym} -300 120 0 0 {name=p3 lab=VCM}
T {beta multiplier} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP_REF L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=PBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PBIAS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {mirror unit reference, 0.4 uA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=MP_CORE L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 30 0 1 {name=l5 lab=NCORE}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=PBIAS}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 270 0 0 1 {name=l8 lab=VDD}
T {half current, density ratio 8} 190 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN_DEGEN_CAS L=0.5 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=PBIAS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=NCORE}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=DMID}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
T {lvt self-cascode holds dmid off the supply} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 200 0 0 {name=MN_CORE_CAS L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 170 0 1 {name=l13 lab=NCORE}
C {devices/lab_pin.sym} 230 200 0 0 {name=l14 lab=NCORE}
C {devices/lab_pin.sym} 270 230 0 1 {name=l15 lab=CMID}
C {devices/lab_pin.sym} 270 200 0 1 {name=l16 lab=VSS}
T {same cascode as mn_degen_cas} 190 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN_DEGEN L=1 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l17 lab=DMID}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=NCORE}
C {devices/lab_pin.sym} 20 430 0 1 {name=l19 lab=RTOP}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 lab=VSS}
T {16 fingers like mn_core} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 400 0 0 {name=MN_CORE L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 370 0 1 {name=l21 lab=CMID}
C {devices/lab_pin.sym} 230 400 0 0 {name=l22 lab=NCORE}
C {devices/lab_pin.sym} 270 430 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 270 400 0 1 {name=l24 lab=VSS}
T {weak inversion at 0.2 uA} 190 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R_DEGEN W=0.35 L=159 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l25 lab=RTOP}
C {devices/lab_pin.sym} 0 630 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l27 lab=VSS}
T {n vt ln8 over r gives 0.4 uA} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 600 0 0 {name=C_PBIAS model=cap_mim_m3_1 W=40 L=40 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {devices/lab_pin.sym} 250 570 0 0 {name=l28 lab=PBIAS}
C {devices/lab_pin.sym} 250 630 0 0 {name=l29 lab=VDD}
T {3.2 pf holds pbias for 16 units} 190 650 0 0 0.2 0.2 {}
T {The lvt devices above the core pair fix the pair's drain voltage. Drain-induced} -60 720 0 0 0.2 0.2 {}
T {threshold shift in weak inversion barely falls with length in this kit, and it} -60 745 0 0 0.2 0.2 {}
T {moved the unit current by 4 % over the supply range.} -60 770 0 0 0.2 0.2 {}
T {start-up} 600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP_SENSE L=16 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l30 lab=STARTUP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l31 lab=PBIAS}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l33 lab=VDD}
T {about 50 na of core current} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MN_STARVE L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l34 lab=STARTUP}
C {devices/lab_pin.sym} 580 200 0 0 {name=l35 lab=NCORE}
C {devices/lab_pin.sym} 620 230 0 1 {name=l36 lab=PBIAS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l37 lab=VSS}
T {on only while the core starves} 540 250 0 0 0.2 0.2 {}
T {w 1 l 1 outruns mp_sense at 85 c} 540 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=MP_START L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 30 0 1 {name=l38 lab=NCORE}
C {devices/lab_pin.sym} 830 0 0 0 {name=l39 lab=STARTUP}
C {devices/lab_pin.sym} 870 -30 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 870 0 0 1 {name=l41 lab=VDD}
T {injects while startup is low} 790 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 200 0 0 {name=C_START model=cap_mim_m3_1 W=5 L=5 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {devices/lab_pin.sym} 850 170 0 0 {name=l42 lab=STARTUP}
C {devices/lab_pin.sym} 850 230 0 0 {name=l43 lab=VSS}
T {holds startup low on a fast ramp} 790 250 0 0 0.2 0.2 {}
T {A supply too low for the core pulls PBIAS to VSS while NCORE stays a few hundred mV up.} 540 520 0 0 0.2 0.2 {}
T {MN_STARVE then holds STARTUP on PBIAS however long the dip lasts, so MP_START has the} 540 545 0 0 0.2 0.2 {}
T {whole supply when it returns. In operation NCORE is at most 0.16 V above PBIAS (ss, -40 C).} 540 570 0 0 0.2 0.2 {}
T {Nothing discharges STARTUP with the supply up, so a core stopped without a dip stays off.} 540 595 0 0 0.2 0.2 {}
T {vcm and its lift} 1200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP_VCM L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l44 lab=VCM}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l45 lab=PBIAS}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l47 lab=VDD}
T {0.2 uA into the vcm diode} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MN_VCM L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l48 lab=VCM}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l49 lab=VCM}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l51 lab=VSS}
T {lvt diode near 0.4 v} 1140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C_VCM model=cap_mim_m3_1 W=31 L=31 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l52 lab=VCM}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l53 lab=VSS}
T {2 pf for top-plate resets} 1140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 0 0 0 {name=MP_VCMREF L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 30 0 1 {name=l54 lab=VCMLOW}
C {devices/lab_pin.sym} 1430 0 0 0 {name=l55 lab=PBIAS}
C {devices/lab_pin.sym} 1470 -30 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 1470 0 0 1 {name=l57 lab=VDD}
T {0.1 uA trip current} 1390 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 200 0 0 {name=MN_VCMSENSE L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1470 170 0 1 {name=l58 lab=VCMLOW}
C {devices/lab_pin.sym} 1430 200 0 0 {name=l59 lab=VCM}
C {devices/lab_pin.sym} 1470 230 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1470 200 0 1 {name=l61 lab=VSS}
T {trips about 12 mv below vcm} 1390 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 400 0 0 {name=MN_VCMCLAMP L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 370 0 1 {name=l62 lab=VCMLOW}
C {devices/lab_pin.sym} 1430 400 0 0 {name=l63 lab=VCMLOW}
C {devices/lab_pin.sym} 1470 430 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1470 400 0 1 {name=l65 lab=VSS}
T {keeps mp_vcmref saturated} 1390 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MN_LIFTON L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l66 lab=LIFT}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l67 lab=VCMLOW}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l69 lab=VSS}
T {outruns mp_liftoff at the clamp} 1640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MP_LIFTOFF L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l70 lab=LIFT}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l73 lab=VDD}
T {weak pull-up, off with the lift} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 0 0 0 {name=MP_LIFT L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 30 0 1 {name=l74 lab=VCM}
C {devices/lab_pin.sym} 1930 0 0 0 {name=l75 lab=LIFT}
C {devices/lab_pin.sym} 1970 -30 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 1970 0 0 1 {name=l77 lab=VDD}
T {about 1 uA into vcm} 1890 50 0 0 0.2 0.2 {}
T {VCMLOW is clamped and LIFT has a pull-up of its own. A long device on PBIAS} 1140 520 0 0 0.2 0.2 {}
T {whose drain swings to VDD couples its gate charge into PBIAS and moves every} 1140 545 0 0 0.2 0.2 {}
T {unit by a few percent.} 1140 570 0 0 0.2 0.2 {}
