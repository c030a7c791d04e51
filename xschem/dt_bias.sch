v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p1 lab=VSS}
C {devices/opin.sym} -300 80 0 0 {name=p2 lab=PBIAS}
C {devices/opin.sym} -300 120 0 0 {name=p3 lab=NBIAS}
C {devices/opin.sym} -300 160 0 0 {name=p4 lab=VCM}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN_DEGEN L=1 W=128 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=PBIAS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=NCORE}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=RTOP}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
T {16 fingers like mn_core} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=MN_CORE L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 170 0 1 {name=l13 lab=NCORE}
C {devices/lab_pin.sym} 230 200 0 0 {name=l14 lab=NCORE}
C {devices/lab_pin.sym} 270 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 270 200 0 1 {name=l16 lab=VSS}
T {weak inversion at 0.2 uA} 190 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R_DEGEN W=0.35 L=159 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l17 lab=RTOP}
C {devices/lab_pin.sym} 0 430 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l19 lab=VSS}
T {n vt ln8 over r gives 0.4 uA} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 400 0 0 {name=C_PBIAS model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 370 0 0 {name=l20 lab=PBIAS}
C {devices/lab_pin.sym} 250 430 0 0 {name=l21 lab=VDD}
T {3.2 pf holds pbias for 16 units} 190 450 0 0 0.2 0.2 {}
T {start-up} 600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP_SENSE L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l22 lab=STARTUP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l23 lab=PBIAS}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l25 lab=VDD}
T {core current pulls startup high} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=MP_START L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 30 0 1 {name=l26 lab=NCORE}
C {devices/lab_pin.sym} 830 0 0 0 {name=l27 lab=STARTUP}
C {devices/lab_pin.sym} 870 -30 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 870 0 0 1 {name=l29 lab=VDD}
T {long, limits injection to 1 uA} 790 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 200 0 0 {name=MP_PRECHARGE L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 230 0 1 {name=l30 lab=VCM}
C {devices/lab_pin.sym} 830 200 0 0 {name=l31 lab=STARTUP}
C {devices/lab_pin.sym} 870 170 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 870 200 0 1 {name=l33 lab=VDD}
T {lifts vcm while the core starts} 790 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C_START model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l34 lab=STARTUP}
C {devices/lab_pin.sym} 600 230 0 0 {name=l35 lab=VSS}
T {holds startup low during the ramp} 540 250 0 0 0.2 0.2 {}
T {nbias and vcm} 1200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP_NBIAS L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l36 lab=NBIAS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l37 lab=PBIAS}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l39 lab=VDD}
T {one mirror unit} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN_NBIAS L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l40 lab=NBIAS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l41 lab=NBIAS}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l43 lab=VSS}
T {nmos mirror unit reference} 1140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 0 0 0 {name=MP_VCM L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 30 0 1 {name=l44 lab=VCM}
C {devices/lab_pin.sym} 1430 0 0 0 {name=l45 lab=PBIAS}
C {devices/lab_pin.sym} 1470 -30 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1470 0 0 1 {name=l47 lab=VDD}
T {about 0.1 uA} 1390 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 200 0 0 {name=MN_VCM L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1470 170 0 1 {name=l48 lab=VCM}
C {devices/lab_pin.sym} 1430 200 0 0 {name=l49 lab=VCM}
C {devices/lab_pin.sym} 1470 230 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1470 200 0 1 {name=l51 lab=VSS}
T {lvt diode near 0.4 v} 1390 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 400 0 0 {name=C_VCM model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 370 0 0 {name=l52 lab=VCM}
C {devices/lab_pin.sym} 1450 430 0 0 {name=l53 lab=VSS}
T {2 pf for top-plate resets} 1390 450 0 0 0.2 0.2 {}
