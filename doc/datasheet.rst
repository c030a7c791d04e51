deltatherm datasheet
====================

deltatherm converts the junction voltages of two substrate pnp_05v5_W3p40L3p40 devices into a bitstream whose mean μ measures temperature. Six 0.4 uA PMOS units are steered one to the first device and five to the second, so the emitters give VBE1 and VBE5 = VBE1 + (kT/q)·ln 5. A passive, differential switched-capacitor filter balances α·Cu·ΔVBE (bit 0) against Cu·VBE1 (bit 1), and the loop drives μ to α·ΔVBE / (α·ΔVBE + VBE1) with α = 14. The reading is T = a0 + a1·μ + a2·μ², with μ weighted by the sinc² (triangular) window of the conversion.

The filter has no amplifier. The comparator, a PMOS-pair preamplifier with res_high_po loads followed by a clocked latch with an output reset and an SR latch, gives all the loop gain. The supply current is that of the bias, the front end and the preamplifier, and nothing sets a settling speed but the switch resistances.

Operation
---------

The clock is 100 kHz with 50 % duty. Phase A is CLK high and phase B is CLK low. dt_clkgen makes the top-plate phases PAE and PBE, which lead the bottom-plate phases PA and PB on both edges, STROBE (the inverse of CLK) and EQ.

.. list-table::
   :header-rows: 1

   * - Phase
     - Loop filter
     - Comparator and logic
   * - A
     - CR2 shares with C2, so the comparator node steps at the start of A. The dither unit's bottom plate follows the dither level. Array top plates sit at VCM, bottom plates on their phase-A levels.
     - The preamplifier tracks V2P − V2N. The latch is held in reset and the SR latch holds the last bit. At CLK rise dt_ctrl registers BS, advances DEM after a bit-0 cycle, and steps the LFSR.
   * - gap after CLK fall
     - Top plates open first, then bottom plates.
     - STROBE rises, the latch decides, and Q sets SELP and SELN through the chop and FRST registered at this edge.
   * - B
     - Array top plates, C1 and CR2 share; the bottom plates move by the bit. C2 shares with CZ.
     - The preamplifier outputs are equalised.

Bit 0 moves the positive half's PTAT array from VE1 to VE5 and bit 1 moves its CTAT unit from VE1 to VSS; the negative half takes the same charges with the opposite sign. Injection, clock feedthrough and kickback are therefore common mode. The bit decided at the end of phase A steers phase B of the same cycle and reaches the comparator at the start of the next phase A, so the loop has one cycle of delay. C2 is kept apart from the memory capacitor CZ, so the comparator sees a weighted sum of V1 and the slow CZ state, which places the stabilising zero (Sen, Design of Sampling Mixer and A/D Converter for High IF Digitization, sections 4.2 and 4.4.1). Because each cycle resets the array's top plates to VCM, the filter's DC gain is one and a comparator offset Vos enters the balance as (α + 1)·Vos, about 7 C/mV, unless it is chopped as below.

DEM advances only after a bit-0 cycle, so every six PTAT packets use all six units, and SWAP exchanges the two pnp devices once every DEM round. The dither is one bit of a 16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1, reload value 0xACE1) as a level; the dither unit's bottom plate moves between VE1 and VE5, so its charge is the first difference of the sequence and has zero mean. FRST holds C1, CR2, C2 and CZ of both halves at VCM during reset and for one cycle after dt_decim's restart pulse, reloads the LFSR and clears DEM and SWAP.

The comparator is chopped. dt_chopper passes V2P and V2N to the preamplifier straight while CHOP is low and crossed while it is high, and dt_ctrl inverts Q in the same cycles before it registers BS, drives SELP and SELN and steps DEM. CHOP is bit 9 of a cycle count that dt_ctrl loads with 384 at FRST, so a conversion runs straight for 128 cycles, then in blocks of 512 cycles crossed, straight, crossed, and straight for the last 384. The triangular weights of the five blocks sum to exactly zero, so the comparator's offset and its drift with temperature leave the reading, and the loop's settling residue at the four turns stays small because the blocks are long. Every 256-cycle run from FRST crosses the first turn. CHOP turns at CLK rise, so the preamplifier settles on the new state through phase A. The decoding of SELP and SELN takes the chop and FRST from registers clocked at CLK fall, so the select lines move only in the gap after CLK fall, when the latch has decided and neither PB nor PBE is high.

Interface and timing
--------------------

.. list-table:: deltatherm (netlist/deltatherm.spice)
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Timing
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
     -
   * - CLK
     - input
     - CMOS, 0 to VDD
     - 100 kHz, 50 % duty. Phase A is CLK high.
   * - RST_N
     - input
     - CMOS, active low
     - Asserted at any time, it clears the logic and holds the filter at VCM at once. It is released inside phase A, 0.2 to 0.3 of a period after a CLK rise, because the select decoding has registers on the falling edge. In RTL or d_cosim simulation RST_N must fall after time 0. Held low from time 0 without an edge, it leaves dt_decim's START catch unknown, and no START is taken after the first conversion.
   * - START
     - input
     - CMOS
     - A rising edge of any width starts one conversion while BUSY is low.
   * - BS
     - output
     - CMOS
     - The bit of the previous cycle, registered at CLK rise.
   * - BUSY
     - output
     - CMOS
     - High while a conversion runs, 2051 periods.
   * - DONE
     - output
     - CMOS
     - High for one period when CODE is loaded.
   * - CODE[20:0]
     - output
     - CMOS
     - Sinc² code of the last conversion, 0 to 2^20, loaded at the CLK rise where DONE rises and held until the next DONE.

