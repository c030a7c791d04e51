v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 -870 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 -840 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} 200 -810 0 0 {name=p4 lab=PA}
C {devices/opin.sym} 200 -780 0 0 {name=p5 lab=PAE}
C {devices/opin.sym} 200 -750 0 0 {name=p6 lab=PB}
C {devices/opin.sym} 200 -720 0 0 {name=p7 lab=PBE}
C {devices/opin.sym} 200 -690 0 0 {name=p8 lab=STROBE}
C {devices/opin.sym} 200 -660 0 0 {name=p9 lab=EQ}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 20 -570 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {twice n width for mid threshold} 40 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M2
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {long channel limits crowbar on clk} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=M3
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 220 -570 0 1 {name=l9 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l11 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M4
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 220 -430 0 1 {name=l13 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l15 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M5
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 420 -570 0 1 {name=l17 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l19 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M6
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 420 -430 0 1 {name=l21 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l23 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {minimum size drives 20 ff strobe} 440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=M7
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 620 -570 0 1 {name=l25 sig_type=std_logic lab=line0}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l27 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=M8
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 620 -430 0 1 {name=l29 sig_type=std_logic lab=line0}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l31 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {drives the delay line} 640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -200 0 0 {name=R1
W=0.35
L=225
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l33 sig_type=std_logic lab=line0}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l34 sig_type=std_logic lab=line1}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {450 um to t1 times pa and pb fall} 820 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 -200 0 0 {name=R2
W=0.35
L=225
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 940 -230 0 0 {name=l36 sig_type=std_logic lab=line1}
C {devices/lab_pin.sym} 940 -170 0 1 {name=l37 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 -200 0 0 {name=R3
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 -230 0 0 {name=l39 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1080 -170 0 1 {name=l40 sig_type=std_logic lab=line2}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {1250 um to t2 sets the gaps} 1100 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 -200 0 0 {name=R4
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l42 sig_type=std_logic lab=line2}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l43 sig_type=std_logic lab=line3}
C {devices/lab_pin.sym} 1200 -200 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1360 -200 0 0 {name=R5
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 -230 0 0 {name=l45 sig_type=std_logic lab=line3}
C {devices/lab_pin.sym} 1360 -170 0 1 {name=l46 sig_type=std_logic lab=line4}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -200 0 0 {name=R6
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l48 sig_type=std_logic lab=line4}
C {devices/lab_pin.sym} 1500 -170 0 1 {name=l49 sig_type=std_logic lab=line5}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1640 -200 0 0 {name=R7
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1640 -230 0 0 {name=l51 sig_type=std_logic lab=line5}
C {devices/lab_pin.sym} 1640 -170 0 1 {name=l52 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1780 -200 0 0 {name=R8
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1780 -230 0 0 {name=l54 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1780 -170 0 1 {name=l55 sig_type=std_logic lab=line6}
C {devices/lab_pin.sym} 1760 -200 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {500 um to t3 times pa and pb rise} 1800 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 -200 0 0 {name=R9
W=0.35
L=250
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 -230 0 0 {name=l57 sig_type=std_logic lab=line6}
C {devices/lab_pin.sym} 1920 -170 0 1 {name=l58 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1900 -200 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -600 0 0 {name=M9
L=2.5
W=0.42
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
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l60 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l62 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {lvt pull-up centres the t1 threshold} 1040 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=M10
L=4
W=0.42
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
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l64 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l66 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {long channel limits crowbar on ramp} 1040 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=M11
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l68 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l70 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=M12
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l72 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l74 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {half micron length limits crowbar} 1240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -600 0 0 {name=M13
L=2.2
W=0.42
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
C {devices/lab_pin.sym} 1470 -570 0 1 {name=l76 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1470 -630 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1430 -600 0 0 {name=l78 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1470 -600 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {low threshold lengthens the fall gap} 1490 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -400 0 0 {name=M14
L=6
W=0.42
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
C {devices/lab_pin.sym} 1470 -430 0 1 {name=l80 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1470 -370 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1430 -400 0 0 {name=l82 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1470 -400 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -600 0 0 {name=M15
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1670 -570 0 1 {name=l84 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1670 -630 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1630 -600 0 0 {name=l86 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1670 -600 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -400 0 0 {name=M16
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1670 -430 0 1 {name=l88 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1670 -370 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1630 -400 0 0 {name=l90 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1670 -400 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -600 0 0 {name=M17
L=2.2
W=0.42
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
C {devices/lab_pin.sym} 1920 -570 0 1 {name=l92 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1920 -630 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 -600 0 0 {name=l94 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1920 -600 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -400 0 0 {name=M18
L=6
W=0.42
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
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l96 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1920 -370 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l98 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -600 0 0 {name=M19
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 2120 -570 0 1 {name=l100 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2120 -630 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l102 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2120 -600 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -400 0 0 {name=M20
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 2120 -430 0 1 {name=l104 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l106 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=M21
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2420 -570 0 1 {name=l108 sig_type=std_logic lab=paeb}
C {devices/lab_pin.sym} 2420 -630 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l110 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -600 0 0 {name=M22
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2580 -570 0 1 {name=l112 sig_type=std_logic lab=paeb}
C {devices/lab_pin.sym} 2580 -630 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2540 -600 0 0 {name=l114 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2580 -600 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=M23
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l116 sig_type=std_logic lab=paeb}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l117 sig_type=std_logic lab=pae_x}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l118 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -250 0 0 {name=M24
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2420 -280 0 1 {name=l120 sig_type=std_logic lab=pae_x}
C {devices/lab_pin.sym} 2420 -220 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 -250 0 0 {name=l122 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2420 -250 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2750 -600 0 0 {name=M25
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2770 -570 0 1 {name=l124 sig_type=std_logic lab=PAE}
C {devices/lab_pin.sym} 2770 -630 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2730 -600 0 0 {name=l126 sig_type=std_logic lab=paeb}
C {devices/lab_pin.sym} 2770 -600 0 1 {name=l127 sig_type=std_logic lab=VDD}
T {drives 150 ff top-plate phase} 2790 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2750 -400 0 0 {name=M26
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2770 -430 0 1 {name=l128 sig_type=std_logic lab=PAE}
C {devices/lab_pin.sym} 2770 -370 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2730 -400 0 0 {name=l130 sig_type=std_logic lab=paeb}
C {devices/lab_pin.sym} 2770 -400 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2950 -600 0 0 {name=M27
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2970 -570 0 1 {name=l132 sig_type=std_logic lab=pab}
C {devices/lab_pin.sym} 2970 -630 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2930 -600 0 0 {name=l134 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2970 -600 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3110 -600 0 0 {name=M28
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 3130 -570 0 1 {name=l136 sig_type=std_logic lab=pab}
C {devices/lab_pin.sym} 3130 -630 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3090 -600 0 0 {name=l138 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 3130 -600 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2950 -400 0 0 {name=M29
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2970 -430 0 1 {name=l140 sig_type=std_logic lab=pab}
C {devices/lab_pin.sym} 2970 -370 0 1 {name=l141 sig_type=std_logic lab=pa_x}
C {devices/lab_pin.sym} 2930 -400 0 0 {name=l142 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2970 -400 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2950 -250 0 0 {name=M30
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 2970 -280 0 1 {name=l144 sig_type=std_logic lab=pa_x}
C {devices/lab_pin.sym} 2970 -220 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2930 -250 0 0 {name=l146 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2970 -250 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -600 0 0 {name=M31
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 3320 -570 0 1 {name=l148 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 3320 -630 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3280 -600 0 0 {name=l150 sig_type=std_logic lab=pab}
C {devices/lab_pin.sym} 3320 -600 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -400 0 0 {name=M32
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 3320 -430 0 1 {name=l152 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 3320 -370 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3280 -400 0 0 {name=l154 sig_type=std_logic lab=pab}
C {devices/lab_pin.sym} 3320 -400 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -750 0 0 {name=M33
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 3520 -720 0 1 {name=l156 sig_type=std_logic lab=pbe_x}
C {devices/lab_pin.sym} 3520 -780 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3480 -750 0 0 {name=l158 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3520 -750 0 1 {name=l159 sig_type=std_logic lab=VDD}
T {series pair drives 150 ff} 3540 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -600 0 0 {name=M34
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 3520 -570 0 1 {name=l160 sig_type=std_logic lab=PBE}
C {devices/lab_pin.sym} 3520 -630 0 1 {name=l161 sig_type=std_logic lab=pbe_x}
C {devices/lab_pin.sym} 3480 -600 0 0 {name=l162 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 3520 -600 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -400 0 0 {name=M35
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 3520 -430 0 1 {name=l164 sig_type=std_logic lab=PBE}
C {devices/lab_pin.sym} 3520 -370 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3480 -400 0 0 {name=l166 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 3520 -400 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3660 -400 0 0 {name=M36
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 3680 -430 0 1 {name=l168 sig_type=std_logic lab=PBE}
C {devices/lab_pin.sym} 3680 -370 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3640 -400 0 0 {name=l170 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3680 -400 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -750 0 0 {name=M37
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 3920 -720 0 1 {name=l172 sig_type=std_logic lab=pb_x}
C {devices/lab_pin.sym} 3920 -780 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3880 -750 0 0 {name=l174 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 3920 -750 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -600 0 0 {name=M38
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 3920 -570 0 1 {name=l176 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 3920 -630 0 1 {name=l177 sig_type=std_logic lab=pb_x}
C {devices/lab_pin.sym} 3880 -600 0 0 {name=l178 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3920 -600 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -400 0 0 {name=M39
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 3920 -430 0 1 {name=l180 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 3920 -370 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3880 -400 0 0 {name=l182 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 3920 -400 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4060 -400 0 0 {name=M40
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 4080 -430 0 1 {name=l184 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 4080 -370 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4040 -400 0 0 {name=l186 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 4080 -400 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -900 0 0 {name=M41
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 4320 -870 0 1 {name=l188 sig_type=std_logic lab=eq_x2}
C {devices/lab_pin.sym} 4320 -930 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4280 -900 0 0 {name=l190 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 4320 -900 0 1 {name=l191 sig_type=std_logic lab=VDD}
T {drives 10 ff equaliser gate} 4340 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -750 0 0 {name=M42
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 4320 -720 0 1 {name=l192 sig_type=std_logic lab=eq_x1}
C {devices/lab_pin.sym} 4320 -780 0 1 {name=l193 sig_type=std_logic lab=eq_x2}
C {devices/lab_pin.sym} 4280 -750 0 0 {name=l194 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 4320 -750 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -600 0 0 {name=M43
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 4320 -570 0 1 {name=l196 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 4320 -630 0 1 {name=l197 sig_type=std_logic lab=eq_x1}
C {devices/lab_pin.sym} 4280 -600 0 0 {name=l198 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 4320 -600 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -400 0 0 {name=M44
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 4320 -430 0 1 {name=l200 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 4320 -370 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4280 -400 0 0 {name=l202 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 4320 -400 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4460 -400 0 0 {name=M45
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 4480 -430 0 1 {name=l204 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 4480 -370 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4440 -400 0 0 {name=l206 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 4480 -400 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4620 -400 0 0 {name=M46
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 4640 -430 0 1 {name=l208 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 4640 -370 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4600 -400 0 0 {name=l210 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 4640 -400 0 1 {name=l211 sig_type=std_logic lab=VSS}
