v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -960 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -920 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 40 -880 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} 40 -840 0 0 {name=p5 lab=STROBE}
C {devices/opin.sym} 40 -800 0 0 {name=p6 lab=Q}
C {devices/opin.sym} 40 -760 0 0 {name=p7 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MI1
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l1 lab=STB}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l2 lab=STROBE}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l4 lab=VDD}
T {drives tail and resets, low leakage} 260 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -800 0 0 {name=MI2
W=1
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -830 0 1 {name=l5 lab=STB}
C {devices/lab_pin.sym} 540 -800 0 0 {name=l6 lab=STROBE}
C {devices/lab_pin.sym} 580 -770 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 580 -800 0 1 {name=l8 lab=VSS}
T {long, low leakage} 520 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -800 0 0 {name=M0
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -770 0 1 {name=l9 lab=X}
C {devices/lab_pin.sym} 800 -800 0 0 {name=l10 lab=STB}
C {devices/lab_pin.sym} 840 -830 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 840 -800 0 1 {name=l12 lab=VDD}
T {evaluation switch, long for leakage} 780 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -800 0 0 {name=M1
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -770 0 1 {name=l13 lab=DN}
C {devices/lab_pin.sym} 1060 -800 0 0 {name=l14 lab=INP}
C {devices/lab_pin.sym} 1100 -830 0 1 {name=l15 lab=X}
C {devices/lab_pin.sym} 1100 -800 0 1 {name=l16 lab=VDD}
T {input pair, low offset} 1040 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -800 0 0 {name=M2
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -770 0 1 {name=l17 lab=DP}
C {devices/lab_pin.sym} 1320 -800 0 0 {name=l18 lab=INN}
C {devices/lab_pin.sym} 1360 -830 0 1 {name=l19 lab=X}
C {devices/lab_pin.sym} 1360 -800 0 1 {name=l20 lab=VDD}
T {input pair, low offset} 1300 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -800 0 0 {name=M3
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -770 0 1 {name=l21 lab=ON}
C {devices/lab_pin.sym} 1580 -800 0 0 {name=l22 lab=OP}
C {devices/lab_pin.sym} 1620 -830 0 1 {name=l23 lab=DN}
C {devices/lab_pin.sym} 1620 -800 0 1 {name=l24 lab=VDD}
T {long, low leakage when held} 1560 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M4
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l25 lab=OP}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l26 lab=ON}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l27 lab=DP}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l28 lab=VDD}
T {long, low leakage when held} 260 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -600 0 0 {name=M5
W=1
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -630 0 1 {name=l29 lab=ON}
C {devices/lab_pin.sym} 540 -600 0 0 {name=l30 lab=OP}
C {devices/lab_pin.sym} 580 -570 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 580 -600 0 1 {name=l32 lab=VSS}
T {regeneration, long for leakage} 520 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -600 0 0 {name=M6
W=1
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -630 0 1 {name=l33 lab=OP}
C {devices/lab_pin.sym} 800 -600 0 0 {name=l34 lab=ON}
C {devices/lab_pin.sym} 840 -570 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 840 -600 0 1 {name=l36 lab=VSS}
T {regeneration, long for leakage} 780 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -600 0 0 {name=MR1
W=0.5
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -630 0 1 {name=l37 lab=ON}
C {devices/lab_pin.sym} 1060 -600 0 0 {name=l38 lab=STB}
C {devices/lab_pin.sym} 1100 -570 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1100 -600 0 1 {name=l40 lab=VSS}
T {reset while strobe low} 1040 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -600 0 0 {name=MR2
W=0.5
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -630 0 1 {name=l41 lab=OP}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l42 lab=STB}
C {devices/lab_pin.sym} 1360 -570 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1360 -600 0 1 {name=l44 lab=VSS}
T {reset while strobe low} 1300 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -600 0 0 {name=MR3
W=0.5
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l45 lab=DN}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l46 lab=STB}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l48 lab=VSS}
T {clears pair drain, no memory} 1560 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MR4
W=0.5
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l49 lab=DP}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l50 lab=STB}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l52 lab=VSS}
T {clears pair drain, no memory} 260 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -400 0 0 {name=MB1
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -370 0 1 {name=l53 lab=OPB}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l54 lab=OP}
C {devices/lab_pin.sym} 580 -430 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 1 {name=l56 lab=VDD}
T {high threshold, ignores common mode} 520 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -400 0 0 {name=MB2
W=0.42
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -430 0 1 {name=l57 lab=OPB}
C {devices/lab_pin.sym} 800 -400 0 0 {name=l58 lab=OP}
C {devices/lab_pin.sym} 840 -370 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 840 -400 0 1 {name=l60 lab=VSS}
T {weak pull-down raises threshold} 780 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -400 0 0 {name=MB3
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -370 0 1 {name=l61 lab=ONB}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l62 lab=ON}
C {devices/lab_pin.sym} 1100 -430 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1100 -400 0 1 {name=l64 lab=VDD}
T {high threshold, ignores common mode} 1040 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -400 0 0 {name=MB4
W=0.42
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -430 0 1 {name=l65 lab=ONB}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l66 lab=ON}
C {devices/lab_pin.sym} 1360 -370 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1360 -400 0 1 {name=l68 lab=VSS}
T {weak pull-down raises threshold} 1300 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MN1
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l69 lab=Q}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l70 lab=OPB}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l72 lab=VDD}
T {nand sr latch holds decision} 1560 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MN2
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l73 lab=Q}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l74 lab=QB}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l76 lab=VDD}
T {long, low leakage} 260 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -200 0 0 {name=MN3
W=1
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -230 0 1 {name=l77 lab=Q}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l78 lab=OPB}
C {devices/lab_pin.sym} 580 -170 0 1 {name=l79 lab=N1}
C {devices/lab_pin.sym} 580 -200 0 1 {name=l80 lab=VSS}
T {long, low leakage} 520 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -200 0 0 {name=MN4
W=1
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -230 0 1 {name=l81 lab=N1}
C {devices/lab_pin.sym} 800 -200 0 0 {name=l82 lab=QB}
C {devices/lab_pin.sym} 840 -170 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 840 -200 0 1 {name=l84 lab=VSS}
T {long, low leakage} 780 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -200 0 0 {name=MN5
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -170 0 1 {name=l85 lab=QB}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l86 lab=ONB}
C {devices/lab_pin.sym} 1100 -230 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1100 -200 0 1 {name=l88 lab=VDD}
T {nand sr latch holds decision} 1040 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -200 0 0 {name=MN6
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -170 0 1 {name=l89 lab=QB}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l90 lab=Q}
C {devices/lab_pin.sym} 1360 -230 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1360 -200 0 1 {name=l92 lab=VDD}
T {long, low leakage} 1300 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MN7
W=1
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l93 lab=QB}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l94 lab=ONB}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l95 lab=N2}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l96 lab=VSS}
T {long, low leakage} 1560 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN8
W=1
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l97 lab=N2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l98 lab=Q}
C {devices/lab_pin.sym} 320 30 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l100 lab=VSS}
T {long, low leakage} 260 45 0 0 0.2 0.2 {}