A conversion is 2048 cycles of the modulator from FRST. dt_decim weights bit k of the conversion by k + 1 for k below 1024 and by 2047 − k from there on, which is two cascaded 1024-cycle boxcars, and sums the weights of the ones into CODE. CODE runs from 0 to 2^20, and μ = CODE / 2^20 is the triangular-weighted mean that the model and the benches use.

START is caught by a flip-flop clocked by its own rising edge, ahead of the two-stage synchroniser, so a pulse shorter than a period is not lost. The rise that hands the caught edge on clears the catch whether or not BUSY is high, so a START during a conversion leaves nothing behind that blocks the next one.

.. list-table:: Conversion control (decimator bench on the RTL, except where noted)
   :header-rows: 1

   * - Event
     - Behaviour
   * - RST_N released
     - A conversion starts by itself. BUSY is high from reset, and dt_ctrl holds FRST for the first cycle.
   * - START rises while BUSY is low
     - BUSY rises at the third CLK rise after the edge, 20 us to 30 us later, and dt_decim sends dt_ctrl a one-cycle restart, so FRST covers the next cycle. Pulses of 100 ns, 1 us and 9 us at 0.1, 2.6, 5.1 and 9.95 us after a CLK rise each start exactly one conversion. The catch flip-flop (sky130_fd_sc_hd dfrtp_1) takes a clock pulse of 0.33 ns in the slow library (ss, 100 C, 1.60 V; a library figure, not simulated).
   * - START held high
     - One conversion. The next needs a new rising edge.
   * - START while BUSY is high
     - Dropped, unless it comes in the last three periods before DONE; it then starts the next conversion as BUSY falls.
   * - START while RST_N is low
     - Ignored.
   * - End of conversion
     - DONE is high for one period, 2051 periods after BUSY rose (three periods of the BS pipeline and 2048 bits). CODE is loaded with DONE and holds until the next DONE. BUSY falls with DONE.

Firmware that wants one reading raises START, waits for BUSY to rise, waits for it to fall (or for DONE), and reads CODE.

Reading and trim
----------------

The reading is

    T = a0 + a1·μ + a2·μ²,  μ = CODE / 2^20

with a0 = −291.603066 C, a1 = 700.802255 C and a2 = −60.280922 C. The constants are fitted once to the junction voltages of the typical corner (``make constants``, which writes ``model/constants.json``, with dt_bias and dt_frontend as schematics); the fit leaves 0.13 C. Untrimmed, a part reads off by the process spread of VBE1 and by what the chop leaves of the comparator's offset, so each part is trimmed once:

1. Hold the die at a known temperature Tref near 27 C and run one conversion.
2. Store Ttrim = Tref − (a0 + a1·μ + a2·μ²) of that conversion in the part's nonvolatile memory.
3. Read every later conversion as T = a0 + a1·μ + a2·μ² + Ttrim.

The trimmed_error row is this procedure in the model, with Tref = 27 C on the same die: the error after subtracting the error at 27 C, worst from −40 to 85 C.

Cells
-----

.. list-table:: Leaf cells
   :header-rows: 1

   * - Cell
     - Ports
     - Content
   * - dt_bias
     - VDD VSS PBIAS VCM
     - weak-inversion beta multiplier (density ratio 8, res_high_po W = 0.35 um, L = 159 um) with low-threshold self-cascodes on both core NMOS devices, a start-up held armed while the supply is too low for the core to run, so that it restarts the core after a dip of any depth and length, VCM from a 0.2 uA diode branch with a lift that charges the loop filter's 26 pF, 3.2 pF on PBIAS; 0.89 uA at tt, 27 C
   * - dt_frontend
     - VDD VSS PBIAS DEM[5:0] SWAP VE1 VE5
     - six cascoded pfet_01v8 W = 2 um, L = 4 um units, steering switches driven straight from DEM, SWAP steering and output select on low-threshold NMOS, 1.9 pF on each emitter
   * - dt_loopfilter
     - VDD VSS VCM VE1 VE5 PA PAE PB PBE SELP SELN DITHER FRST V2P V2N
     - two halves on cap_mim_m3_1 units of 4.85 um × 4.85 um (50 fF); select gates; switches as listed below
   * - dt_preamp
     - VDD VSS PBIAS INP INN EQ OUTP OUTN
     - pfet_01v8_lvt pair W = 80 um, L = 2 um, res_high_po loads of 238.5 um with NMOS sinks, two 16 um × 16 um MIM capacitors between the outputs in opposite orientations, NMOS equaliser
   * - dt_latch
     - VDD VSS INP INN STROBE Q QB
     - PMOS-input latch reset while STROBE is low, high-threshold inverters and a NAND SR latch; no static current
   * - dt_clkgen
     - VDD VSS CLK PA PAE PB PBE STROBE EQ
     - STROBE and a buffered clock from CLK, a 2350 um res_high_po line that sets both gaps, NOR gates for PAE and PBE, and PA and PB as delayed copies of PAE and PBE through 650 um and 450 um lines; 28 MOS, static
   * - dt_chopper
     - VDD VSS CHOP INP INN OUTP OUTN
     - four minimum nfet_01v8 switches, straight while CHOP is low and crossed while it is high, and a CHOPB inverter of 0.84 um devices, drawn as two mirrored halves
   * - dt_ctrl
     - clk rst_n restart q sel_p sel_n dem[5:0] swap dither frst bs chop
     - SystemVerilog: bit register through the chop, DEM with pnp swap, LFSR dither, FRST, cycle count for CHOP
   * - dt_decim
     - clk rst_n start bs code[20:0] busy done restart
     - SystemVerilog: START synchroniser, conversion control, sinc² accumulator of 21 bits
   * - dt_logic
     - clk rst_n start q sel_p sel_n dem[5:0] swap dither frst bs code[20:0] busy done chop
     - dt_ctrl and dt_decim together; in the transient through d_cosim (netlist/dt_ctrl_cosim.spice), every input bridge at VDD/2, one transistor inverter driving every output line

