v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -960 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -920 0 0 {name=p3 lab=PBIAS}
C {devices/ipin.sym} 40 -880 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} 40 -840 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} 40 -800 0 0 {name=p6 lab=EQ}
C {devices/opin.sym} 40 -760 0 0 {name=p7 lab=OUTP}
C {devices/opin.sym} 40 -720 0 0 {name=p8 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MT
W=20
L=4
nf=10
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
C {devices/lab_pin.sym} 320 -770 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l2 lab=PBIAS}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l4 lab=VDD}
T {ten bias units for the tail} 260 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -800 0 0 {name=M1
W=80
L=2
nf=8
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
C {devices/lab_pin.sym} 580 -770 0 1 {name=l5 lab=OUTN}
C {devices/lab_pin.sym} 540 -800 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 580 -830 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 580 -800 0 1 {name=l8 lab=VDD}
T {weak inversion, low flicker} 520 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -800 0 0 {name=M2
W=80
L=2
nf=8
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
C {devices/lab_pin.sym} 840 -770 0 1 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 800 -800 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 840 -830 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 840 -800 0 1 {name=l12 lab=VDD}
T {weak inversion, low flicker} 780 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 -800 0 0 {name=R1
W=0.35
L=238.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 -830 0 0 {name=l13 lab=OUTN}
C {devices/lab_pin.sym} 1080 -770 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1060 -800 0 0 {name=l15 lab=VSS}
T {sets common mode with sinks} 1040 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1340 -800 0 0 {name=R2
W=0.35
L=238.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1340 -830 0 0 {name=l16 lab=OUTP}
C {devices/lab_pin.sym} 1340 -770 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1320 -800 0 0 {name=l18 lab=VSS}
T {sets common mode with sinks} 1300 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -800 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {devices/lab_pin.sym} 1600 -830 0 0 {name=l19 lab=OUTP}
C {devices/lab_pin.sym} 1600 -770 0 0 {name=l20 lab=OUTN}
T {sets bandwidth with the latch load} 1560 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -600 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {devices/lab_pin.sym} 300 -630 0 0 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l22 lab=OUTP}
T {antiparallel for symmetry} 260 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -600 0 0 {name=MB
W=2
L=4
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
C {devices/lab_pin.sym} 580 -570 0 1 {name=l23 lab=NB}
C {devices/lab_pin.sym} 540 -600 0 0 {name=l24 lab=PBIAS}
C {devices/lab_pin.sym} 580 -630 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 580 -600 0 1 {name=l26 lab=VDD}
T {one bias unit for sinks} 520 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -600 0 0 {name=MD
W=4
L=16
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
C {devices/lab_pin.sym} 840 -630 0 1 {name=l27 lab=NB}
C {devices/lab_pin.sym} 800 -600 0 0 {name=l28 lab=NB}
C {devices/lab_pin.sym} 840 -570 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 840 -600 0 1 {name=l30 lab=VSS}
T {long, keeps sink flicker low} 780 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -600 0 0 {name=MS1
W=4
L=16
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
C {devices/lab_pin.sym} 1100 -630 0 1 {name=l31 lab=OUTN}
C {devices/lab_pin.sym} 1060 -600 0 0 {name=l32 lab=NB}
C {devices/lab_pin.sym} 1100 -570 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1100 -600 0 1 {name=l34 lab=VSS}
T {sink raises gain at cold} 1040 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -600 0 0 {name=MS2
W=4
L=16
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
C {devices/lab_pin.sym} 1360 -630 0 1 {name=l35 lab=OUTP}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l36 lab=NB}
C {devices/lab_pin.sym} 1360 -570 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1360 -600 0 1 {name=l38 lab=VSS}
T {sink raises gain at cold} 1300 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -600 0 0 {name=ME
W=2
L=0.15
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
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l39 lab=OUTP}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l40 lab=EQ}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l41 lab=OUTN}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l42 lab=VSS}
T {low on-resistance equaliser} 1560 -555 0 0 0.2 0.2 {}
