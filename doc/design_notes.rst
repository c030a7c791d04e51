Design notes
============

Each entry is a design failure met while building the sensor, with its cause and the fix now in the design.

Loop filter and loop design
---------------------------

Dither far larger than the ripple
   Cause: the first dither capacitor was switched between VCM and VSS, so one unit moved the comparator node by about 20 mV, some 20 times the cycle ripple, and the reading scattered by several degrees. Fix: the dither unit's bottom plate moves between VE1 and VE5, so each step is one unit times ΔVBE (about 0.8 mV at V2P − V2N) and scales with temperature like the ripple.

Bottom-plate switches open at ss, −40 C
   Cause: the transmission gates that move the bottom plates between VE1 and VE5 were minimum standard-threshold devices. At ss, −40 C and 1.62 V the emitters sit near 0.8 V, where neither device conducts well (4 MΩ), so the PTAT packet fell short and the whole-circuit run read −68.8 C at −40 C (an error of −28.8 C). Fix: the PMOS half of every such gate is pfet_01v8_lvt, W = 0.84 um, L = 0.35 um (136 kΩ at that corner, and under 1 pA off); the loop filter alone then followed the loop model within 0.5 % at ss, −40 C.

Comparator node with no zero
   Cause: with CR2 sharing straight into the comparator node and nothing else on it, the filter had two real poles and no zero, and the loop ran in long limit cycles (runs of 13 equal bits and 70 mV at the comparator in the loop model). Fix: the comparator node C2 is kept apart from a memory capacitor CZ, which shares with C2 in phase B. The comparator then sees a weighted sum of V1 and the slow CZ state, the switched-capacitor form of the series RC zero in Sen's passive filter (Design of Sampling Mixer and A/D Converter for High IF Digitization, sections 4.2 and 4.4.1).

Transient step limited by the print step
   Cause: a transient given as ``tran 5n 90u`` limits ngspice's largest step to 5 ns, which gave 2000 time points a cycle and 0.7 s of CPU a cycle for the loop filter alone. Fix: every transient gives its largest step explicitly (200 ns to 500 ns); the source edges and the digital events set the break points, and the loop filter's sampled values moved by less than 0.01 %.

PMOS pins in label-style schematics
   Cause: the kit's pfet_01v8 symbol has its drain at the bottom pin and its source at the top, the reverse of nfet_01v8, so labels placed by the nfet's pin offsets swapped drain and source of every PMOS. Fix: PMOS labels follow the symbol's own pin offsets, and each netlist is read back after ``make netlist``.

Bias and front end
------------------

BSIM4 check on a long narrow PMOS
   Cause: pfet_01v8 with W = 0.42 um and L = 20 um fails the model's parameter check at ss (negative Pclm) and stops the run. Fix: the front end's cascode-bias diode is two stacked W = 1 um, L = 20 um devices.

Narrow mirrors off their ratio
   Cause: mirrors made narrower than the unit (W = 1 um and 0.5 um at L = 4 um) carried 0.32 uA and 0.25 uA in place of 0.2 uA and 0.1 uA, from the narrow-width threshold shift. Fix: fractional mirrors keep W = 2 um and lengthen to L = 8 um or 16 um.

Front-end unit near the edge of saturation
   Cause: with a single reference diode and a W = 2 um, L = 1 um cascode, the unit had only 0.05 V beyond saturation at ss, −40 C and 1.62 V. Fix: a stacked reference and a W = 4 um, L = 0.5 um cascode leave at least 0.12 V at every corner.

Bias current over budget
   Cause: a 1:1 beta multiplier plus the NBIAS reference and the VCM branch came to more than 1.2 uA. Fix: the left core branch runs at half current and the degenerated device has 16 fingers, so the current-density ratio stays 8 and the block draws 1.10 uA at tt, 27 C (0.89 uA once the unused NBIAS branch was removed).

Slow VCM after a fast ramp
   Cause: the VCM node's 7 pF charged through 0.1 uA took 74 us after a 10 us supply ramp at ss, −40 C. Fix: a precharge device gated by the start-up node lifts VCM while the start-up circuit is active, which brings this to 15 us.

Start-up that never re-armed
   Cause: the start-up node was charged to VDD by the core's own current after the first start and nothing discharged it, so after a 30 us dip of VDD to 0.3 V or 0.5 V at ss, −40 C the unit current stayed at 5 nA and 0.2 nA, and a dip to 0 V restarted only 84 us after the supply was back. Fix: a long low-threshold sink (W = 0.42 um, L = 16 um) with its gate on VCM pulls the start-up node down while VCM holds its charge on the loop filter's 26 pF. It costs 2 nA to 4 nA once the core runs. The startup bench then dipped the supply to 0, 0.3, 0.5, 0.7, 0.9 and 1.1 V for 30 us and restarted within 26.4 us at every corner (schematic, ss, −40 C worst). Dips held longer were not covered (next entry).