.. list-table:: Loop filter, each half (units of Cu = 50 fF)
   :header-rows: 1

   * - Capacitor
     - Units
     - Role
   * - PTAT array
     - 14
     - separate instances, one mismatch draw each
   * - CTAT unit
     - 1
     - separate instance
   * - C1
     - 100
     - first pole
   * - CR2
     - 6
     - shares V1 into the comparator node; above 0.25 pF against leakage
   * - C2
     - 100
     - comparator node
   * - CZ
     - 40
     - memory of the zero, shares with C2 in phase B
   * - dither
     - 1
     - bottom plate between VE1 and VE5

The two halves hold 26.2 pF of MIM. Top-plate and reset switches are minimum nfet_01v8 at VCM; the bottom-plate gates between VE1 and VE5 pair a minimum nfet_01v8 with a pfet_01v8_lvt of W = 0.84 um, L = 0.35 um, because at ss, −40 C and 1.62 V the emitters sit near 0.8 V, where standard-threshold devices hardly conduct. Every switch's junction capacitance is under 1 fF, far below Cu/4.

Layout
------

The core is drawn by ``layout/core.tcl``, one Magic script run by ``make layout``. It places the kit's own device generators (``magic::gencell``) and wires them itself, each leaf in a namespace of its own, and writes ``build/gds/*.gds``. Every port is labelled on metal in the leaf's top cell, and every leaf carries its own substrate and well taps. Dummies have all their terminals tied together, so LVS drops them and the schematics hold none.

.. list-table:: Drawn leaves (DRC and LVS from ``signoff run signoff/core.toml`` in the clean-clone ``.ci/run`` of revision 897a7c8; wiring capacitance from ``signoff extract``, the sum of every extracted capacitor)
   :header-rows: 1

   * - Cell
     - Size
     - Matching
     - DRC, LVS
     - Wiring capacitance
   * - dt_loopfilter
     - 273.5 um × 163.3 um (44,657 um²)
     - The 14 PTAT units, the CTAT unit and the dither unit of both halves form one 4 × 8 common-centroid group inside a ring of 28 dummy units; the P and N units of each kind sit in point-symmetric pairs. Top plates run on metal5 lanes to metal4 spines outside the ring, bottom plates on metal2 underneath. C1, C2, CZ and CR2 are unit arrays on shared metal3 bottom plates. The 66 switches and gates stand in one row mirrored about the array axis, each P net and its N twin on the same track slot.
     - pass, pass
     - 2,941 fF
   * - dt_preamp
     - 127.8 um × 69.4 um (8,870 um²)
     - The input pair is four two-finger units a side in ABBAABBA order with shorted dummy units at both ends. Each load is four 59.6 um straight segments in series, the two loads interleaved ABBAABBA between dummies. The sinks stand as dummy, MS1, MD, MS2, dummy.
     - pass, pass
     - 419 fF
   * - dt_latch
     - 60.6 um × 45.4 um (3,092 um²)
     - Two mirror-image halves. Every signal track is a left and right pair at one height or lies on the axis, supply shields run between the regeneration nets, and ON and OP cross once in a shielded channel. ON's crossing track runs 0.58 um past its mirror image, so that ON and OP carry 49.304 fF and 49.303 fF.
     - pass, pass
     - 410 fF
   * - dt_chopper
     - 14.45 um × 16.03 um (232 um²)
     - Two mirror-image halves. The CHOPB inverter is split into parallel halves on both sides of the axis, OUTP and OUTN are a track pair at one height, INP and INN run the full width between VSS shields, and every input strip has the same length. OUTP and OUTN each carry 1.084 fF of wiring, equal within 0.01 %.
     - pass, pass
     - 25.6 fF

