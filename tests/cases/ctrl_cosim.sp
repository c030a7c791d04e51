* dt_ctrl and dt_decim in ngspice through d_cosim, driven by dt_clkgen, 40 cycles
* run from the project root, which d_cosim takes its sim_args from
* run it where a .spiceinit sets ngbehavior=hsa, as the kit expects. Without it the
* kit's MOS cards read differently and the clkgen gaps come out about 45 % longer.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/dt_clkgen.spice
.include ../../netlist/dt_ctrl_cosim.spice
.model dt_logic_model d_cosim simulation="ivlng" sim_args=["build/dt_logic"] delay=1n
.param vdd=1.8
.temp 27
.option reltol=1e-4

Vdd VDD 0 {vdd}
Vss VSS 0 0

* clock, reset and start through kit resistors
Vclk clk_src 0 PULSE(0 {vdd} 5u 5n 5n 4.995u 10u)
Xrclk clk_src CLK VSS sky130_fd_pr__res_high_po W=0.69 L=20 mult=1 m=1
Vrst rst_src 0 PWL(0 0 12.5000u 0 12.5050u {vdd})
Xrrst rst_src RST_N VSS sky130_fd_pr__res_high_po W=0.69 L=20 mult=1 m=1
Vstart start_src 0 PWL(0 0 202.5000u 0 202.5050u {vdd} 222.5000u {vdd} 222.5050u 0)
Xrstart start_src START VSS sky130_fd_pr__res_high_po W=0.69 L=20 mult=1 m=1

* decisions 30 ns after each clock fall, through a kit inverter
Vq q_src 0
+ PWL(0 {vdd} 10.0300u {vdd} 10.0350u 0 30.0300u 0 30.0350u {vdd} 40.0300u {vdd} 40.0350u 0 
+ 50.0300u 0 50.0350u {vdd} 60.0300u {vdd} 60.0350u 0 80.0300u 0 80.0350u {vdd} 200.0300u {vdd} 
+ 200.0350u 0 210.0300u 0 210.0350u {vdd} 220.0300u {vdd} 220.0350u 0 230.0300u 0 230.0350u {vdd} 
+ 240.0300u {vdd} 240.0350u 0 300.0300u 0 300.0350u {vdd} 320.0300u {vdd} 320.0350u 0 330.0300u 0 
+ 330.0350u {vdd} 340.0300u {vdd} 340.0350u 0 370.0300u 0 370.0350u {vdd} 380.0300u {vdd} 
+ 380.0350u 0 400.0300u 0 400.0350u {vdd})
XMqp Q q_src VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
XMqn Q q_src VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1

Xclkgen VDD VSS CLK PA PAE PB PBE STROBE EQ dt_clkgen
Xlogic VDD VSS CLK RST_N START Q SELP SELN dem5 dem4 dem3 dem2 dem1 dem0 SWAP DITHER FRST BS
+ code20 code19 code18 code17 code16 code15 code14 code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 BUSY DONE dt_logic_analog

* phase loads
Xcpa PA VSS sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
Xcpae PAE VSS sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
Xcpb PB VSS sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
Xcpbe PBE VSS sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
Xcstrobe STROBE VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
Xceq EQ VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

* switch gate loads, about 200 fF each
Xcselp SELP VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
Xcseln SELN VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
Xcdem5 dem5 VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
Xcdem4 dem4 VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
Xcdem3 dem3 VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
Xcdem2 dem2 VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
Xcdem1 dem1 VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
Xcdem0 dem0 VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
Xcswap SWAP VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
Xcdither DITHER VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
Xcfrst FRST VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
Xcbs BS VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1

.control
set num_threads=1
save CLK Q PB PBE SELP SELN dem0 dem1 dem2 dem3 dem4 dem5 SWAP DITHER FRST BS
tran 10n 402u 0 100n
wrdata build/ctrl_cosim.txt v(CLK) v(Q) v(PB) v(PBE) v(SELP) v(SELN) v(dem0) v(dem1) v(dem2) v(dem3) v(dem4) v(dem5) v(SWAP) v(DITHER) v(FRST) v(BS)
rusage all
.endc
.end