Start-up disarmed by a long dip
   Cause: a dip to 0.86 V to 0.92 V held 1 ms at ss, −40 C starves the core, and VCM, which nothing feeds then, sagged from 0.47 V to 0.33 V. The VCM-gated sink fell from 2 nA to 15 pA, so the start-up node followed the supply down and stayed there. When the supply came back, the 3.2 pF on PBIAS lifted PBIAS with it (0.70 V against 0.398 V settled), the core restarted from under 1 nA, and the start-up device, with only the 0.7 V between the supply and the dip on its gate, added 0.25 nA. The bias took 73.4 us to settle after the dip to 0.88 V, 55.8 us at 0.90 V and 38.7 us at tt, −40 C (startup bench with 1 ms dips), and 56.2 us with the real blocks as loads (a run outside CI). The bench's dips had been held 30 us only. Fix: MN_STARVE (nfet_01v8_lvt, W = L = 1 um) from the start-up node to PBIAS, gated by NCORE, in the place of the VCM-gated sink. A starved core holds PBIAS at VSS while NCORE stays 0.3 V to 0.55 V up, so the start-up node sits on PBIAS for as long as the dip lasts and the start-up device has the whole supply when it returns, whatever VCM did. In operation NCORE is at most 0.16 V above PBIAS (ss, −40 C, 1.62 V), and the device carries femtoamperes. The held dips now restart within 6.4 us and the worst of the bench is the 10 us ramp at ss, −40 C, 14.4 us (schematic, every corner). With MN_STARVE in, the sink acted only on a core stopped with the supply up, which it restarted after 77 us to 308 us at ff, 85 C, tt, 27 C and ss, 85 C and not at all at ss, −40 C (runs outside CI, PBIAS pulled to VDD for 5 us); without it such a core stays off at every corner, and the 2 nA to 4 nA that the sink drew are saved. Taking its place also keeps the number of devices ahead of the front end, and so the mismatch draws of every later device: with MN_STARVE added after the start-up capacitor instead, the ss, seed 1 die's front end left saturation at −42 C (VE1 0.8 mV low in the state with SWAP and DEM[1] high, whether MN_STARVE was on or held off), and the model bench stopped on its check that VE5 − VE1 rises. The front end's headroom at the cold end under mismatch is therefore thinner on some dies than the signed-off seeds show. Tried first, in runs outside CI: a low-threshold start-up device alone, which still let go at a few nA and took 26 us after a dip to 0.94 V held 1 ms, and a latch on the start-up node, which either never let go or, with a sense device matched to the reference, no longer set at 0.90 V (50.9 us). MN_STARVE conducts backwards from PBIAS into the start-up node during a fast ramp, which raises that node by about 0.13 V and slows the 10 us ramp at ss, −40 C from 8.0 us to 14.4 us. A 7 um × 7 um start-up capacitor brought the ramp back to 9.9 us but, with the sink still in, left a core stopped with the supply up without a restart at tt, 27 C and ss, 85 C, so the 5 um × 5 um capacitor stays.

Precharge of VCM held the start-up on
   Cause: the VCM precharge device gated by the start-up node fought the new VCM-gated sink, and a dip to 0.7 V took 78.6 us to recover. Fix: the precharge is removed and VCM gets a lift of its own (below).

Supply dependence of the core pair
   Cause: drain-induced threshold shift in the L = 1 um core pair raised the unit current by 4.3 % from 1.62 V to 1.98 V at ss, −40 C. A longer pair did not help in weak inversion in this kit (L = 2 um gave 3.0 %, L = 4 um 4.6 %). Fix: a low-threshold self-cascode of the same width (L = 0.5 um) above each core NMOS holds their drains; the unit current now moves 0.29 % to 0.43 % over the supply range.

Slow VCM on the filter's load
   Cause: with the loop filter's 26.2 pF on VCM, which the startup bench now carries, 0.1 uA took 186 us to settle it. Fix: a small comparator against a 0.1 uA reference drives a lift of about 1 uA into VCM until it is about 12 mV below its final value; VCM settles within 36 us at ss, −40 C.

Gate-charge kick into PBIAS
   Cause: long PBIAS-gated devices whose drains swung to VDD (W = 2 um, L = 16 um) moved every unit current by 2 % to 3 % when the lift switched off, and the fast ramp took 23 us in place of 8 us. Fix: the sense node of the VCM comparator is clamped and the lift gate has its own pull-up with its gate on VSS.

Sense device too strong at low current
   Cause: a W = 0.42 um start-up sense device carried 1.4 units' worth of current at 0.5 nA in deep weak inversion, so the start-up let go too early during a dip to 0.9 V, which took 29.5 us. Fix: W = 1 um, L = 16 um, which brings the case to 18 us.

Stronger start-up parts made dips slower
   Cause: a 10 um × 10 um start-up capacitor took 70 us after a dip, and 0.4 uA in the VCM diode let VCM, and so the re-arming sink, decay faster during a dip (39 us). Fix: 5 um × 5 um and 0.2 uA.

Save list lost across reset
   Cause: ngspice drops a ``save`` list given inside .control at ``reset``, so the second ramp of the startup bench read back a single value and its measure failed. Fix: the bench uses a ``.save`` card.

PMOS output select with its body on VDD
   Cause: the VE1/VE5 select devices were PMOS gated by SWAP; body effect raised their threshold to about the emitter voltage, so VE1 never settled at tt, 27 C (it moved 5 mV between DEM states) and took 5 to 8 us at ff, 85 C. Fix: low-threshold NMOS select devices and one SWAP inverter shared by all units.

PMOS steering into the junctions
   Cause: PMOS switches between the current buses and the pnp emitters need their source near 1.1 V at ss, −40 C and 1.62 V, which pushed the units out of saturation (unit current a tenth of its value, ΔVBE 63 mV in place of 33 mV). Fix: all four bus-to-junction switches are low-threshold NMOS gated by SWAP and its complement.

Gate charge of shared steering gates
   Cause: in the leaner front end both steering switches of a unit share the DEM line, so their overlap charge adds; at W = 1 um the cascode drain jumped about 200 mV on each DEM edge and the cascode current dipped by 4 %. Fix: W = 0.42 um switches bring the jump to 100 to 130 mV and the dip to 2 %, and the unit current stays within 0.02 % of its DC value.

Preamplifier and latch
----------------------

Gain short at −40 C with plain resistor loads
   Cause: pfet_01v8_lvt has a subthreshold slope factor of about 1.9 and the output common mode is near 0.29 V at −40 C, so resistor loads alone gave a gain of 5.6 to 5.9 against the floor of 6. Fix: two NMOS sinks (W = 4 um, L = 16 um, 0.4 uA each from one more PBIAS unit) carry a fifth of each load current and the loads are 238.5 um long; the gain is 7.2 to 8.8 at every corner.

