.include $ROOT/netlist/deltatherm.spice
.include $ROOT/netlist/wireloads.spice
.include $ROOT/netlist/dt_ctrl_cosim.spice
.model dt_logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/dt_logic"] delay=1n

* chgtol is in coulombs: 1e-13 is 100 fC, ten times the default. In the sensor run at tt, 27 C
* (extracted core, 256 cycles) it gave the same 256 bits as 1e-14, with V2P - V2N within 0.17 uV
* at every decision and half the time points. At 1e-12 the fifth decision changed. Device bypass
* is not used: it shifted V2P - V2N by 45 uV.
.option klu chgtol=1e-13

* supply, clock and reset through real source impedance
* RST_N starts high and falls at 1 us, so the asynchronous reset sees an edge as on a chip. It is
* released in the middle of phase A, because the logic has registers on both clock edges.
vdd vdd 0 {vdd}
vclk clk_drive 0 pulse(0 {vdd} 2.5u 5n 5n 4.995u 10u)
xrclk clk_drive clk 0 sky130_fd_pr__res_high_po_0p35 l=10.8
vrst rst_drive 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 15u 0 15.005u {vdd})
xrrst rst_drive rst_n 0 sky130_fd_pr__res_high_po_0p35 l=10.8
xrstart start 0 0 sky130_fd_pr__res_high_po_0p35 l=10.8

xdut vdd 0 clk rst_n start bs
+ code20 code19 code18 code17 code16 code15 code14 code13 code12 code11 code10
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 busy done deltatherm

* decimator input as the load on BS
xbsp bs_load bs vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbsn bs_load bs 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