Extraction is capacitance only. Magic adds about 2.8 fF of plate-to-plate wiring to every MIM unit, which scales all the filter's capacitors together. The metal5 top-plate lanes of one half pass over bottom plates of the other half's units in the matched group, so the extracted PTAT-to-CTAT ratio is 13.95 in place of 14, about −0.55 C before the trim.

The latch's input offset is about 30 mV per fF of imbalance between ON and OP, because its input pair runs at a large overdrive once its tail jumps to VDD, so its wiring is drawn mirror-symmetric and the last 0.10 fF of difference, mostly to VDD, is evened out by the longer ON track. Its wiring of about 410 fF makes a decision near the trip point slower than on the schematic (decide_ns in the clock generator's table); Q still settles long before the first phase-B switch (clock_decision_margin).

.. figure:: img/core_layout.png

   The drawn core, from left to right dt_loopfilter, dt_preamp, dt_latch and dt_chopper (``layout/render.py`` on the GDS that ``make layout`` draws).

Results
-------

Every figure in this section comes from the clean-clone ``.ci/run`` of revision 897a7c8, made with an empty HOME on the 8-core machine, unless it names another run. "Extracted" means dt_loopfilter, dt_chopper, dt_preamp and dt_latch simulated from their drawn layouts (Magic, capacitance only), with dt_bias, dt_frontend and dt_clkgen as xschem schematics with estimated wire loads; every transistor row and every block run of the model is run that way, and signoff prints such runs as "schematic" because those three leaves are schematics. "Model" means the Python model in ``model/sensor_model.py``, fed by block runs that the model bench makes in the same command at the same corner and mismatch seed. Noise figures are estimates from .noise, because ngspice has no periodic noise analysis.

That run ended in SIGNOFF PASS for signoff/core.toml and for signoff/deltatherm.toml. Every row was met, and each planted fault failed its row. It took 198.3 CPU-minutes and 33.8 minutes of wall time, at the budget of 200 CPU-minutes and over the aim of 30 minutes; the pending list says so, and it lists nothing else. The clean-clone run of revision 2979c1b, which differs only in tests and documents, gave the same 191 values in 219.8 CPU-minutes and 36.9 minutes.