Tail headroom with a standard-threshold pair
   Cause: a pfet_01v8 input pair left 0.11 to 0.15 V across the tail at ss, −40 C and 1.62 V. Fix: a pfet_01v8_lvt pair with its wells on VDD; the tail keeps at least 0.47 V.

Flicker noise of short sinks
   Cause: W = 1 um, L = 4 um sinks put the flicker corner near 10 kHz and the noise at 27 uV. Fix: W = 4 um, L = 16 um sinks and diode, corner about 1.9 kHz.

Bandwidth over 500 kHz at ff
   Cause: 0.46 pF load capacitors gave 517 kHz at ff, −40 C. Fix: 16 um x 16 um MIM capacitors, giving 270 to 454 kHz.

Latch leakage at ff, 85 C
   Cause: minimum-length devices held off leak about 50 nA/um at ff, 85 C, so the latch drew 0.44 uA. Fix: L = 0.35 um PMOS and L = 0.3 um NMOS throughout the latch.

Open switch in the noise deck
   Cause: an NMOS held open let gmin across its junctions pull the C2 nodes to 0.16 to 0.31 V in .noise. Fix: the open switch is a PMOS with its well on VCM and its gate on VDD.

SR latch between states in an operating point
   Cause: when gmin stepping dropped the nodesets, the SR latch settled between its states. Fix: nodesets on the latch inputs and outputs as well as Q and QB, and the noise deck fails a run whose latch is left between states.

SR latch between states at the crossings
   Cause: the nodesets were not enough. At ss, −40 C, and after the bias was reworked at ss, 85 C and ff, 85 C and 1.62 V, gmin stepping still ended with Q and QB near 0.7 V, and once also with the bias block on a wrong branch (4.05 uA of preamplifier current in place of 4.66 uA). Fix: the noise deck ties Q to VSS through a 2 kΩ kit resistor, which is stronger than the SR latch's gain, so Q = 0 is the only operating point and the resistor carries no current there. The latch is held in reset during the noise analysis and does not load the preamplifier differently. The deck converges at every corner and crossing, and preamp_noise_corners keeps all six in CI.

Clock generator and loop logic
------------------------------

Runt phase in the comparator search
   Cause: once the comparator bench took its phases from dt_clkgen, the resolve search tried clock-high times down to 20 ns. Such a pulse gives PAE a runt of about 0.7 V that half closes the input switches, the latch then sometimes decided right, and the search failed looking for a PAE edge in three of ten mismatch runs at tt. Fix: a run whose PAE never crosses half VDD counts as no decision.

Shoot-through in restoring inverters
   Cause: 0.15 um restoring inverters behind the slow delay taps drew 0.010 uA in crowbar current. Fix: 0.5 um restoring inverters, 0.004 uA.

Late trip of a sense inverter at ss, −40 C
   Cause: a pfet_01v8 pull-up (threshold about 1.0 V at ss, −40 C) tripped only in the slow tail of the delay line, so the PAE-to-PA lead on the falling edge reached 52 ns. Fix: a low-threshold pull-up on that sense inverter.

Lumped poly capacitance in one long resistor
   Cause: the kit's resistor model puts its poly capacitance at the two ends, which distorted the tap delays of one long delay resistor (PA − PAE moved from 17 ns to 38 ns). Fix: every delay line is made of segments of 250 um or less.

Restoring stages that cost time steps
   Cause: fast restoring inverters after each slow sense stage added node transitions, and the tapped delay line with its gate tree cost about a third of the whole-circuit run's CPU time. Fix: one delay line sets both gaps, PA and PB are delayed copies of PAE and PBE through short lines of their own, and each sense inverter drives its output stage directly.

Delay asymmetry of the PA and PB sense stages
   Cause: standard-threshold sense inverters made the delay about 1.6 times longer on a falling input, so the short lead fell under 10 ns at ff, −40 C. Fix: a low-threshold pull-up on the PA sense stage and a strong pull-down on the PB sense stage put the long delay on PA's rise and PB's fall.

Lighter load, shorter lead at ff
   Cause: with the loop filter's real load the PAE edge is faster than on the block bench, and the PAE-to-PA lead at ff, −40 C fell to 10.2 ns. Fix: a 650 um PA line and a 2350 um main line, giving 12.3 ns with a 112 ns gap.

Two-stage output buffers
   Cause: a two-stage buffer behind every d_cosim output bridge put 24 more devices into every Newton iteration. Fix: the output bridges give inverted levels and one inverter drives each line, with edges of 0.8 ns to 2.4 ns into 220 fF.

Vector order in d_cosim
   Cause: with Icarus, d_cosim maps a vector output in declaration order, so ``dem[5:0]`` arrives MSB first. Fix: the wrapper lists dem5 to dem0, checked by the rotation direction in a plumbing run.

Kit cards without the hsa behaviour
   Cause: without ``set ngbehavior=hsa`` the kit's MOS cards read differently; at tt the falling gap came out 219 ns in place of 151 ns. Fix: every run uses a start-up file with hsa, as signoff provides.

Asynchronous reset with no edge
   Cause: a reset input that is low from time zero gives Icarus no falling edge, so the asynchronous reset branch never ran at time zero. Fix: the Icarus bench starts its inputs at x; in the transient dt_ctrl is reset at the first CLK rise while RST_N is low, and its outputs sit at 0 V until then.

