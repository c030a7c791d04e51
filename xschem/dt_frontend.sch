v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p2 lab=PBIAS}
C {devices/ipin.sym} -300 120 0 0 {name=p3 lab=DEM[5]}
C {devices/ipin.sym} -300 160 0 0 {name=p4 lab=DEM[4]}
C {devices/ipin.sym} -300 200 0 0 {name=p5 lab=DEM[3]}
C {devices/ipin.sym} -300 240 0 0 {name=p6 lab=DEM[2]}
C {devices/ipin.sym} -300 280 0 0 {name=p7 lab=DEM[1]}
C {devices/ipin.sym} -300 320 0 0 {name=p8 lab=DEM[0]}
C {devices/ipin.sym} -300 360 0 0 {name=p9 lab=SWAP}
C {devices/opin.sym} -300 400 0 0 {name=p10 lab=VE1}
C {devices/opin.sym} -300 440 0 0 {name=p11 lab=VE5}
T {cascode bias} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP_SINKREF L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=NSINK}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PBIAS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {about 0.1 uA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN_SINKREF L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=NSINK}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=NSINK}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {local nmos reference} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=MN_SINK L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 170 0 1 {name=l9 lab=VCASP}
C {devices/lab_pin.sym} 230 200 0 0 {name=l10 lab=NSINK}
C {devices/lab_pin.sym} 270 230 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 270 200 0 1 {name=l12 lab=VSS}
T {pulls 0.1 uA through the stack} 190 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -200 0 0 {name=MP_CASREF1 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -170 0 1 {name=l13 lab=CASMID}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l14 lab=VCASP}
C {devices/lab_pin.sym} 270 -230 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 270 -200 0 1 {name=l16 lab=VDD}
T {stacked, sets unit vsd near 0.3 v} 190 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=MP_CASREF2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 30 0 1 {name=l17 lab=VCASP}
C {devices/lab_pin.sym} 230 0 0 0 {name=l18 lab=VCASP}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l19 lab=CASMID}
C {devices/lab_pin.sym} 270 0 0 1 {name=l20 lab=VDD}
T {units and steering} 600 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP_UNIT0 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l201 lab=UNIT0}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l202 lab=PBIAS}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l204 lab=VDD}
T {mirror unit, 0.4 uA} 540 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP_CAS0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l205 lab=CAS0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l206 lab=VCASP}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l207 lab=UNIT0}
C {devices/lab_pin.sym} 620 0 0 1 {name=l208 lab=VDD}
T {wide, low vsg for headroom} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MN_ONE0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l209 lab=CAS0}
C {devices/lab_pin.sym} 580 200 0 0 {name=l210 lab=DEM[0]}
C {devices/lab_pin.sym} 620 230 0 1 {name=l211 lab=ONE}
C {devices/lab_pin.sym} 620 200 0 1 {name=l212 lab=VSS}
T {lvt, on at ss -40 c} 540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MP_FIVE0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 1 {name=l213 lab=FIVE}
C {devices/lab_pin.sym} 580 400 0 0 {name=l214 lab=DEM[0]}
C {devices/lab_pin.sym} 620 370 0 1 {name=l215 lab=CAS0}
C {devices/lab_pin.sym} 620 400 0 1 {name=l216 lab=VDD}
T {narrow, less gate feedthrough} 540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 -200 0 0 {name=MP_UNIT1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -170 0 1 {name=l217 lab=UNIT1}
C {devices/lab_pin.sym} 830 -200 0 0 {name=l218 lab=PBIAS}
C {devices/lab_pin.sym} 870 -230 0 1 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 870 -200 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=MP_CAS1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 30 0 1 {name=l221 lab=CAS1}
C {devices/lab_pin.sym} 830 0 0 0 {name=l222 lab=VCASP}
C {devices/lab_pin.sym} 870 -30 0 1 {name=l223 lab=UNIT1}
C {devices/lab_pin.sym} 870 0 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 200 0 0 {name=MN_ONE1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 870 170 0 1 {name=l225 lab=CAS1}
C {devices/lab_pin.sym} 830 200 0 0 {name=l226 lab=DEM[1]}
C {devices/lab_pin.sym} 870 230 0 1 {name=l227 lab=ONE}
C {devices/lab_pin.sym} 870 200 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 850 400 0 0 {name=MP_FIVE1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 430 0 1 {name=l229 lab=FIVE}
C {devices/lab_pin.sym} 830 400 0 0 {name=l230 lab=DEM[1]}
C {devices/lab_pin.sym} 870 370 0 1 {name=l231 lab=CAS1}
C {devices/lab_pin.sym} 870 400 0 1 {name=l232 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MP_UNIT2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l233 lab=UNIT2}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l234 lab=PBIAS}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l236 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MP_CAS2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l237 lab=CAS2}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l238 lab=VCASP}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l239 lab=UNIT2}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l240 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 200 0 0 {name=MN_ONE2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l241 lab=CAS2}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l242 lab=DEM[2]}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l243 lab=ONE}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=MP_FIVE2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l245 lab=FIVE}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l246 lab=DEM[2]}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l247 lab=CAS2}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l248 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -200 0 0 {name=MP_UNIT3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -170 0 1 {name=l249 lab=UNIT3}
C {devices/lab_pin.sym} 1330 -200 0 0 {name=l250 lab=PBIAS}
C {devices/lab_pin.sym} 1370 -230 0 1 {name=l251 lab=VDD}
C {devices/lab_pin.sym} 1370 -200 0 1 {name=l252 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1350 0 0 0 {name=MP_CAS3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 30 0 1 {name=l253 lab=CAS3}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l254 lab=VCASP}
C {devices/lab_pin.sym} 1370 -30 0 1 {name=l255 lab=UNIT3}
C {devices/lab_pin.sym} 1370 0 0 1 {name=l256 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 200 0 0 {name=MN_ONE3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1370 170 0 1 {name=l257 lab=CAS3}
C {devices/lab_pin.sym} 1330 200 0 0 {name=l258 lab=DEM[3]}
C {devices/lab_pin.sym} 1370 230 0 1 {name=l259 lab=ONE}
C {devices/lab_pin.sym} 1370 200 0 1 {name=l260 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 400 0 0 {name=MP_FIVE3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 430 0 1 {name=l261 lab=FIVE}
C {devices/lab_pin.sym} 1330 400 0 0 {name=l262 lab=DEM[3]}
C {devices/lab_pin.sym} 1370 370 0 1 {name=l263 lab=CAS3}
C {devices/lab_pin.sym} 1370 400 0 1 {name=l264 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MP_UNIT4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l265 lab=UNIT4}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l266 lab=PBIAS}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l267 lab=VDD}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l268 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP_CAS4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l269 lab=CAS4}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l270 lab=VCASP}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l271 lab=UNIT4}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l272 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 0 {name=MN_ONE4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l273 lab=CAS4}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l274 lab=DEM[4]}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l275 lab=ONE}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MP_FIVE4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l277 lab=FIVE}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l278 lab=DEM[4]}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l279 lab=CAS4}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l280 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -200 0 0 {name=MP_UNIT5 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -170 0 1 {name=l281 lab=UNIT5}
C {devices/lab_pin.sym} 1830 -200 0 0 {name=l282 lab=PBIAS}
C {devices/lab_pin.sym} 1870 -230 0 1 {name=l283 lab=VDD}
C {devices/lab_pin.sym} 1870 -200 0 1 {name=l284 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1850 0 0 0 {name=MP_CAS5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 30 0 1 {name=l285 lab=CAS5}
C {devices/lab_pin.sym} 1830 0 0 0 {name=l286 lab=VCASP}
C {devices/lab_pin.sym} 1870 -30 0 1 {name=l287 lab=UNIT5}
C {devices/lab_pin.sym} 1870 0 0 1 {name=l288 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1850 200 0 0 {name=MN_ONE5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1870 170 0 1 {name=l289 lab=CAS5}
C {devices/lab_pin.sym} 1830 200 0 0 {name=l290 lab=DEM[5]}
C {devices/lab_pin.sym} 1870 230 0 1 {name=l291 lab=ONE}
C {devices/lab_pin.sym} 1870 200 0 1 {name=l292 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1850 400 0 0 {name=MP_FIVE5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1870 430 0 1 {name=l293 lab=FIVE}
C {devices/lab_pin.sym} 1830 400 0 0 {name=l294 lab=DEM[5]}
C {devices/lab_pin.sym} 1870 370 0 1 {name=l295 lab=CAS5}
C {devices/lab_pin.sym} 1870 400 0 1 {name=l296 lab=VDD}
T {bus to junction, swaps roles} 2200 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -200 0 0 {name=MN_ONEA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l297 lab=ONE}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l298 lab=SWAPN}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l299 lab=EA}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l300 lab=VSS}
T {lvt, on at ss -40 c} 2140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2450 -200 0 0 {name=MN_FIVEB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2470 -230 0 1 {name=l301 lab=FIVE}
C {devices/lab_pin.sym} 2430 -200 0 0 {name=l302 lab=SWAPN}
C {devices/lab_pin.sym} 2470 -170 0 1 {name=l303 lab=EB}
C {devices/lab_pin.sym} 2470 -200 0 1 {name=l304 lab=VSS}
T {wide, carries five units} 2390 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -200 0 0 {name=MN_ONEB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l305 lab=ONE}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l306 lab=SWAP}
C {devices/lab_pin.sym} 2720 -170 0 1 {name=l307 lab=EB}
C {devices/lab_pin.sym} 2720 -200 0 1 {name=l308 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2950 -200 0 0 {name=MN_FIVEA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2970 -230 0 1 {name=l309 lab=FIVE}
C {devices/lab_pin.sym} 2930 -200 0 0 {name=l310 lab=SWAP}
C {devices/lab_pin.sym} 2970 -170 0 1 {name=l311 lab=EA}
C {devices/lab_pin.sym} 2970 -200 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -200 0 0 {name=MP_SWAPINV L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -170 0 1 {name=l313 lab=SWAPN}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l314 lab=SWAP}
C {devices/lab_pin.sym} 3220 -230 0 1 {name=l315 lab=VDD}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=l316 lab=VDD}
T {minimum size, no static current} 3140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MN_SWAPINV L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l317 lab=SWAPN}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l318 lab=SWAP}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l320 lab=VSS}
T {junctions} 2200 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pnp_05v5.sym} 2200 200 0 0 {name=Q_A model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l321 lab=EA}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l322 lab=VSS}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l323 lab=VSS}
T {single unit while swap is 0} 2140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 2450 200 0 0 {name=Q_B model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2470 170 0 1 {name=l324 lab=EB}
C {devices/lab_pin.sym} 2430 200 0 0 {name=l325 lab=VSS}
C {devices/lab_pin.sym} 2470 230 0 1 {name=l326 lab=VSS}
T {five units while swap is 0} 2390 250 0 0 0.2 0.2 {}
T {output select} 2200 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 600 0 0 {name=MN_VE1A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l327 lab=EA}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l328 lab=SWAPN}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l329 lab=VE1}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l330 lab=VSS}
T {no dc current, no ir error} 2140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2450 600 0 0 {name=MN_VE1B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2470 570 0 1 {name=l331 lab=EB}
C {devices/lab_pin.sym} 2430 600 0 0 {name=l332 lab=SWAP}
C {devices/lab_pin.sym} 2470 630 0 1 {name=l333 lab=VE1}
C {devices/lab_pin.sym} 2470 600 0 1 {name=l334 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 600 0 0 {name=MN_VE5B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l335 lab=EB}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l336 lab=SWAPN}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l337 lab=VE5}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l338 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2950 600 0 0 {name=MN_VE5A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2970 570 0 1 {name=l339 lab=EA}
C {devices/lab_pin.sym} 2930 600 0 0 {name=l340 lab=SWAP}
C {devices/lab_pin.sym} 2970 630 0 1 {name=l341 lab=VE5}
C {devices/lab_pin.sym} 2970 600 0 1 {name=l342 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 850 0 0 {name=C_VE1 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {devices/lab_pin.sym} 2200 820 0 0 {name=l343 lab=VE1}
C {devices/lab_pin.sym} 2200 880 0 0 {name=l344 lab=VSS}
T {2 pf absorbs filter charge} 2140 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 850 0 0 {name=C_VE5 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {devices/lab_pin.sym} 2450 820 0 0 {name=l345 lab=VE5}
C {devices/lab_pin.sym} 2450 880 0 0 {name=l346 lab=VSS}