Every row with every value it was judged on is in the tables that follow (generated by ``doc/results.py`` from the run's ``spec/values.csv``), and the figures that each bench printed besides are under Figures of each bench, after the benches' descriptions.

.. include:: results.rst

Whole circuit
~~~~~~~~~~~~~

The sensor bench runs the whole circuit for 256 cycles from reset, every analog block as transistors and dt_ctrl and dt_decim in ngspice through d_cosim. RST_N falls at 1 us and is released at 15 us, inside phase A. The run crosses the first chop turn at cycle 128, so its first half is straight and its second half crossed, and the 256-bit triangular window weights the two halves alike. The reading uses the constants above and is not trimmed. Besides μ, the reading, its error and the mean supply power from 32.5 us to 2592.5 us, the post script prints the loop and logic checks that project rows hold: the DEM states visited and the DEM steps that are not exactly one place after a bit 0 (dem_faults); the phase-B cycles whose select lines do not carry Q decoded through that cycle's CHOP, or carry both or neither (select_faults); the cycles in which SELP or SELN moves while PB or PBE is above VDD/2, counted on every time point of the run (select_moves); the chop turns; the SWAP changes; and the longest run of equal bits. The deck sets xtrtol = 5, a largest step of 200 ns and chgtol = 1e-13 (100 fC), each checked against a tighter setting on V2P − V2N at every decision (design notes). The power row is its own run at tt, 27 C, 1.8 V.

The transistor power includes the inverters that drive the logic's outputs. The logic itself runs in d_cosim and draws no supply current there, so its power comes from the flow's report (OpenROAD report_power at the 100 kHz clock, with Q toggling in half of the cycles and START and RST_N held). The power row is stated at tt, 27 C only; at ff, 85 C and 1.98 V the inverters leak, and that corner is not a row.

.. figure:: img/power.png

   Supply power of the whole circuit over 256 cycles, with the power row's 23 uW dashed, which applies at tt, 27 C only (sensor bench, extracted core, clean-clone ``.ci/run`` of revision 897a7c8).

Model of errors and noise
~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench (``benches/model_errors.py``) first runs the blocks at the corner and mismatch seed of the run, through the same models and cells that signoff gives every other bench.

- The front end with its bias gives VE1 and VE5 of all 12 DEM and SWAP states from −42 to 87 C, one dc sweep per state in 5 C steps with a cubic spline between them.
- The loop filter runs in closed loop with the chopper, preamplifier and latch as its load, at −40, 27 and 85 C, with the chopper straight and crossed (the decision then inverted in the select gates as dt_ctrl does), 14 cycles of the logic's dither sequence a state at chgtol = 1e-14. Each cycle's bit comes from the circuit. The run gives the charge packets of bit 0, bit 1 and the dither step, with switch injection and kickback in them, the phase-A share after a 0 and after a 1 (qa0, qa1), and the C2–CZ share after each decision (qz0, qz1) with its slope on V2 at the decision (qz_v2, the preamplifier's gate charge) and on the dither step (qz_step). What these terms leave of the cycle-to-cycle scatter is carried to the printed standard error of the trimmed error.
- The comparator's trip point is found after a 50 mV decision of each sign, with CHOP low and with CHOP high, at −40, 27 and 85 C, by a search steered by the latch's regeneration time to 5 uV. The trips are referred to V2P − V2N as the loop sees them. In seeded runs the same ngspice session then times the resolve of 300 uV beyond the trip point after a 50 mV decision of the other sign at −40 and 85 C, straight, as the comparator bench does; that is the figure of comparator_resolve_mismatch.
- The preamplifier's input-referred noise spectrum comes from .noise between 0.01 Hz and 100 MHz at the corner's temperature.

The modulator then runs in Python cycle by cycle. It uses the packets of each DEM and SWAP state, scaled by that state's junction voltages, and the packets and trip points of each cycle's chop state, brought to any temperature by the polynomial through the three block temperatures. It carries the LFSR dither of dt_ctrl, DEM after each bit 0 with SWAP once every round, and the chop sequence of dt_ctrl (pinned to it by a test against the RTL in Icarus). It holds the preamplifier's gate charge in phase A and returns it in phase B. kT/C noise enters as charge moved between two capacitors when the switch between them opens (variance kT times their series capacitance), and as charge of variance kT·C where the array's top plates are reset to VCM. Each conversion is weighted by the sinc² window of dt_decim and read with the constants above.

The error sweep covers −40 to 85 C in 1 C steps, with 0.05 C steps over ±1 C around the temperatures where μ is 2/5, 3/7 and 1/2, so that a dead zone would show as a step. The trimmed error is the worst error after subtracting the error at 27 C, and the untrimmed error is the worst error with no trim. The same sweep without the chop gives the unchopped figure. Resolution is the standard deviation of 4096 back-to-back 2048-cycle conversions at the corner's temperature, with the comparator's noise drawn as one continuous record from the .noise spectrum and kT/C noise in every cycle; it is a .noise estimate. The error by source is, for each term, the smooth (cubic) part of the change in the trimmed error when that term alone is set to its ideal: the comparator's offset, its recovery, the ratio of the bit-0 and bit-1 packets, the junction voltages after DEM and SWAP, qa and qz. "Curvature" is what remains with every term ideal, the constants' fit at that corner.

ctat_ratio is the bit-1 packet against Cu·VE1 at 27 C, straight. It sits below 1 by the extra capacitance on V1, and the project row ctat_packet holds it between 0.95 and 0.985 at tt. For that row the packet bench runs the packet run alone at 27 C with the chopper straight (``model_errors.py --ctat``), so neither the row nor its planted fault needs a whole model run.

Mismatch is drawn in instance order, so at one seed a device gets the same draw in two decks only if the same devices come before it in both. The model bench's block runs, the comparator bench and the whole circuit at one seed are therefore different dies, and no figure here compares a seed across benches; the agreement bench runs without mismatch.

.. figure:: img/model_error.png

   Model error after a one-point trim at 27 C (left, ±2.5 C dashed) and untrimmed (right, ±5 C dashed), every model run of the sign-off (model bench, extracted core, clean-clone ``.ci/run`` of revision 897a7c8).

.. figure:: img/model_resolution.png

   Spread of 4096 back-to-back 2048-cycle conversions at ss, 85 C, nominal, with the comparator's noise taken from .noise (model bench, .noise estimate, clean-clone ``.ci/run`` of revision 897a7c8).

Agreement
~~~~~~~~~

The agreement bench runs the sensor bench's whole-circuit deck for 256 cycles at the corner and its own temperature, and beside it the block runs of the model bench (junction voltages over ±3 C of that temperature, packets and trip points at it). The model then runs the same 256 cycles from reset with the same dither and chop sequences, without noise, and both bitstreams are weighted by the same triangular window; mu_difference is the locked row's figure.

One 256-cycle μ is too chaotic to resolve a model error of 0.5 C: it moves by 1e-4 or more when a trip point moves by a few microvolts, and stays put over tens of microvolts where the bits lock into a pattern. The bit sequence resolves it. The bench runs 801 copies of the model with their trip points shifted from −400 uV to +400 uV in both chop states, finds the shifts whose bits differ from the transistors' in the fewest cycles, and gives their median as a reading error through the copies' own reading slope (about 3 C/mV): model_error_c. On synthetic dies (26 temperatures and three dies, each with a few microvolts of trip shift and 20 uV rms of noise) the plain model gave at most 0.15 C and a model with a planted error of 0.5 C at least 0.36 C, so the project row model_error holds it at 0.3 C; a test plants the 0.5 C error (about 70 uV of offset) and sees the figure exceed the bound.

Comparator
~~~~~~~~~~

The comparator bench drives its phases with dt_clkgen from a clock through a kit resistor, loads dt_clkgen with the extracted loop filter, and feeds the comparator from the filter's C2 through kit switches closed by PAE, with CHOP driven through a kit resistor. The trip point is found in operation, after a 50 mV decision of the other sign and a full phase A, once for each sign, with CHOP low and with CHOP high; in the crossed state the decision is inverted as dt_ctrl inverts it, so every trip is referred to V2P − V2N as the loop sees it. chop_residual_uv is the mean of the four trips, what the chop leaves of the offset; the project row comparator_chop_residual holds it within ±50 uV at every corner, −40 and 85 C, half of the 100 uV that the budget's 0.7 C of offset drift allows at about 7 C/mV. chop_sign is +1 where the loop's bit follows V2P − V2N in the crossed state; the chop bench prints it from one transient at tt for the row comparator_chop_sign. resolve_ns is the shortest time from the rise of PAE to a valid Q for 300 uV beyond the trip point after a 50 mV decision of the other sign, straight, bracketed to 80 ns, plus the latch's time to a valid Q. A run is 25 or 26 transients in one ngspice process. In signoff/core.toml the same bench runs on the drawn leaves, with dt_bias and dt_clkgen from their schematics, because they are not part of the drawn core.

.. figure:: img/comparator_resolve.png

   resolve_ns at −40 and 85 C, nominal and with five mismatch seeds at every corner, against the 5000 ns limit (comparator and model benches, extracted, clean-clone ``.ci/run`` of revision 897a7c8).

Preamplifier, start-up and clock generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The preamp_noise deck carries the chopper in series with the inputs, which are held at VCM through inductors (a short at DC, open above about 0.2 mHz), and Q tied to VSS through 2 kΩ, so that the latch sits in one state at every corner. The noise is integrated over 50 Hz to 100 MHz and referred to the input by the low-frequency gain. The load resistors' noise is checked in every run on a copy of one load: its thermal noise at 1 kHz is within a factor of two of 4kTR.

The startup bench ramps the supply from 0 V in 10 us and in 1 ms, dips it to 0, 0.3, 0.5, 0.7, 0.9 and 1.1 V for 30 us and to 0.86, 0.88, 0.90 and 0.92 V for 1 ms, each with a 10 us ramp back, and steps it from 1.62 V to 1.98 V, with the loop filter's 26.2 pF on VCM. startup.time_us is the worst time until the bias current is within 1 % of its final value and stays there.

While the supply is too low for the core to carry its current, PBIAS is pulled to VSS and NCORE stays a few hundred millivolts up. A low-threshold device between the start-up node and PBIAS, gated by NCORE, then holds the start-up node on PBIAS for as long as the dip lasts, so the start-up device has the whole supply when it returns. In operation NCORE is at most 0.16 V above PBIAS (ss, −40 C, 1.62 V), and that device is off. Nothing discharges the start-up node while the supply is up, so a core that stops without a dip stays off. No supply event causes that state and no bench covers it. In a run outside CI (schematic, PBIAS pulled to VDD for 5 us) the core stayed off for the 700 us that followed at ss, −40 C, ss, 85 C, tt, 27 C and ff, 85 C.

The clkgen bench drives dt_clkgen through a kit resistor, loaded by dt_loopfilter, the preamplifier's EQ input and the latch, and prints the gaps, the leads of the top-plate phases, STROBE against PAE, EQ's release against PAE, the decision time and the block's current. STROBE rises a fraction of a nanosecond before PAE falls, so the latch decides while CR2 still shares with C2. This is kept: V2 is fully shared by then and no switch edge is in flight, and the differential kick of the decision on V2P − V2N is 0.05 uV (schematic, tt, −40 C, comparator deck with a 50 mV prior decision and a 300 uV step).

Logic
~~~~~

dt_ctrl and dt_decim are tested together as dt_logic. The decimator bench builds a Verilator testbench around them whose latch model returns each stream's bit through the chop, and compares every CODE with the model's sinc² filter of the same 2048 bits, and CHOP with bit 9 of the count from 384. Its conversions are the two recorded whole-circuit streams, all ones, all zeros, both alternating patterns, a single one at the first, peak, second-last and last bit, two LFSR streams and two loop-model streams, and the START cases of the conversion-control table above: pulses of 100 ns, 1 us and 9 us at four phases of the clock, START in reset and held over its release, START during the first conversion, held over DONE and near or at DONE, each followed by START when idle. The reset test in Icarus samples every output bit after reset and counts those that are X or Z. The dt_ctrl bench in Icarus checks BS, DEM, SWAP, the dither, FRST and CHOP cycle by cycle over 70,000 random cycles, and that SELP and SELN hold at every CLK rise and through phase A and decode Q with the chop and FRST of that cycle from the fall.

The flow is the stock OpenROAD flow for sky130hd, with its slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V) Liberty corners and a 5 % derate. The slack is taken on routed parasitics from OpenRCX. The SDC constrains a 100 ns clock, 100 times faster than the 100 kHz clock, so that the slack is meaningful, and every port budget is the same fraction of that period as of 10 us. START is a clock of its own for the catch flip-flop, with a bounded delay into the CLK domain and no hold check across, and RST_N is constrained to its release inside phase A. The project row logic_timing_checks counts the warnings of check_setup, so an unclocked or unconstrained path fails. The flow repairs hold only to a margin of 0.1 ns (``HOLD_SLACK_MARGIN``), so the hold slack at the fast corner stays small.

Planted faults
~~~~~~~~~~~~~~

Each planted fault is a patch in ``tests/faults`` that signoff applies to a copy of the project, which must fail its row.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row it must fail
     - Runs
   * - bias_startup_open
     - the start-up branch of dt_bias disconnected
     - startup
     - 6
   * - ctat_bottom_plate
     - the CTAT unit's phase-A bottom plate on VE5 in place of VE1, in the schematic and the layout
     - ctat_packet (packet bench, tt)
     - 1
   * - chopper_straight
     - dt_chopper's crossed outputs wired straight, in the schematic and the layout
     - comparator_chop_sign (chop bench, tt)
     - 1
   * - decim_accumulator_short
     - dt_decim's accumulator one bit short
     - logic_bench
     - 1
   * - ptat_via_open (signoff/core.toml)
     - a PTAT unit's top-plate via left out of the layout script
     - LVS of dt_loopfilter
     - 1

In the run each fault failed its row: decim_accumulator_short gave logic_bench 2 failures (the two all-ones conversions), chopper_straight gave chop_sign = −1, bias_startup_open gave startup 200 us in all six runs, the length of the window that the bench prints for a bias current that never settles, ctat_bottom_plate gave ctat_ratio = 1.00195, and ptat_via_open left LVS with 15 MIM devices in the layout against 14 in the schematic. On a patched copy at tt outside CI the CTAT fault also moved the model's trimmed error to 1.79 C and its untrimmed error to 7.39 C.

Figures of each bench
~~~~~~~~~~~~~~~~~~~~~

.. include:: bench_figures.rst


Records outside CI
------------------

These runs are too long for CI. Each is a make target whose result is recorded here with the revision it ran on; none has been repeated on the current circuit.

Recorded streams
~~~~~~~~~~~~~~~~

``make streams`` runs the whole circuit of revision 2582ecd through one 2048-cycle conversion from reset at tt, with dt_decim in the transient, and records the bits and CODE in ``tests/cases``. It is not part of CI. These are the only whole-circuit runs in which the chop turns (at cycles 512, 1024 and 1536). The reading uses the constants of ``model/constants.json`` and is not trimmed.

.. list-table:: Whole circuit, one 2048-cycle conversion (streams bench, extracted core)
   :header-rows: 1

   * - Corner
     - Die temperature
     - μ (CODE / 2^20)
     - CODE
     - Model's filter of the same bits
     - Reading
     - Error
     - ngspice analysis time
   * - tt, 1.8 V
     - −40 C
     - 0.37024
     - 388230
     - 388230
     - −40.40 C
     - −0.40 C
     - 3349 s
   * - tt, 1.8 V
     - 85 C
     - 0.56409
     - 591489
     - 591489
     - 84.53 C
     - −0.47 C
     - 2846 s

With the chop turning, the untrimmed error of a full conversion is −0.40 C and −0.47 C, against −1.52 C and −1.32 C from the 256 unchopped cycles of the sensor bench at the same points.

Crossings of the specification's ranges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each block's shortest bench was run once outside CI at the crossings that the ranges allow: slow devices cold, fast devices hot at the low supply, and the passives against the transistors (resistors and capacitors high with fast devices, low with slow ones). The front end and the loop filter have no bench of their own, so the 256-cycle sensor bench stands for them.

This run was not repeated for revision 2582ecd. The figures below come from ``make crossings`` (corners in ``benches/crossings.toml``, extracted core) on revision d29ed31, with preamp_noise run again on revision 6e25d82 and the startup bench (start-up, VCM and unit-current columns) run again on the present dt_bias with its 1 ms dips (schematic). The circuit has changed since then. The chopper was added in front of the preamplifier and drawn, dt_decim joined dt_ctrl in the transient, the chop entered dt_ctrl, the sensor bench took its xtrtol setting and the comparator bench its in-place sources.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Reading error
     - Power
     - resolve_ns
     - Preamplifier noise
     - Bandwidth
     - Output common mode
   * - ss, 1.62 V, −40 C, R and C high
     - −0.92 C
     - 9.7 uW
     - 2378 ns
     - 18.6 uV rms
     - 264 kHz
     - 0.308 V
   * - ff, 1.62 V, 85 C, R and C low
     - −0.86 C
     - 17.6 uW
     - 1513 ns
     - 25.4 uV rms
     - 397 kHz
     - 0.457 V
   * - ff, 1.98 V, −40 C, R and C high
     - −1.32 C
     - 11.0 uW
     - 2279 ns
     - 18.5 uV rms
     - 248 kHz
     - 0.302 V
   * - ff, 1.98 V, 85 C, R and C high
     - −1.13 C
     - 17.5 uW
     - 2446 ns
     - 22.1 uV rms
     - 237 kHz
     - 0.455 V
   * - ss, 1.62 V, −40 C, R and C low
     - −1.36 C
     - 13.1 uW
     - 1478 ns
     - 20.6 uV rms
     - 442 kHz
     - 0.314 V
   * - ss, 1.62 V, 85 C, R and C low
     - −1.48 C
     - 18.3 uW
     - 1492 ns
     - 24.9 uV rms
     - 420 kHz
     - 0.467 V

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start-up (worst ramp or dip)
     - VCM settled
     - Unit current over supply
     - Clock gap
     - Lead
     - Q before phase B
   * - ss, 1.62 V, −40 C, R and C high
     - 14.4 us
     - 33.2 us
     - 0.42 %
     - 113 ns
     - 20.9 ns
     - 210 ns
   * - ff, 1.62 V, 85 C, R and C low
     - 7.3 us
     - 15.7 us
     - 0.29 %
     - 66 ns
     - 13.7 ns
     - 127 ns
   * - ff, 1.98 V, −40 C, R and C high
     - 11.2 us
     - 31.6 us
     - 0.35 %
     - 103 ns
     - 15.4 ns
     - 200 ns
   * - ff, 1.98 V, 85 C, R and C high
     - 4.8 us
     - 22.3 us
     - 0.30 %
     - 119 ns
     - 16.4 ns
     - 201 ns
   * - ss, 1.62 V, −40 C, R and C low
     - 9.6 us
     - 22.0 us
     - 0.42 %
     - 66 ns
     - 15.5 ns
     - 124 ns
   * - ss, 1.62 V, 85 C, R and C low
     - 7.6 us
     - 16.4 us
     - 0.39 %
     - 69 ns
     - 14.8 ns
     - 125 ns

In that run no block stopped working and no row was missed at any crossing, so no crossing became a row of its own. Two design targets that no row bounds were missed: the preamplifier's bandwidth falls to 237 kHz and 248 kHz with fast devices and high passives (target 255 to 500 kHz; phase A then holds 7.4 time constants in place of 8), and its output common mode reaches 0.467 V with slow devices and low passives at 85 C (window 0.29 to 0.46 V). The comparator still resolves in 2446 ns at the first and the noise is within its row at both.

Loop model
~~~~~~~~~~

The loop model (``model/loop_design.py``) is the charge-sharing filter with nominal capacitors, first-order junction voltages and ideal switches, with which the capacitor ratios, the zero and the dither were chosen. It has not changed since the figures below were first recorded, and ``make loop`` on revision 2582ecd gives them again.

.. list-table:: Loop model (``make loop`` on revision 2582ecd)
   :header-rows: 1

   * - Figure
     - Value
   * - longest run of equal bits, μ = 0.30 to 0.60, dither on
     - 6
   * - peak V2P − V2N over the same sweep
     - 3.43 mV
   * - reading error peak to peak over ±1 C in 0.05 C steps, dither on (μ = 2/5, 3/7, 1/2)
     - 0.22, 0.22, 0.30 C
   * - the same, dither off
     - 1.29, 0.74, 1.55 C
   * - conversion constants (``make constants``, tt, front end and bias schematics)
     - a0 = −291.60, a1 = 700.80, a2 = −60.28; fit residual 0.13 C

.. figure:: img/loop_dead_zone.png

   Reading error around μ = 1/2 with and without dither, in 0.05 C steps (loop model, ``model/plots.py``, revision 2582ecd).

.. figure:: img/loop_stability.png

   Longest run of equal bits and peak comparator input over μ (loop model, ``model/plots.py``, revision 2582ecd).

.. figure:: img/junction_voltages.png

   VE1 and VE5 − VE1 of the front end at tt (schematic dt_bias and dt_frontend, the junction table that ``make constants`` wrote into ``model/constants.json``).

CPU time
--------

.. list-table:: CPU of each bench (clean-clone ``.ci/run`` of revision 897a7c8, eight runs sharing the 8 cores)
   :header-rows: 1

   * - Bench
     - CPU per run
     - Runs in CI
     - Total
   * - model (block runs, then the Python model)
     - 254 s to 477 s, the seeded runs with the resolve search the longest
     - 17, and 1 more for the CTAT fault
     - 108 minutes
   * - sensor (256 cycles, whole circuit)
     - 274 s to 333 s of ngspice analysis time
     - 8 (tt, 27 C twice, for power and for conversion_typical)
     - 39 minutes
   * - agreement (whole circuit and block runs side by side)
     - 337 s to 434 s
     - 3
     - 19 minutes
   * - comparator (25 or 26 transients)
     - 64 s to 89 s
     - 6 in each configuration
     - about 15 minutes
   * - chop (one transient)
     - 4 s
     - 1, and 1 more for the chopper fault
     -
   * - clkgen, startup, preamp_noise
     - 14 s, 17 s and 3 s (one run each at tt, outside CI)
     - 6, 6 and 7, and 6 more startup runs for its fault
     - about 5 minutes
   * - decimator, flow
     - 14 s and 236 s (one run each at tt, outside CI)
     - 1 each, and 1 more decimator run for its fault
     - about 4 minutes

Building, the layout, DRC, LVS, extraction and the 261 tests take the remaining few minutes. The CPU of a run grows by 30 % to 40 % when all eight cores are busy: a model run took 340 s alone at tt and 254 s to 514 s in the two CI runs, and the two clean-clone runs of the same figures took 198.3 and 219.8 CPU-minutes. The whole run therefore sits at the budget of 200 CPU-minutes, most of it the model bench; the design notes keep the profile.
