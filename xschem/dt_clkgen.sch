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
T {clock buffers} 0 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -570 0 1 {name=l1 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {strobe load is about 20 ff} 40 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=l5 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum, limits crowbar on clk edge} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M3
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
C {devices/lab_pin.sym} 420 -570 0 1 {name=l9 sig_type=std_logic lab=clk_buf}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l11 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {minimum, the line is 2 megohm} 440 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M4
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
C {devices/lab_pin.sym} 420 -430 0 1 {name=l13 sig_type=std_logic lab=clk_buf}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l15 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {minimum, the line is 2 megohm} 440 -360 0 0 0.2 0.2 {}
T {delay line} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 40 -150 0 0 {name=R1
W=0.35
L=235
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 -180 0 0 {name=l17 sig_type=std_logic lab=clk_buf}
C {devices/lab_pin.sym} 40 -120 0 1 {name=l18 sig_type=std_logic lab=line1}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {2350 um sets both gaps} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 -150 0 0 {name=R2
W=0.35
L=235
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 -180 0 0 {name=l20 sig_type=std_logic lab=line1}
C {devices/lab_pin.sym} 240 -120 0 1 {name=l21 sig_type=std_logic lab=line2}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 -150 0 0 {name=R3
W=0.35
L=235
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 440 -180 0 0 {name=l23 sig_type=std_logic lab=line2}
C {devices/lab_pin.sym} 440 -120 0 1 {name=l24 sig_type=std_logic lab=line3}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 -150 0 0 {name=R4
W=0.35
L=235
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 -180 0 0 {name=l26 sig_type=std_logic lab=line3}
C {devices/lab_pin.sym} 640 -120 0 1 {name=l27 sig_type=std_logic lab=line4}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 -150 0 0 {name=R5
W=0.35
L=235
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 -180 0 0 {name=l29 sig_type=std_logic lab=line4}
C {devices/lab_pin.sym} 840 -120 0 1 {name=l30 sig_type=std_logic lab=line5}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 -150 0 0 {name=R6
W=0.35
L=235
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 -180 0 0 {name=l32 sig_type=std_logic lab=line5}
C {devices/lab_pin.sym} 1040 -120 0 1 {name=l33 sig_type=std_logic lab=line6}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1240 -150 0 0 {name=R7
W=0.35
L=235
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 -180 0 0 {name=l35 sig_type=std_logic lab=line6}
C {devices/lab_pin.sym} 1240 -120 0 1 {name=l36 sig_type=std_logic lab=line7}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1440 -150 0 0 {name=R8
W=0.35
L=235
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 -180 0 0 {name=l38 sig_type=std_logic lab=line7}
C {devices/lab_pin.sym} 1440 -120 0 1 {name=l39 sig_type=std_logic lab=line8}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1640 -150 0 0 {name=R9
W=0.35
L=235
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1640 -180 0 0 {name=l41 sig_type=std_logic lab=line8}
C {devices/lab_pin.sym} 1640 -120 0 1 {name=l42 sig_type=std_logic lab=line9}
C {devices/lab_pin.sym} 1620 -150 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1840 -150 0 0 {name=R10
W=0.35
L=235
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1840 -180 0 0 {name=l44 sig_type=std_logic lab=line9}
C {devices/lab_pin.sym} 1840 -120 0 1 {name=l45 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1820 -150 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {late clock sense} 800 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M5
L=2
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
C {devices/lab_pin.sym} 820 -570 0 1 {name=l47 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l49 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {long, limits crowbar on the ramp} 840 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=M6
L=7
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
C {devices/lab_pin.sym} 820 -430 0 1 {name=l51 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l53 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {low threshold stretches the fall gap} 840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=M7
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
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l55 sig_type=std_logic lab=late_buf}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l57 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {sharpens the late clock} 1240 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=M8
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
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l59 sig_type=std_logic lab=late_buf}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l61 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {sharpens the late clock} 1240 -360 0 0 0.2 0.2 {}
T {early phases} 1600 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=M9
L=0.15
W=0.7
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
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l63 sig_type=std_logic lab=pae_mid}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l65 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {series pull-up, 150 ff line} 1640 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -560 0 0 {name=M10
L=0.15
W=0.7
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
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l67 sig_type=std_logic lab=PAE}
C {devices/lab_pin.sym} 1620 -590 0 1 {name=l68 sig_type=std_logic lab=pae_mid}
C {devices/lab_pin.sym} 1580 -560 0 0 {name=l69 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 1620 -560 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {same as its series partner} 1640 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=M11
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
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l71 sig_type=std_logic lab=PAE}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l73 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {fast pull-down opens top plates} 1640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -400 0 0 {name=M12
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
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l75 sig_type=std_logic lab=PAE}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l77 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {same as its pair} 2040 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -700 0 0 {name=M13
L=0.15
W=0.7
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
C {devices/lab_pin.sym} 2420 -670 0 1 {name=l79 sig_type=std_logic lab=pbe_mid}
C {devices/lab_pin.sym} 2420 -730 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l81 sig_type=std_logic lab=clk_buf}
C {devices/lab_pin.sym} 2420 -700 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {series pull-up, 150 ff line} 2440 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -560 0 0 {name=M14
L=0.15
W=0.7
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
C {devices/lab_pin.sym} 2420 -530 0 1 {name=l83 sig_type=std_logic lab=PBE}
C {devices/lab_pin.sym} 2420 -590 0 1 {name=l84 sig_type=std_logic lab=pbe_mid}
C {devices/lab_pin.sym} 2380 -560 0 0 {name=l85 sig_type=std_logic lab=late_buf}
C {devices/lab_pin.sym} 2420 -560 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {same as its series partner} 2440 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=M15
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
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l87 sig_type=std_logic lab=PBE}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l89 sig_type=std_logic lab=clk_buf}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {fast pull-down opens top plates} 2440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -400 0 0 {name=M16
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
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l91 sig_type=std_logic lab=PBE}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l93 sig_type=std_logic lab=late_buf}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {same as its pair} 2840 -360 0 0 0.2 0.2 {}
T {bottom-plate phases and eq} 3200 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2440 -150 0 0 {name=R11
W=0.35
L=325
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2440 -180 0 0 {name=l95 sig_type=std_logic lab=PAE}
C {devices/lab_pin.sym} 2440 -120 0 1 {name=l96 sig_type=std_logic lab=delay_a1}
C {devices/lab_pin.sym} 2420 -150 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {650 um from pae sets pa delay} 2460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2640 -150 0 0 {name=R12
W=0.35
L=325
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2640 -180 0 0 {name=l98 sig_type=std_logic lab=delay_a1}
C {devices/lab_pin.sym} 2640 -120 0 1 {name=l99 sig_type=std_logic lab=delay_a}
C {devices/lab_pin.sym} 2620 -150 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3040 -150 0 0 {name=R13
W=0.35
L=225
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3040 -180 0 0 {name=l101 sig_type=std_logic lab=PBE}
C {devices/lab_pin.sym} 3040 -120 0 1 {name=l102 sig_type=std_logic lab=delay_b1}
C {devices/lab_pin.sym} 3020 -150 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {450 um from pbe sets pb delay} 3060 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3240 -150 0 0 {name=R14
W=0.35
L=225
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3240 -180 0 0 {name=l104 sig_type=std_logic lab=delay_b1}
C {devices/lab_pin.sym} 3240 -120 0 1 {name=l105 sig_type=std_logic lab=delay_b}
C {devices/lab_pin.sym} 3220 -150 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -600 0 0 {name=M17
L=1.5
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
C {devices/lab_pin.sym} 3220 -570 0 1 {name=l107 sig_type=std_logic lab=pa_b}
C {devices/lab_pin.sym} 3220 -630 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3180 -600 0 0 {name=l109 sig_type=std_logic lab=delay_a}
C {devices/lab_pin.sym} 3220 -600 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {lvt pull-up raises threshold} 3240 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -400 0 0 {name=M18
L=5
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
C {devices/lab_pin.sym} 3220 -430 0 1 {name=l111 sig_type=std_logic lab=pa_b}
C {devices/lab_pin.sym} 3220 -370 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l113 sig_type=std_logic lab=delay_a}
C {devices/lab_pin.sym} 3220 -400 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {weak, delays the pa rise} 3240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -600 0 0 {name=M19
L=0.15
W=0.7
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
C {devices/lab_pin.sym} 3620 -570 0 1 {name=l115 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 3620 -630 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 -600 0 0 {name=l117 sig_type=std_logic lab=pa_b}
C {devices/lab_pin.sym} 3620 -600 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {drives the 150 ff line} 3640 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -400 0 0 {name=M20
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
C {devices/lab_pin.sym} 3620 -430 0 1 {name=l119 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 3620 -370 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=l121 sig_type=std_logic lab=pa_b}
C {devices/lab_pin.sym} 3620 -400 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {drives the 150 ff line} 3640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -600 0 0 {name=M21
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4020 -570 0 1 {name=l123 sig_type=std_logic lab=pb_b}
C {devices/lab_pin.sym} 4020 -630 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3980 -600 0 0 {name=l125 sig_type=std_logic lab=delay_b}
C {devices/lab_pin.sym} 4020 -600 0 1 {name=l126 sig_type=std_logic lab=VDD}
T {weak, delays the pb fall} 4040 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -400 0 0 {name=M22
L=1.5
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
C {devices/lab_pin.sym} 4020 -430 0 1 {name=l127 sig_type=std_logic lab=pb_b}
C {devices/lab_pin.sym} 4020 -370 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3980 -400 0 0 {name=l129 sig_type=std_logic lab=delay_b}
C {devices/lab_pin.sym} 4020 -400 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {stronger pull-down lowers threshold} 4040 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -600 0 0 {name=M23
L=0.15
W=0.7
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
C {devices/lab_pin.sym} 4420 -570 0 1 {name=l131 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 4420 -630 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4380 -600 0 0 {name=l133 sig_type=std_logic lab=pb_b}
C {devices/lab_pin.sym} 4420 -600 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {drives the 150 ff line} 4440 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -400 0 0 {name=M24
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
C {devices/lab_pin.sym} 4420 -430 0 1 {name=l135 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 4420 -370 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4380 -400 0 0 {name=l137 sig_type=std_logic lab=pb_b}
C {devices/lab_pin.sym} 4420 -400 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {drives the 150 ff line} 4440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -700 0 0 {name=M25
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
C {devices/lab_pin.sym} 4820 -670 0 1 {name=l139 sig_type=std_logic lab=eq_mid}
C {devices/lab_pin.sym} 4820 -730 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4780 -700 0 0 {name=l141 sig_type=std_logic lab=clk_buf}
C {devices/lab_pin.sym} 4820 -700 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {small, eq load is about 10 ff} 4840 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -560 0 0 {name=M26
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
C {devices/lab_pin.sym} 4820 -530 0 1 {name=l143 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 4820 -590 0 1 {name=l144 sig_type=std_logic lab=eq_mid}
C {devices/lab_pin.sym} 4780 -560 0 0 {name=l145 sig_type=std_logic lab=pb_b}
C {devices/lab_pin.sym} 4820 -560 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {same as its series partner} 4840 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -400 0 0 {name=M27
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
C {devices/lab_pin.sym} 4820 -430 0 1 {name=l147 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 4820 -370 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4780 -400 0 0 {name=l149 sig_type=std_logic lab=clk_buf}
C {devices/lab_pin.sym} 4820 -400 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {eq falls with the clock} 4840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -400 0 0 {name=M28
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
C {devices/lab_pin.sym} 5220 -430 0 1 {name=l151 sig_type=std_logic lab=EQ}
C {devices/lab_pin.sym} 5220 -370 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5180 -400 0 0 {name=l153 sig_type=std_logic lab=pb_b}
C {devices/lab_pin.sym} 5220 -400 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {same as its pair} 5240 -360 0 0 0.2 0.2 {}