START pulses shorter than a period
   Cause: dt_decim sampled START only at CLK rises, so a pulse of 0.1 us to 8 us that began 2 us after a rise started nothing. Fix: a flip-flop clocked by START catches its rising edge ahead of the synchroniser; RST_N clears it, and so does the rise that hands its edge on, whether or not BUSY is high, so a START during a conversion leaves nothing set that would block the next one. The decimator bench gives pulses of 100 ns, 1 us and 9 us at 100, 2600, 5100 and 9950 ns after a rise, START in reset and held over its release, START during the first conversion and held over DONE, and START near or at DONE followed by START when idle.

START lost next to DONE
   Cause: with the catch cleared at the rise that drops an edge during BUSY, an edge dropped at the rise where DONE rises blanked the catch for half a period while BUSY already read low, and a START in that half period was lost. Fix: an edge handed on at the DONE rise starts the next conversion at once.

Reset released against the falling edge
   Cause: the registers clocked at CLK fall for the select decoding left a reset released at mid-period 0.08 ns of recovery slack at the fast corner. Fix: RST_N is released inside phase A, 0.2 to 0.3 of a period after a rise, as the SDC constrains it and the sensor bench drives it (at 15 us).

Chop check of the decimator bench
   Cause: once the chop count started at 384, the decimator bench still checked CHOP against bit 9 of the conversion cycle and found 23,040 misses. Fix: it checks bit 9 of the count from 384.

Whole-circuit transient
-----------------------

Bracketed node names in .control
   Cause: ngspice reads ``v(xdut.dem[0])`` inside .control as an index into a vector, so the sensor deck could not save the DEM lines. Fix: the top level names them DEM0 to DEM5; the leaves keep their bracketed port names.

Whole-circuit run over its CPU budget
   Cause: the first cut of the whole circuit took 7 to 9.5 CPU minutes for 256 cycles. The front end had 99 MOS devices (a transmission-gate XOR and a driver pair for every unit), and the clock generator and the logic's drivers took about a third of every cycle's Newton iterations. Fix: a front end of 39 devices whose steering switches take DEM directly, a clock generator of 28 devices and single-inverter drivers, and a charge tolerance of 0.1 fC; a 256-cycle run then takes 222 CPU seconds alone, and up to 306 s when eight runs share the machine.

Time reversal in the Icarus shim
   Cause: when ngspice rejects a time step after d_cosim has advanced the logic, the Icarus shim prints an error if the step goes back by more than one tick of the Verilog time precision. With a 1 ps precision three of ten sensor runs reported such a step of about 50 ps, and each such run is void. Fix: dt_ctrl has a 1 ns time precision; it has no delays, so its behaviour is unchanged.

