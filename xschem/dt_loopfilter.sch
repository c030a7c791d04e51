v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 20 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=VCM}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=VE1}
C {devices/ipin.sym} -400 80 0 0 {name=p4 lab=VE5}
C {devices/ipin.sym} -400 100 0 0 {name=p5 lab=PA}
C {devices/ipin.sym} -400 120 0 0 {name=p6 lab=PAE}
C {devices/ipin.sym} -400 140 0 0 {name=p7 lab=PB}
C {devices/ipin.sym} -400 160 0 0 {name=p8 lab=PBE}
C {devices/ipin.sym} -400 180 0 0 {name=p9 lab=SELP}
C {devices/ipin.sym} -400 200 0 0 {name=p10 lab=SELN}
C {devices/ipin.sym} -400 220 0 0 {name=p11 lab=DITHER}
C {devices/ipin.sym} -400 240 0 0 {name=p12 lab=FRST}
C {devices/opin.sym} -400 260 0 0 {name=p13 lab=V2P}
C {devices/opin.sym} -400 280 0 0 {name=p14 lab=V2N}
T {cu = 4.85 um square, 50 fF} 0 -200 0 0 0.3 0.3 {}
T {select gates, shared by both halves} 0 110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MX0pa L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l1 lab=X0B}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 20 170 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 200 0 0 {name=MX0pb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 230 0 0 {name=l5 lab=X0B}
C {devices/lab_pin.sym} 230 200 0 0 {name=l6 lab=SELP}
C {devices/lab_pin.sym} 270 170 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 270 200 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MX0na L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l9 lab=X0B}
C {devices/lab_pin.sym} 480 200 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 520 230 0 0 {name=l11 lab=MX0_mid}
C {devices/lab_pin.sym} 520 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 200 0 0 {name=MX0nb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 170 0 0 {name=l13 lab=MX0_mid}
C {devices/lab_pin.sym} 730 200 0 0 {name=l14 lab=SELP}
C {devices/lab_pin.sym} 770 230 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 770 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MX0Ip L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l17 lab=X0}
C {devices/lab_pin.sym} 980 200 0 0 {name=l18 lab=X0B}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 200 0 0 {name=MX0In L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 170 0 0 {name=l21 lab=X0}
C {devices/lab_pin.sym} 1230 200 0 0 {name=l22 lab=X0B}
C {devices/lab_pin.sym} 1270 230 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1270 200 0 0 {name=l24 lab=VSS}
T {x0 = pb and selp: ptat packet} 0 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MX1pa L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l25 lab=X1B}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 lab=PB}
C {devices/lab_pin.sym} 20 370 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 400 0 0 {name=MX1pb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 430 0 0 {name=l29 lab=X1B}
C {devices/lab_pin.sym} 230 400 0 0 {name=l30 lab=SELN}
C {devices/lab_pin.sym} 270 370 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 270 400 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MX1na L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l33 lab=X1B}
C {devices/lab_pin.sym} 480 400 0 0 {name=l34 lab=PB}
C {devices/lab_pin.sym} 520 430 0 0 {name=l35 lab=MX1_mid}
C {devices/lab_pin.sym} 520 400 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 400 0 0 {name=MX1nb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 370 0 0 {name=l37 lab=MX1_mid}
C {devices/lab_pin.sym} 730 400 0 0 {name=l38 lab=SELN}
C {devices/lab_pin.sym} 770 430 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 770 400 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MX1Ip L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l41 lab=X1}
C {devices/lab_pin.sym} 980 400 0 0 {name=l42 lab=X1B}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 400 0 0 {name=MX1In L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 370 0 0 {name=l45 lab=X1}
C {devices/lab_pin.sym} 1230 400 0 0 {name=l46 lab=X1B}
C {devices/lab_pin.sym} 1270 430 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1270 400 0 0 {name=l48 lab=VSS}
T {x1 = pb and seln: ctat packet} 0 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MY0pa L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 lab=MY0_mid}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=PA}
C {devices/lab_pin.sym} 20 570 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 600 0 0 {name=MY0pb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 630 0 0 {name=l53 lab=Y0B}
C {devices/lab_pin.sym} 230 600 0 0 {name=l54 lab=X1}
C {devices/lab_pin.sym} 270 570 0 0 {name=l55 lab=MY0_mid}
C {devices/lab_pin.sym} 270 600 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MY0na L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l57 lab=Y0B}
C {devices/lab_pin.sym} 480 600 0 0 {name=l58 lab=PA}
C {devices/lab_pin.sym} 520 630 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 520 600 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 600 0 0 {name=MY0nb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 570 0 0 {name=l61 lab=Y0B}
C {devices/lab_pin.sym} 730 600 0 0 {name=l62 lab=X1}
C {devices/lab_pin.sym} 770 630 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 770 600 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MY0Ip L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l65 lab=Y0}
C {devices/lab_pin.sym} 980 600 0 0 {name=l66 lab=Y0B}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 600 0 0 {name=MY0In L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 570 0 0 {name=l69 lab=Y0}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l70 lab=Y0B}
C {devices/lab_pin.sym} 1270 630 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1270 600 0 0 {name=l72 lab=VSS}
T {y0 = pa or x1: ptat array on its phase-a level} 0 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MY1pa L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l73 lab=MY1_mid}
C {devices/lab_pin.sym} -20 800 0 0 {name=l74 lab=PA}
C {devices/lab_pin.sym} 20 770 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 20 800 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 800 0 0 {name=MY1pb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 830 0 0 {name=l77 lab=Y1B}
C {devices/lab_pin.sym} 230 800 0 0 {name=l78 lab=X0}
C {devices/lab_pin.sym} 270 770 0 0 {name=l79 lab=MY1_mid}
C {devices/lab_pin.sym} 270 800 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MY1na L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 0 {name=l81 lab=Y1B}
C {devices/lab_pin.sym} 480 800 0 0 {name=l82 lab=PA}
C {devices/lab_pin.sym} 520 830 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 520 800 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 800 0 0 {name=MY1nb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 770 0 0 {name=l85 lab=Y1B}
C {devices/lab_pin.sym} 730 800 0 0 {name=l86 lab=X0}
C {devices/lab_pin.sym} 770 830 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 770 800 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MY1Ip L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l89 lab=Y1}
C {devices/lab_pin.sym} 980 800 0 0 {name=l90 lab=Y1B}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 800 0 0 {name=MY1In L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 770 0 0 {name=l93 lab=Y1}
C {devices/lab_pin.sym} 1230 800 0 0 {name=l94 lab=Y1B}
C {devices/lab_pin.sym} 1270 830 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1270 800 0 0 {name=l96 lab=VSS}
T {y1 = pa or x0: ctat unit on its phase-a level} 0 860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MDIp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l97 lab=DITHERB}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l98 lab=DITHER}
C {devices/lab_pin.sym} 20 970 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 1000 0 0 {name=MDIn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 970 0 0 {name=l101 lab=DITHERB}
C {devices/lab_pin.sym} 230 1000 0 0 {name=l102 lab=DITHER}
C {devices/lab_pin.sym} 270 1030 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 270 1000 0 0 {name=l104 lab=VSS}
T {positive half} 0 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CPTP0 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l105 lab=TP}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l106 lab=BPP}
T {ptat unit, own instance} 20 1185 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 1200 0 0 {name=CPTP1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 1170 0 0 {name=l107 lab=TP}
C {devices/lab_pin.sym} 250 1230 0 0 {name=l108 lab=BPP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1200 0 0 {name=CPTP2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l109 lab=TP}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l110 lab=BPP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 1200 0 0 {name=CPTP3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 1170 0 0 {name=l111 lab=TP}
C {devices/lab_pin.sym} 750 1230 0 0 {name=l112 lab=BPP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1200 0 0 {name=CPTP4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l113 lab=TP}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l114 lab=BPP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 1200 0 0 {name=CPTP5 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 1170 0 0 {name=l115 lab=TP}
C {devices/lab_pin.sym} 1250 1230 0 0 {name=l116 lab=BPP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=CPTP6 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l117 lab=TP}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l118 lab=BPP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 1200 0 0 {name=CPTP7 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1750 1170 0 0 {name=l119 lab=TP}
C {devices/lab_pin.sym} 1750 1230 0 0 {name=l120 lab=BPP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=CPTP8 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l121 lab=TP}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l122 lab=BPP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 1200 0 0 {name=CPTP9 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 1170 0 0 {name=l123 lab=TP}
C {devices/lab_pin.sym} 2250 1230 0 0 {name=l124 lab=BPP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1200 0 0 {name=CPTP10 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1170 0 0 {name=l125 lab=TP}
C {devices/lab_pin.sym} 2500 1230 0 0 {name=l126 lab=BPP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2750 1200 0 0 {name=CPTP11 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2750 1170 0 0 {name=l127 lab=TP}
C {devices/lab_pin.sym} 2750 1230 0 0 {name=l128 lab=BPP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1200 0 0 {name=CPTP12 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1170 0 0 {name=l129 lab=TP}
C {devices/lab_pin.sym} 3000 1230 0 0 {name=l130 lab=BPP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1350 0 0 {name=CPTP13 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1320 0 0 {name=l131 lab=TP}
C {devices/lab_pin.sym} 0 1380 0 0 {name=l132 lab=BPP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 1350 0 0 {name=CCTP model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 1320 0 0 {name=l133 lab=TP}
C {devices/lab_pin.sym} 250 1380 0 0 {name=l134 lab=BCP}
T {ctat unit} 270 1335 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1550 0 0 {name=C1P model=cap_mim_m3_1 W=4.85 L=4.85 MF=100 spiceprefix=X}
C {devices/lab_pin.sym} 0 1520 0 0 {name=l135 lab=V1P}
C {devices/lab_pin.sym} 0 1580 0 0 {name=l136 lab=VSS}
T {c1 = 100 cu, sets first pole} 20 1535 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 1550 0 0 {name=CR2P model=cap_mim_m3_1 W=4.85 L=4.85 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 250 1520 0 0 {name=l137 lab=RP}
C {devices/lab_pin.sym} 250 1580 0 0 {name=l138 lab=VSS}
T {cr2 = 6 cu, above 0.25 pf for leakage} 270 1535 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1550 0 0 {name=C2P model=cap_mim_m3_1 W=4.85 L=4.85 MF=100 spiceprefix=X}
C {devices/lab_pin.sym} 500 1520 0 0 {name=l139 lab=V2P}
C {devices/lab_pin.sym} 500 1580 0 0 {name=l140 lab=VSS}
T {c2 = 100 cu, comparator node} 520 1535 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 1550 0 0 {name=CZP model=cap_mim_m3_1 W=4.85 L=4.85 MF=40 spiceprefix=X}
C {devices/lab_pin.sym} 750 1520 0 0 {name=l141 lab=ZP}
C {devices/lab_pin.sym} 750 1580 0 0 {name=l142 lab=VSS}
T {cz = 40 cu, memory of the zero} 770 1535 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1550 0 0 {name=CDP model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1520 0 0 {name=l143 lab=V2P}
C {devices/lab_pin.sym} 1000 1580 0 0 {name=l144 lab=BDP}
T {dither unit, steps by dvbe} 1020 1535 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=MTP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l145 lab=TP}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l146 lab=PAE}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l147 lab=VCM}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l148 lab=VSS}
T {top plates to vcm, minimum size} 40 1735 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1750 0 0 {name=MSP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1720 0 0 {name=l149 lab=TP}
C {devices/lab_pin.sym} 230 1750 0 0 {name=l150 lab=PBE}
C {devices/lab_pin.sym} 270 1780 0 0 {name=l151 lab=V1P}
C {devices/lab_pin.sym} 270 1750 0 0 {name=l152 lab=VSS}
T {array onto c1} 290 1735 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1750 0 0 {name=MR1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1720 0 0 {name=l153 lab=RP}
C {devices/lab_pin.sym} 480 1750 0 0 {name=l154 lab=PBE}
C {devices/lab_pin.sym} 520 1780 0 0 {name=l155 lab=V1P}
C {devices/lab_pin.sym} 520 1750 0 0 {name=l156 lab=VSS}
T {cr2 onto c1} 540 1735 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1750 0 0 {name=MR2P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 1720 0 0 {name=l157 lab=RP}
C {devices/lab_pin.sym} 730 1750 0 0 {name=l158 lab=PAE}
C {devices/lab_pin.sym} 770 1780 0 0 {name=l159 lab=V2P}
C {devices/lab_pin.sym} 770 1750 0 0 {name=l160 lab=VSS}
T {cr2 onto c2} 790 1735 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1750 0 0 {name=MZP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1720 0 0 {name=l161 lab=ZP}
C {devices/lab_pin.sym} 980 1750 0 0 {name=l162 lab=PBE}
C {devices/lab_pin.sym} 1020 1780 0 0 {name=l163 lab=V2P}
C {devices/lab_pin.sym} 1020 1750 0 0 {name=l164 lab=VSS}
T {c2 shares with cz} 1040 1735 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1950 0 0 {name=MFV1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l165 lab=V1P}
C {devices/lab_pin.sym} -20 1950 0 0 {name=l166 lab=FRST}
C {devices/lab_pin.sym} 20 1980 0 0 {name=l167 lab=VCM}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l168 lab=VSS}
T {reset to vcm} 40 1935 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1950 0 0 {name=MFRP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1920 0 0 {name=l169 lab=RP}
C {devices/lab_pin.sym} 230 1950 0 0 {name=l170 lab=FRST}
C {devices/lab_pin.sym} 270 1980 0 0 {name=l171 lab=VCM}
C {devices/lab_pin.sym} 270 1950 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1950 0 0 {name=MFV2P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1920 0 0 {name=l173 lab=V2P}
C {devices/lab_pin.sym} 480 1950 0 0 {name=l174 lab=FRST}
C {devices/lab_pin.sym} 520 1980 0 0 {name=l175 lab=VCM}
C {devices/lab_pin.sym} 520 1950 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 1950 0 0 {name=MFZP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 1920 0 0 {name=l177 lab=ZP}
C {devices/lab_pin.sym} 730 1950 0 0 {name=l178 lab=FRST}
C {devices/lab_pin.sym} 770 1980 0 0 {name=l179 lab=VCM}
C {devices/lab_pin.sym} 770 1950 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2150 0 0 {name=MBAPn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2120 0 0 {name=l181 lab=BPP}
C {devices/lab_pin.sym} -20 2150 0 0 {name=l182 lab=Y0}
C {devices/lab_pin.sym} 20 2180 0 0 {name=l183 lab=VE1}
C {devices/lab_pin.sym} 20 2150 0 0 {name=l184 lab=VSS}
T {ptat array to ve1} 40 2135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 2150 0 0 {name=MBAPp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 2180 0 0 {name=l185 lab=BPP}
C {devices/lab_pin.sym} 230 2150 0 0 {name=l186 lab=Y0B}
C {devices/lab_pin.sym} 270 2120 0 0 {name=l187 lab=VE1}
C {devices/lab_pin.sym} 270 2150 0 0 {name=l188 lab=VDD}
T {lvt: conducts at 0.8 v, ss -40 c} 290 2135 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2150 0 0 {name=MBBPn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2120 0 0 {name=l189 lab=BPP}
C {devices/lab_pin.sym} 480 2150 0 0 {name=l190 lab=X0}
C {devices/lab_pin.sym} 520 2180 0 0 {name=l191 lab=VE5}
C {devices/lab_pin.sym} 520 2150 0 0 {name=l192 lab=VSS}
T {ptat array to ve5 on bit 0} 540 2135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 2150 0 0 {name=MBBPp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 2180 0 0 {name=l193 lab=BPP}
C {devices/lab_pin.sym} 730 2150 0 0 {name=l194 lab=X0B}
C {devices/lab_pin.sym} 770 2120 0 0 {name=l195 lab=VE5}
C {devices/lab_pin.sym} 770 2150 0 0 {name=l196 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2150 0 0 {name=MCAPn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2120 0 0 {name=l197 lab=BCP}
C {devices/lab_pin.sym} 980 2150 0 0 {name=l198 lab=Y1}
C {devices/lab_pin.sym} 1020 2180 0 0 {name=l199 lab=VE1}
C {devices/lab_pin.sym} 1020 2150 0 0 {name=l200 lab=VSS}
T {ctat unit to ve1} 1040 2135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 2150 0 0 {name=MCAPp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1270 2180 0 0 {name=l201 lab=BCP}
C {devices/lab_pin.sym} 1230 2150 0 0 {name=l202 lab=Y1B}
C {devices/lab_pin.sym} 1270 2120 0 0 {name=l203 lab=VE1}
C {devices/lab_pin.sym} 1270 2150 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2150 0 0 {name=MCBP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2120 0 0 {name=l205 lab=BCP}
C {devices/lab_pin.sym} 1480 2150 0 0 {name=l206 lab=X1}
C {devices/lab_pin.sym} 1520 2180 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1520 2150 0 0 {name=l208 lab=VSS}
T {ctat unit to vss on bit 1} 1540 2135 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 2150 0 0 {name=MDAPn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 2120 0 0 {name=l209 lab=BDP}
C {devices/lab_pin.sym} 1730 2150 0 0 {name=l210 lab=DITHER}
C {devices/lab_pin.sym} 1770 2180 0 0 {name=l211 lab=VE5}
C {devices/lab_pin.sym} 1770 2150 0 0 {name=l212 lab=VSS}
T {dither unit to ve5} 1790 2135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2150 0 0 {name=MDAPp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 2180 0 0 {name=l213 lab=BDP}
C {devices/lab_pin.sym} 1980 2150 0 0 {name=l214 lab=DITHERB}
C {devices/lab_pin.sym} 2020 2120 0 0 {name=l215 lab=VE5}
C {devices/lab_pin.sym} 2020 2150 0 0 {name=l216 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2250 2150 0 0 {name=MDBPn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 2120 0 0 {name=l217 lab=BDP}
C {devices/lab_pin.sym} 2230 2150 0 0 {name=l218 lab=DITHERB}
C {devices/lab_pin.sym} 2270 2180 0 0 {name=l219 lab=VE1}
C {devices/lab_pin.sym} 2270 2150 0 0 {name=l220 lab=VSS}
T {dither unit to ve1} 2290 2135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 2150 0 0 {name=MDBPp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 2180 0 0 {name=l221 lab=BDP}
C {devices/lab_pin.sym} 2480 2150 0 0 {name=l222 lab=DITHER}
C {devices/lab_pin.sym} 2520 2120 0 0 {name=l223 lab=VE1}
C {devices/lab_pin.sym} 2520 2150 0 0 {name=l224 lab=VDD}
T {negative half} 0 2260 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2350 0 0 {name=CPTN0 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2320 0 0 {name=l225 lab=TN}
C {devices/lab_pin.sym} 0 2380 0 0 {name=l226 lab=BPN}
T {ptat unit, own instance} 20 2335 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 2350 0 0 {name=CPTN1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 2320 0 0 {name=l227 lab=TN}
C {devices/lab_pin.sym} 250 2380 0 0 {name=l228 lab=BPN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2350 0 0 {name=CPTN2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 2320 0 0 {name=l229 lab=TN}
C {devices/lab_pin.sym} 500 2380 0 0 {name=l230 lab=BPN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 2350 0 0 {name=CPTN3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 2320 0 0 {name=l231 lab=TN}
C {devices/lab_pin.sym} 750 2380 0 0 {name=l232 lab=BPN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2350 0 0 {name=CPTN4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2320 0 0 {name=l233 lab=TN}
C {devices/lab_pin.sym} 1000 2380 0 0 {name=l234 lab=BPN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 2350 0 0 {name=CPTN5 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 2320 0 0 {name=l235 lab=TN}
C {devices/lab_pin.sym} 1250 2380 0 0 {name=l236 lab=BPN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2350 0 0 {name=CPTN6 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2320 0 0 {name=l237 lab=TN}
C {devices/lab_pin.sym} 1500 2380 0 0 {name=l238 lab=BPN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 2350 0 0 {name=CPTN7 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1750 2320 0 0 {name=l239 lab=TN}
C {devices/lab_pin.sym} 1750 2380 0 0 {name=l240 lab=BPN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2350 0 0 {name=CPTN8 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2320 0 0 {name=l241 lab=TN}
C {devices/lab_pin.sym} 2000 2380 0 0 {name=l242 lab=BPN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 2350 0 0 {name=CPTN9 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 2320 0 0 {name=l243 lab=TN}
C {devices/lab_pin.sym} 2250 2380 0 0 {name=l244 lab=BPN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 2350 0 0 {name=CPTN10 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 2320 0 0 {name=l245 lab=TN}
C {devices/lab_pin.sym} 2500 2380 0 0 {name=l246 lab=BPN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2750 2350 0 0 {name=CPTN11 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2750 2320 0 0 {name=l247 lab=TN}
C {devices/lab_pin.sym} 2750 2380 0 0 {name=l248 lab=BPN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 2350 0 0 {name=CPTN12 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 2320 0 0 {name=l249 lab=TN}
C {devices/lab_pin.sym} 3000 2380 0 0 {name=l250 lab=BPN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2500 0 0 {name=CPTN13 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2470 0 0 {name=l251 lab=TN}
C {devices/lab_pin.sym} 0 2530 0 0 {name=l252 lab=BPN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 2500 0 0 {name=CCTN model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 2470 0 0 {name=l253 lab=TN}
C {devices/lab_pin.sym} 250 2530 0 0 {name=l254 lab=BCN}
T {ctat unit} 270 2485 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2700 0 0 {name=C1N model=cap_mim_m3_1 W=4.85 L=4.85 MF=100 spiceprefix=X}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l255 lab=V1N}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l256 lab=VSS}
T {c1 = 100 cu, sets first pole} 20 2685 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 2700 0 0 {name=CR2N model=cap_mim_m3_1 W=4.85 L=4.85 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 250 2670 0 0 {name=l257 lab=RN}
C {devices/lab_pin.sym} 250 2730 0 0 {name=l258 lab=VSS}
T {cr2 = 6 cu, above 0.25 pf for leakage} 270 2685 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2700 0 0 {name=C2N model=cap_mim_m3_1 W=4.85 L=4.85 MF=100 spiceprefix=X}
C {devices/lab_pin.sym} 500 2670 0 0 {name=l259 lab=V2N}
C {devices/lab_pin.sym} 500 2730 0 0 {name=l260 lab=VSS}
T {c2 = 100 cu, comparator node} 520 2685 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 2700 0 0 {name=CZN model=cap_mim_m3_1 W=4.85 L=4.85 MF=40 spiceprefix=X}
C {devices/lab_pin.sym} 750 2670 0 0 {name=l261 lab=ZN}
C {devices/lab_pin.sym} 750 2730 0 0 {name=l262 lab=VSS}
T {cz = 40 cu, memory of the zero} 770 2685 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2700 0 0 {name=CDN model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2670 0 0 {name=l263 lab=V2N}
C {devices/lab_pin.sym} 1000 2730 0 0 {name=l264 lab=BDN}
T {dither unit, steps by dvbe} 1020 2685 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2900 0 0 {name=MTN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 0 {name=l265 lab=TN}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l266 lab=PAE}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l267 lab=VCM}
C {devices/lab_pin.sym} 20 2900 0 0 {name=l268 lab=VSS}
T {top plates to vcm, minimum size} 40 2885 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 2900 0 0 {name=MSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 2870 0 0 {name=l269 lab=TN}
C {devices/lab_pin.sym} 230 2900 0 0 {name=l270 lab=PBE}
C {devices/lab_pin.sym} 270 2930 0 0 {name=l271 lab=V1N}
C {devices/lab_pin.sym} 270 2900 0 0 {name=l272 lab=VSS}
T {array onto c1} 290 2885 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2900 0 0 {name=MR1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2870 0 0 {name=l273 lab=RN}
C {devices/lab_pin.sym} 480 2900 0 0 {name=l274 lab=PBE}
C {devices/lab_pin.sym} 520 2930 0 0 {name=l275 lab=V1N}
C {devices/lab_pin.sym} 520 2900 0 0 {name=l276 lab=VSS}
T {cr2 onto c1} 540 2885 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 2900 0 0 {name=MR2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 2870 0 0 {name=l277 lab=RN}
C {devices/lab_pin.sym} 730 2900 0 0 {name=l278 lab=PAE}
C {devices/lab_pin.sym} 770 2930 0 0 {name=l279 lab=V2N}
C {devices/lab_pin.sym} 770 2900 0 0 {name=l280 lab=VSS}
T {cr2 onto c2} 790 2885 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2900 0 0 {name=MZN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2870 0 0 {name=l281 lab=ZN}
C {devices/lab_pin.sym} 980 2900 0 0 {name=l282 lab=PBE}
C {devices/lab_pin.sym} 1020 2930 0 0 {name=l283 lab=V2N}
C {devices/lab_pin.sym} 1020 2900 0 0 {name=l284 lab=VSS}
T {c2 shares with cz} 1040 2885 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3100 0 0 {name=MFV1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3070 0 0 {name=l285 lab=V1N}
C {devices/lab_pin.sym} -20 3100 0 0 {name=l286 lab=FRST}
C {devices/lab_pin.sym} 20 3130 0 0 {name=l287 lab=VCM}
C {devices/lab_pin.sym} 20 3100 0 0 {name=l288 lab=VSS}
T {reset to vcm} 40 3085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 3100 0 0 {name=MFRN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 3070 0 0 {name=l289 lab=RN}
C {devices/lab_pin.sym} 230 3100 0 0 {name=l290 lab=FRST}
C {devices/lab_pin.sym} 270 3130 0 0 {name=l291 lab=VCM}
C {devices/lab_pin.sym} 270 3100 0 0 {name=l292 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 3100 0 0 {name=MFV2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 3070 0 0 {name=l293 lab=V2N}
C {devices/lab_pin.sym} 480 3100 0 0 {name=l294 lab=FRST}
C {devices/lab_pin.sym} 520 3130 0 0 {name=l295 lab=VCM}
C {devices/lab_pin.sym} 520 3100 0 0 {name=l296 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 3100 0 0 {name=MFZN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 3070 0 0 {name=l297 lab=ZN}
C {devices/lab_pin.sym} 730 3100 0 0 {name=l298 lab=FRST}
C {devices/lab_pin.sym} 770 3130 0 0 {name=l299 lab=VCM}
C {devices/lab_pin.sym} 770 3100 0 0 {name=l300 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=MBANn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l301 lab=BPN}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l302 lab=Y0}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l303 lab=VE5}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l304 lab=VSS}
T {ptat array to ve5} 40 3285 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 3300 0 0 {name=MBANp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 3330 0 0 {name=l305 lab=BPN}
C {devices/lab_pin.sym} 230 3300 0 0 {name=l306 lab=Y0B}
C {devices/lab_pin.sym} 270 3270 0 0 {name=l307 lab=VE5}
C {devices/lab_pin.sym} 270 3300 0 0 {name=l308 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 3300 0 0 {name=MBBNn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 3270 0 0 {name=l309 lab=BPN}
C {devices/lab_pin.sym} 480 3300 0 0 {name=l310 lab=X0}
C {devices/lab_pin.sym} 520 3330 0 0 {name=l311 lab=VE1}
C {devices/lab_pin.sym} 520 3300 0 0 {name=l312 lab=VSS}
T {ptat array to ve1 on bit 0} 540 3285 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 3300 0 0 {name=MBBNp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 3330 0 0 {name=l313 lab=BPN}
C {devices/lab_pin.sym} 730 3300 0 0 {name=l314 lab=X0B}
C {devices/lab_pin.sym} 770 3270 0 0 {name=l315 lab=VE1}
C {devices/lab_pin.sym} 770 3300 0 0 {name=l316 lab=VDD}
T {lvt: conducts at 0.8 v, ss -40 c} 790 3285 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3300 0 0 {name=MCAN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3270 0 0 {name=l317 lab=BCN}
C {devices/lab_pin.sym} 980 3300 0 0 {name=l318 lab=Y1}
C {devices/lab_pin.sym} 1020 3330 0 0 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 1020 3300 0 0 {name=l320 lab=VSS}
T {ctat unit to vss} 1040 3285 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 3300 0 0 {name=MCBNn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 3270 0 0 {name=l321 lab=BCN}
C {devices/lab_pin.sym} 1230 3300 0 0 {name=l322 lab=X1}
C {devices/lab_pin.sym} 1270 3330 0 0 {name=l323 lab=VE1}
C {devices/lab_pin.sym} 1270 3300 0 0 {name=l324 lab=VSS}
T {ctat unit to ve1 on bit 1} 1290 3285 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 3300 0 0 {name=MCBNp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 3330 0 0 {name=l325 lab=BCN}
C {devices/lab_pin.sym} 1480 3300 0 0 {name=l326 lab=X1B}
C {devices/lab_pin.sym} 1520 3270 0 0 {name=l327 lab=VE1}
C {devices/lab_pin.sym} 1520 3300 0 0 {name=l328 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1750 3300 0 0 {name=MDANn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 3270 0 0 {name=l329 lab=BDN}
C {devices/lab_pin.sym} 1730 3300 0 0 {name=l330 lab=DITHER}
C {devices/lab_pin.sym} 1770 3330 0 0 {name=l331 lab=VE1}
C {devices/lab_pin.sym} 1770 3300 0 0 {name=l332 lab=VSS}
T {dither unit to ve1} 1790 3285 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 3300 0 0 {name=MDANp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 3330 0 0 {name=l333 lab=BDN}
C {devices/lab_pin.sym} 1980 3300 0 0 {name=l334 lab=DITHERB}
C {devices/lab_pin.sym} 2020 3270 0 0 {name=l335 lab=VE1}
C {devices/lab_pin.sym} 2020 3300 0 0 {name=l336 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2250 3300 0 0 {name=MDBNn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 3270 0 0 {name=l337 lab=BDN}
C {devices/lab_pin.sym} 2230 3300 0 0 {name=l338 lab=DITHERB}
C {devices/lab_pin.sym} 2270 3330 0 0 {name=l339 lab=VE5}
C {devices/lab_pin.sym} 2270 3300 0 0 {name=l340 lab=VSS}
T {dither unit to ve5} 2290 3285 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 3300 0 0 {name=MDBNp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 3330 0 0 {name=l341 lab=BDN}
C {devices/lab_pin.sym} 2480 3300 0 0 {name=l342 lab=DITHER}
C {devices/lab_pin.sym} 2520 3270 0 0 {name=l343 lab=VE5}
C {devices/lab_pin.sym} 2520 3300 0 0 {name=l344 lab=VDD}
