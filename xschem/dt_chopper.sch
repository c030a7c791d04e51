v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -960 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -920 0 0 {name=p3 lab=CHOP}
C {devices/ipin.sym} 40 -880 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} 40 -840 0 0 {name=p5 lab=INN}
C {devices/opin.sym} 40 -800 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} 40 -760 0 0 {name=p7 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 300 -800 0 0 {name=MSPP
W=0.42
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
C {devices/lab_pin.sym} 320 -830 0 1 {name=l1 lab=INP}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l2 lab=OUTP}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l3 lab=CHOPB}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 -800 0 0 {name=MSNN
W=0.42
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
C {devices/lab_pin.sym} 580 -830 0 1 {name=l5 lab=INN}
C {devices/lab_pin.sym} 580 -770 0 1 {name=l6 lab=OUTN}
C {devices/lab_pin.sym} 540 -800 0 0 {name=l7 lab=CHOPB}
C {devices/lab_pin.sym} 580 -800 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 -800 0 0 {name=MSPN
W=0.42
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
C {devices/lab_pin.sym} 840 -830 0 1 {name=l9 lab=INP}
C {devices/lab_pin.sym} 840 -770 0 1 {name=l10 lab=OUTN}
C {devices/lab_pin.sym} 800 -800 0 0 {name=l11 lab=CHOP}
C {devices/lab_pin.sym} 840 -800 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -800 0 0 {name=MSNP
W=0.42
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
C {devices/lab_pin.sym} 1100 -830 0 1 {name=l13 lab=INN}
C {devices/lab_pin.sym} 1100 -770 0 1 {name=l14 lab=OUTP}
C {devices/lab_pin.sym} 1060 -800 0 0 {name=l15 lab=CHOP}
C {devices/lab_pin.sym} 1100 -800 0 1 {name=l16 lab=VSS}
T {minimum switches, gate load only} 300 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -550 0 0 {name=MIP
W=0.84
L=0.15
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
C {devices/lab_pin.sym} 320 -580 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l18 lab=CHOPB}
C {devices/lab_pin.sym} 280 -550 0 0 {name=l19 lab=CHOP}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 -550 0 0 {name=MIN
W=0.84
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
C {devices/lab_pin.sym} 580 -580 0 1 {name=l21 lab=CHOPB}
C {devices/lab_pin.sym} 580 -520 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 540 -550 0 0 {name=l23 lab=CHOP}
C {devices/lab_pin.sym} 580 -550 0 1 {name=l24 lab=VSS}