Whole-circuit run slower with the drawn core
   Cause: with the three drawn leaves extracted (about 1,300 more capacitors, and 25 more transistors where the preamplifier's fingers come out one by one) a 256-cycle run at tt, 27 C took 425 CPU seconds alone, against 250 s with the schematics, over the 300 s budget. The d_cosim bridges make ngspice tighten trtol to 1 for the whole circuit. Fix: ``set xtrtol=3`` in the sensor bench; the same run took 276 s and gave the same 256 bits. A check at every corner stands in the datasheet.

Comparator bench runs
   Cause: once the bench drove its phases with dt_clkgen and loaded it with the extracted loop filter, one comparator run took about 220 CPU seconds with the machine loaded, and the five seeds at every corner came to 36 runs. About a quarter of it was the circuit parsed again for every alterparam and reset, and most of the rest time points forced by a 10 ns largest step. Fix: the clock and input sources are altered in place (``alter @vclk[pwl]``), so the circuit is parsed once, and the largest step is 50 ns; at ss, −40 C the run took 148 s in place of 212 s and gave the same trip points and a resolve time 8 ns shorter.

Chopper wired straight passed every row
   Cause: every comparator bench tied CHOP low, so a chopper whose crossed outputs were wired straight passed every row and LVS. Fix: the comparator bench measures the trip point with CHOP high and the decision inverted as dt_ctrl does, and prints the chop sign (+1 when the loop's bit follows V2P − V2N); the project row comparator_chop_sign holds it on a one-transient bench at tt, and the planted fault chopper_straight fails it (chop_sign = −1 on a patched copy at tt).

Comparator searches of 53 transients
   Cause: the comparator bench bisected the trip point from ±20 mV in 13 steps and the resolve time in 11 steps of the phase length, 53 transients and about 213 CPU s a run, and CI made 42 such runs. Fix: the trip is found by the latch-law search of the model's trip run to 10 uV, the resolve time is bracketed from the other sign's result to 80 ns, a sixtieth of the row's 5000 ns, and comparator_resolve_mismatch takes its figure from the model bench's own trip run of each seed. A run is now 25 or 26 transients and 94 s to 109 s at tt and ss (``signoff sim`` at one corner each).

Crossings without the chopper
   Cause: ``benches/crossings.toml`` did not list dt_chopper, so the comparator and sensor benches of ``make crossings`` could not be built. Fix: it is listed.

Block runs outside signoff
   Cause: a block run started by hand, without signoff's ngspice start-up file (``ngbehavior=hsa`` and the rest), gave trip points about 1.5 uV off and resolve times up to 190 ns longer. Fix: a block run outside signoff sets SPICE_USERINIT_DIR to signoff's spice folder.

Charge tolerance of 1e-12 in the whole circuit
   Cause: a tenfold looser charge tolerance halved the time points of the whole-circuit run, but the fifth decision changed while V2P − V2N was only 1.4 uV off, so the comparator's own response was not converged. Fix: chgtol stays at 1e-13 (100 fC), which gave the same 256 bits as 1e-14 with V2P − V2N within 0.17 uV at every decision (tt, 27 C).

Largest step of 1 us
   Cause: a 1 us largest step passed the comparison of V2P − V2N at 27 C, but at −40 C the latch's Q flipped at four CLK rises, which the new rows select_moves (4) and select_faults (2) caught. Fix: the largest step stays at 200 ns; a deck option is now checked at both ends of the temperature range.

Device bypass shifts the loop
   Cause: ngspice's device bypass sped the 256-cycle run by a third but moved V2P − V2N by about 45 uV against a run without it, about 0.3 C of reading. Fix: no bypass; the charge tolerance is raised to 0.1 fC instead, which moved V2P − V2N by under 12 uV over 11 cycles against a run at reltol 1e-5.

Whole-circuit run timed out at ff, −40 C
   Cause: the decimator's 23 outputs, each through a bridge and an inverter, and the chopper made a 256-cycle run about 25 % slower (411 s against 329 s alone at tt, 27 C), and in the clean-clone run of revision 2582ecd, with both configurations running side by side on 8 cores, the run at ff, −40 C passed the bench's 10-minute limit and gave no value. Fix: the sensor bench allows 25 minutes. The logic's outputs were not reduced, because CODE, BUSY and DONE are ports of the top level.

Drawn core
----------

Devices off their wiring
   Cause: Tcl's integer division made ``$w / 2`` zero for W = 1 um in the layout script, so those transistors sat beside their strips and LVS found 37 nets against 17. Fix: the script divides by 2.0.

Regeneration nets of the latch unbalanced by their neighbours
   Cause: in the first drawn latch ON carried 24.1 fF and OP 21.2 fF, the STROBE riser ran beside the ON riser (2.42 fF against 0.46 fF to OP), and two risers differed in length by two tracks. The latch's input offset is about 30 mV per fF of imbalance between ON and OP, because its input pair runs at a large overdrive once its tail jumps to VDD, so the extracted comparator tripped at −3.4 mV at tt, 85 C and did not resolve at −40 C. Fix: every left and right track pair shares a height, supply shields run between the regeneration nets, ON and OP cross once in a shielded channel, the STROBE risers sit on the axis and every riser spans the levels of its mirror image.

Regeneration nets still 0.10 fF apart
   Cause: after the mirrored redraw, extraction still gave OP 49.30 fF and ON 49.20 fF, 0.09 fF of it to VDD. At about 30 mV per fF that is 3 mV at the latch, 0.2 to 0.27 mV at the preamplifier input and 1.4 to 1.9 C in every unchopped 256-cycle run, the shift that the conversion rows of revision 0f575ea showed. Fix: ON's track in the crossing channel runs 0.58 um past its mirror image; ``signoff extract`` gives ON 49.304 fF and OP 49.303 fF, and DRC and LVS of the core pass.

Held decision seen by the latch
   Cause: the SR latch's inner nodes N1 and N2 ran beside DN and DP, and N1 floats while QB is low, so DP's load depended on the decision held from the cycle before; the latch's trip point moved by 5 mV with the held state. Fix: N1 and N2 moved away from DN and DP behind a shield; the trip now moves by about 0.1 mV with the held state at the latch input.

Offset of the comparator under mismatch
   Cause: the latch's devices are small (W = 1 um, L = 0.3 um cross-coupled NMOS, W = 4 um, L = 0.5 um input pair), and their offset, divided by a preamplifier gain of only 7.5 to 8.9, dominates the comparator's. With five fixed seeds the trip point spreads over several millivolts and moves by more than 2 mV between −40 and 85 C for some seeds, because the latch's own offset changes with the preamplifier's PTAT output common mode (figures in the datasheet). A run with every latch device four times wider and twice longer (tt, −40 and 85 C, seeds 1 and 3, schematic) cut the drift to 0.3 mV and 0.7 mV, still several degrees after the one-point trim. Not fixed: the offset drift budget of 0.7 C is about 0.1 mV, which only an offset-cancelling comparator (chopping its inputs and the decision on alternate cycles, or an auto-zeroed preamplifier) can meet; that change to the architecture needs its own review, and the model that judges trimmed_error is not built yet.

Trip point from the operating point
   Cause: the comparator bench took its trip point from a first decision made out of the DC operating point. With the drawn latch that point lay about 0.5 mV from the trip point in operation at ff, −40 C, so 300 uV beyond it fell on the wrong side and the search failed. Fix: the bench finds the trip point after a 50 mV decision of the other sign and a full phase A, as in the loop, once for each sign, and prints both and their difference.

Latch slower once drawn
   Cause: with about 410 fF of wiring in the drawn latch, a decision near the trip point took up to 117 ns at ss, −40 C against 24 ns on the schematic, so Q was not yet a logic level 100 ns after the clock edge that ended the bench's window. Fix: the comparator bench looks at Q 400 ns after the clock edge; in the clock-generator bench Q still settles at least 200 ns before the first phase-B switch at every corner.

Latch-up and metal rules in the latch
   Cause: the n-tap lay 15.5 um from the PMOS row (LU.3), and a two-finger gate bar ended inside the kit cell's gate pad, leaving a metal1 notch. Fix: an n-tap strip beside the row, and a gate bar that covers the whole pad.

Via onto a MIM top plate
   Cause: Magic's rules for the kit do not allow via4 on the MIM contact, which covers the whole top plate. Fix: each top plate is reached through a metal4 pad beside its edge, with the via4 on the pad.

Unit pitch set by separate bottom plates
   Cause: with a separate metal3 bottom plate for each unit, the MIM-to-metal3 spacing (capm.11, 1.34 um) set the pitch to 8.2 um × 6.45 um. Fix: arrays whose bottom plates all go to VSS (C1, C2, CZ, CR2 and the dummies) share one merged metal3 plate.

Select lines coupled to one half only
   Cause: the first switch row put every NMOS on the left and every PMOS on the right, so the N half's risers crossed the P half's transmission gates and the select lines coupled up to 0.66 fF more to TN, V1N and V2N than to their P twins. The whole circuit with this filter read −3.5 C to −3.6 C at tt. Fix: the row is mirrored about the array axis, each P net and its N twin use the same track slot on opposite sides, and shared nets run on the axis; the error fell to −1.0 C to −1.2 C.

Metal5 sheets over the arrays
   Cause: full metal5 sheets over the filter arrays added about 40 fF from V1 and V2 to VSS. Fix: one metal5 lane per row and a spine.

Residual gain error of the drawn filter
   Cause: the metal5 top-plate lanes of one half pass over the bottom plates of the other half's units in the common-centroid group (7.3 fF and 7.7 fF), and the CTAT units carry a little more coupling per unit than the PTAT units. From the extracted capacitances the PTAT-to-CTAT ratio is 13.95 in place of 14, about −0.55 C. Not fixed: rows of P units only and N units only would remove the crossing, but the two CTAT units could then no longer share the group's centroid. With the drawn filter alone (the other leaves schematic, before the bias was reworked) the whole circuit read 1.0 C to 1.2 C lower at tt; with the whole core drawn it reads about 1.5 C lower than with the schematics (datasheet). The part beyond the ratio is not explained, and the one-point trim removes it.


Model of errors and noise
-------------------------

Charge packets at a tolerance of 100 fC
   Cause: the packet run used chgtol = 1e-13, which is 100 fC, about 2 Cu·V, not the 0.1 fC its comment gave. Against 1e-15 its packets moved by up to 2.3e-4 Cu·V and the trimmed error by 0.07 C to 0.11 C (ss, seed 1). Fix: chgtol = 1e-14 over 14 cycles a state. Against 1e-15 the trimmed error then moves by 0.006 C and 0.033 C at ss, seed 1 (20 and 14 cycles) and by 0.040 C and 0.0002 C at tt, seed 3, all under 0.05 C (packet runs on the extracted core with signoff's headers, the junction and trip runs of the same corner reused). The six packet runs take 210 s to 235 s at 1e-14, against 108 s at 1e-13 and 291 s at 1e-15.

KLU stalled at a clock edge in the packet run
   Cause: at tt, seed 4, 85 C, with the chopper crossed, ngspice's KLU solver at chgtol = 1e-14 stopped with "timestep too small" on the clock generator's late_buf node at 12.506 us, where the clock and the release of FRST meet, and the model bench gave no value for that seed (clean-clone run of revision 2964488). The same run passes with ngspice's own sparse solver, with gear integration, or at 1e-13 or 1e-15. Fix: the packet run repeats a chop state that stops this way with the sparse solver, which is about 25 % slower; at 27 C, where both run, the packets of the two solvers agree within 4e-6 Cu·V.

Scatter of the phase-A and C2–CZ shares
   Cause: qa and qz were taken as one mean over the cycles, but they scattered by 250 uV to 390 uV (qz) and 25 uV to 41 uV (qa) from cycle to cycle, enough to move the trimmed error by several tenths of a degree. qa follows the previous decision (by −85 uV to −138 uV), and qz follows the decision, V2 at the decision (about +1.0 Cu to +1.45 Cu, the preamplifier's gate charge) and the dither step (about −3.4e-4 to −6.2e-4 Cu·V a step). Fix: the packet run fits qa0 and qa1, and qz0, qz1, qz_v2 and qz_step, per chop state; the residuals fall to 8 uV to 14 uV and 10 uV to 16 uV (ss, seed 1, 40 cycles at chgtol 1e-13), and the model bench prints the standard error that is left as trimmed_error_se_c (0.0002 C to 0.0011 C at tt and ss).

Packets and trip points of one chop state
   Cause: the packets were measured with the chopper straight only, while the comparator's kickback into the C2–CZ share reverses with the chop (qz +1.78e-3 Cu·V straight and −1.37e-3 crossed at ss, seed 1, −40 C), and q0 and q1 move by about 4e-4 Cu·V with it. Fix: the packet run and the trip search run in both chop states, and the model takes each cycle's packets and trip points from its state.

Gate charge returned without being taken
   Cause: the model gave the preamplifier's gate charge (qz_v2 times V2) back to the filter in phase B without holding it in phase A, so charge was not conserved. Fix: the model holds it in phase A and returns it in phase B. At tt the bits that differ from the transistors' at the nearest trip shift fell from 22 to 10 (agreement bench with the select lines decoded after CLK fall).

Select lines swapped at the chop turn
   Cause: with the chop decoded from a register clocked at CLK rise, SELP and SELN swapped while PB was still high at the turn at cycle 128. The agreement bench's model_error_c read 0.843 C at tt against its 0.3 C, the crossed half of the run being off while the first 128 cycles matched within −16 uV to +34 uV of trip shift. Fix: chop and FRST for the decoding are registered at CLK fall; the same run then gave 0.092 C.

Comparator offset drift under mismatch
   Cause: with fixed seeds the comparator's trip point moves with temperature, because the latch's offset and the preamplifier's current-factor and load mismatch do not scale alike. In the model bench at tt (five seeds, extracted preamplifier, latch and filter) the offset ran from −4.3 mV to +9.3 mV at −40 C and moved by up to 4.7 mV to 85 C, which left up to 14.5 C after a one-point trim (``model.trimmed_error_unchopped_c``). A latch with eight times larger devices had cut the drift only to 0.3 to 0.7 mV (schematic, two seeds). Fix: the chopper dt_chopper crosses the preamplifier's inputs while CHOP is high, and dt_ctrl inverts the decision in the same cycles; CHOP is bit 9 of the cycle count, so the offset changes sign at cycles 512, 1024 and 1536 of a conversion. The same five seeds then gave 0.92 C to 1.40 C (model bench on revision 1a9c9ad, before the closed-loop packet run).

Chop sequences that correlate with the bits
   Cause: in the loop model, with a 3 mV offset, a chop that turned every cycle left up to 9.8 C and a pseudo-random chop up to 6.0 C, because the sequence correlates with the bit pattern; a single turn at the middle of the conversion left 0.93 C, the loop's settling step after the turn falling on the largest triangular weight. Fix: turns at each quarter. The four quarters' weights cancel, and so do the settling steps of the three turns (weights 512, 1024 and 512, in opposite directions); a 3 mV offset then moves the reading by at most 0.21 C (``tests/test_sensor_model.py`` holds it under 5e-4 in μ). The count was later loaded with 384 at FRST, so that every 256-cycle run crosses a turn; the turns now fall at cycles 128, 640, 1152 and 1664, and ``make residue`` gives 0.22 C to 0.42 C after the trim for offsets of ±3 mV and ±10 mV.

Charge packets fitted from a fixed bit pattern
   Cause: the first packet run drove the select lines from a fixed pattern whose mean was 6/11, while the loop wants about 0.36 at −40 C, so V2 drifted to −2.3 mV. Charges that follow V2, above all the preamplifier's gate-to-drain charge of 1.2 to 1.4 Cu, went into the C2-CZ residual, and the model read a slope of +2.2 C over the range after trim that the transistor runs do not show. Fix: the packet run closes the loop, with SELP and SELN made from Q by kit gates as dt_ctrl makes them, and takes each cycle's bit from the circuit. The slope fell to −0.08 C (tt, extracted). Holding STROBE low changed no packet by more than 1e-5 Cu·V, so the latch's kickback carries none of it.

kT/C noise added to whole shares
   Cause: the first noise model added a charge of variance kT·C to the total of each share. A switch that opens between two capacitors only moves charge between them, so the filter's charge walked at random, and resolution read 0.16 C rms at tt. Fix: each opening moves charge of variance kT times the series capacitance of the two sides, and charge enters only where the array's top plates are reset to VCM; resolution is 0.064 C rms at tt, 27 C (model bench, tt, nominal).

Noise deck inputs pulled to 0.08 V
   Cause: with the chopper in the deck, its NMOS switches sink about 1.6 pA from each input at tt, 27 C, more than the leakage of the open PMOS that held the inputs at VCM, and the operating point put them at 0.08 V. Fix: the inputs take VCM through 1e17 H inductors, a short at DC and open above about 0.2 mHz, so they add no noise and no load anywhere in the spectrum.

Chopper inverter on one side
   Cause: with one CHOPB inverter on the axis, CHOPB ran closer to one output, and extraction gave 44.5 aF from OUTP to CHOPB against 70.1 aF from OUTN. Fix: the inverter is split into two parallel halves mirrored about the axis (MIN is 0.84 um in all); OUTP and OUTN each carry 1.084 fF, equal within 0.01 %.

Temperature sweep restarted at every point
   Cause: with the HSPICE compatibility that signoff's ngspice start-up file selects, every point of a ``dc temp`` sweep started again from gmin stepping, about 40 ms a point, so the junction run took 39 s. Fix: the sweep runs in 5 C steps and a cubic spline gives the 1 C table, within 0.07 uV of a 1 C sweep; the run takes about 10 s.

Profile of a CI run
-------------------

A clean-clone ``.ci/run`` of revision 0f575ea took about 335 CPU-minutes, which a 2-core machine cannot finish inside CI's 120 minutes. Each long bench was profiled alone before it was changed.

The 256-cycle whole-circuit run (sensor bench, tt, 27 C, xtrtol 3, largest step 200 ns, chgtol 1e-13, the machine shared) took 453.6 CPU s: 334 s loading the matrix (72 %), 56 s factoring, 17 s in truncation and 15 s solving, over 90,774 time points (69,544 accepted, 21,229 rejected) and 400,708 Newton iterations. About 80 % of the accepted points lie within 200 ns of a CLK edge. Runs of 66 cycles against that baseline (116.7 s, 24,532 points) gave:

.. list-table::
   :header-rows: 1

   * - Change
     - CPU s
     - Time points
     - Kept
   * - the 23 CODE, BUSY and DONE inverters removed
     - 116.1
     - no change
     - no; they drive ports of the top level
   * - largest step 1 us
     - 120.9
     - 22,405
     - no; Q flipped at four CLK rises at −40 C
   * - largest step 100 ns
     - 136.8
     - 27,655
     - no
   * - xtrtol 5
     - 101.1
     - 19,944
     - yes; V2P − V2N within 1.2 uV of xtrtol 1 at every decision over 66 cycles, and the same bits through cycle 210 at −40 C
   * - xtrtol 1
     - 172.1
     - 36,315
     - reference; below 1 ngspice stops with "timestep too small"
   * - chgtol 1e-12
     - 69.3
     - 11,174
     - no; the fifth decision changed
   * - method gear
     - 156.4
     - 33,442
     - no

With xtrtol 5 a whole run takes about 12 % less, some 360 s alone at tt against 411 s, short of the 240 s that the budget had hoped for; the rest of its time is spread over the clock edges. The comparator bench went from 53 transients and about 213 s a run to 25 or 26 transients and 94 s to 109 s. The model bench grew from about 250 s to 274 s to 319 s at tt and ss, because its packet and trip runs now cover both chop states at a tenfold tighter charge tolerance; the resolve search adds about 70 s to its seeded runs. One run each of the short benches at tt: chop 11.6 s, clkgen 14.0 s, startup 17.0 s, preamp_noise 3.3 s, decimator 13.5 s and flow 236 s (CPU from ``/usr/bin/time``).

The clean-clone ``.ci/run`` of revision 2964488 took 243.2 CPU-minutes and 40.3 minutes on 8 cores, with the flow run three times by a row that lacked its corner (since fixed) and one model run void (the KLU stall above). That of revision 2979c1b took 219.8 CPU-minutes and 36.9 minutes: the 17 model runs 117 minutes (275 s to 514 s each), the 8 sensor runs 45 (313 s to 396 s of analysis time each), the 3 agreement runs 21, the 12 comparator runs about 18, and the rest about 19. The clean-clone run of revision 897a7c8, which gave the same 191 values, took 198.3 CPU-minutes and 33.8 minutes, with no other work on the machine. The runs that must stay therefore sit at the budget of 200 CPU-minutes, up to 10 % over it from run to run, and over CI's aim of 30 minutes on 8 cores by 4 to 7 minutes. A run's CPU grows by 30 % to 40 % when all eight cores are busy, so a 2-core machine should need fewer CPU-minutes; it was not measured there. What would cut the model runs further: KLU in the comparator's trip session, with the sparse fallback of the packet run, and fewer packet cycles where the printed standard error allows.

The clean-clone ``.ci/run`` of revision 88017cd ran on a slower machine (AMD EPYC at 2.0 GHz, 8 cores, an 8 MB L3 shared by all of them) and took 424.9 CPU-minutes and 92.9 minutes, with most runs cut short. A 256-cycle whole-circuit run took 1203 s to 1408 s of analysis time with all eight cores busy, against 274 s to 333 s in the run of revision 897a7c8, and 40 cycles of it took 114.5 s alone and 167 s beside seven others. Every model run with a mismatch seed passed its 15-minute time-out and two of the three agreement runs their 20 minutes, so trimmed_error, resolution, comparator_resolve_mismatch, model_agreement and model_error had no value, and ``.ci/run`` failed. The time-outs of the model, agreement and sensor benches are now 45 minutes. The model run at tt without mismatch, which served only ctat_packet, is replaced by the model bench's packet run alone at 27 C with the chopper straight (``model_errors.py --ctat``, 78 s alone at tt on that machine, the same 0.97082), which also shortens the planted CTAT fault from a whole model run to one packet run. That run's other failure, the ss, seed 1 die's front end at −42 C, came from the draws that an added device had moved (Bias and front end, above). No whole clean-clone run of the revision with these changes was made on that machine.

History of runs
---------------

The sign-off figures of earlier revisions are kept here, so that the datasheet carries only those of the current one. Each line names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Revision
     - Run
     - Outcome
   * - 19dd675
     - clean-clone ``.ci/run``, 8 cores
     - 25.4 minutes. SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for signoff/deltatherm.toml, the model, agreement and logic not yet built. The first drawn core: the eight 256-cycle whole-circuit runs took 317 to 375 s each. The comparator's offset under five mismatch seeds ran from −4.8 mV to +3.0 mV at −40 C and drifted by up to 2.6 mV to 85 C, which led to the chopper.
   * - 2582ecd
     - clean-clone ``.ci/run``, 8 cores
     - 72.4 minutes, 397.9 CPU-minutes. SIGNOFF PASS for signoff/core.toml and SIGNOFF FAIL for signoff/deltatherm.toml: the sensor run at ff, −40 C passed the bench's 10-minute limit with both configurations running side by side, so conversion_corners had no value there. The bench then allowed 25 minutes.
   * - 0f575ea
     - clean-clone ``.ci/run``, 8 cores
     - 70.1 minutes, 334.1 CPU-minutes. SIGNOFF PASS for both configurations, every row met and the pending list empty. Chop by quarters, turning at cycles 512, 1024 and 1536, so no 256-cycle run crossed a turn. trimmed_error 0.29 to 2.00 C over 15 seeded model runs (0.34 to 13.60 C without the chop), resolution 0.056 C rms at ss, 85 C, model_agreement 0.00012 to 0.00031. The unchopped 256-cycle whole-circuit runs read −1.52 to −0.84 C untrimmed, most of it the 0.10 fF imbalance between the drawn latch's ON and OP (about 3 mV at the latch, 0.2 to 0.27 mV at the preamplifier input). Power 14.55 uW at tt, 27 C, and 24.43 uW at ff, 85 C, 1.98 V, where the 46 inverters that drive the logic's outputs leak.
   * - 2964488
     - clean-clone ``.ci/run``, 8 cores
     - 40.3 minutes, 243.2 CPU-minutes. SIGNOFF PASS for signoff/core.toml and SIGNOFF FAIL for signoff/deltatherm.toml: the packet run of tt, seed 4 stopped with KLU's "timestep too small", so trimmed_error and comparator_resolve_mismatch lacked one of their 15 values, and logic_timing_checks, which lacked ``corners = ["tt"]``, started the flow at three corners in one build folder, and two of them failed. Both are fixed in revision 2979c1b, whose run is the one the datasheet reports.
   * - 2979c1b
     - clean-clone ``.ci/run``, 8 cores
     - 36.9 minutes, 219.8 CPU-minutes, with other work on the machine. SIGNOFF PASS for both configurations, with the same 191 values as the run of revision 897a7c8 that the datasheet reports.
   * - 2582ecd
     - ``make streams``, outside CI
     - One 2048-cycle conversion of the whole circuit at tt, −40 C and 85 C with the chop by quarters: μ = 0.37024 and 0.56409, −0.40 C and −0.47 C untrimmed, and CODE equal to the model's sinc² filter of the same bits. These streams are the recorded inputs of the decimator bench.
   * - d29ed31, 6e25d82
     - ``make crossings``, outside CI
     - Each block's shortest bench at six crossings of the supply, temperature and passive ranges, before the chopper and the decimator joined the transient. No row failed and no block stopped working. The preamplifier's bandwidth fell to 237 kHz and 248 kHz with fast devices and high passives (target 255 to 500 kHz) and its output common mode reached 0.467 V with slow devices and low passives at 85 C (window 0.29 to 0.46 V); no row bounds either.
