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
     - STROBE rises, the latch decides, Q sets SELP and SELN combinationally.
   * - B
     - Array top plates, C1 and CR2 share; the bottom plates move by the bit. C2 shares with CZ.
     - The preamplifier outputs are equalised.

Bit 0 moves the positive half's PTAT array from VE1 to VE5 and bit 1 moves its CTAT unit from VE1 to VSS; the negative half takes the same charges with the opposite sign. Injection, clock feedthrough and kickback are therefore common mode. The bit decided at the end of phase A steers phase B of the same cycle and reaches the comparator at the start of the next phase A, so the loop has one cycle of delay. C2 is kept apart from the memory capacitor CZ, so the comparator sees a weighted sum of V1 and the slow CZ state, which places the stabilising zero (Sen, Design of Sampling Mixer and A/D Converter for High IF Digitization, sections 4.2 and 4.4.1). Because each cycle resets the array's top plates to VCM, the filter's DC gain is one and a comparator offset Vos enters the balance as (α + 1)·Vos, about 7 C/mV, unless it is chopped as below.

DEM advances only after a bit-0 cycle, so every six PTAT packets use all six units, and SWAP exchanges the two pnp devices once every DEM round. The dither is one bit of a 16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1, reload value 0xACE1) as a level; the dither unit's bottom plate moves between VE1 and VE5, so its charge is the first difference of the sequence and has zero mean. FRST holds C1, CR2, C2 and CZ of both halves at VCM during reset and for one cycle after dt_decim's restart pulse, reloads the LFSR and clears DEM and SWAP.

The comparator is chopped. dt_chopper passes V2P and V2N to the preamplifier straight while CHOP is low and crossed while it is high, and dt_ctrl inverts Q in the same cycles before it registers BS, drives SELP and SELN and steps DEM. CHOP is bit 9 of dt_ctrl's count of cycles since FRST, so the four quarters of a conversion run straight, crossed, straight and crossed. The triangular weights of the four quarters cancel, and so do the loop's settling steps at the three turns, so the comparator's offset and its drift with temperature leave the reading. Outside a conversion CHOP goes on turning every 512 cycles.

Conversion
----------

A conversion is 2048 cycles of the modulator from FRST. dt_decim weights bit k of the conversion by k + 1 for k below 1024 and by 2047 − k from there on, which is two cascaded 1024-cycle boxcars, and sums the weights of the ones into CODE. CODE runs from 0 to 2^20, and μ = CODE / 2^20 is the triangular-weighted mean that the model and the benches use.

.. list-table::
   :header-rows: 1

   * - Event
     - Behaviour
   * - RST_N released
     - A conversion starts by itself. BUSY is high from reset, and dt_ctrl holds FRST for the first cycle.
   * - START rises while BUSY is low
     - The edge passes a two-stage synchroniser. BUSY rises at the third CLK rise after it, and dt_decim sends dt_ctrl a one-cycle restart, so FRST covers the next cycle.
   * - START held high
     - One conversion. The next needs a new rising edge.
   * - START moves while BUSY is high
     - Ignored. An edge that reaches the synchroniser after DONE starts the next conversion, one to three cycles after DONE.
   * - End of conversion
     - DONE is high for one cycle, 2051 cycles after BUSY rose (three cycles of the BS pipeline and 2048 bits). CODE is loaded with DONE and holds until the next DONE; BUSY falls with DONE.

Ports
-----

.. list-table:: deltatherm (netlist/deltatherm.spice)
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - CLK
     - input
     - 100 kHz, 50 % duty
   * - RST_N
     - input
     - active low; dt_ctrl is reset at the first CLK rise while it is low
   * - START
     - input
     - a rising edge while BUSY is low starts a conversion; asynchronous, synchronised inside
   * - BS
     - output
     - the bitstream, registered at CLK rise (the bit of the previous cycle)
   * - CODE[20:0]
     - output
     - sinc² code of the last conversion, 0 to 2^20, held from DONE to the next DONE
   * - BUSY
     - output
     - high while a conversion runs
   * - DONE
     - output
     - high for one cycle when CODE is loaded

.. list-table:: Leaf cells
   :header-rows: 1

   * - Cell
     - Ports
     - Content
   * - dt_bias
     - VDD VSS PBIAS VCM
     - weak-inversion beta multiplier (density ratio 8, res_high_po W = 0.35 um, L = 159 um) with low-threshold self-cascodes on both core NMOS devices, a start-up re-armed by a VCM-gated sink whenever the core current is missing, VCM from a 0.2 uA diode branch with a lift that charges the loop filter's 26 pF, 3.2 pF on PBIAS; 0.89 uA at tt, 27 C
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

.. list-table:: Drawn leaves (``signoff run signoff/core.toml``, clean-clone run of revision 2582ecd)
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
     - Two mirror-image halves. Every signal track is a left and right pair at one height or lies on the axis, supply shields run between the regeneration nets, and ON and OP cross once in a shielded channel.
     - pass, pass
     - 410 fF
   * - dt_chopper
     - 14.45 um × 16.03 um (232 um²)
     - Two mirror-image halves. The CHOPB inverter is split into parallel halves on both sides of the axis, OUTP and OUTN are a track pair at one height, INP and INN run the full width between VSS shields, and every input strip has the same length. OUTP and OUTN each carry 1.084 fF of wiring, equal within 0.01 %.
     - pass, pass
     - 25.6 fF

Extraction is capacitance only. Magic adds about 2.8 fF of plate-to-plate wiring to every MIM unit, which scales all the filter's capacitors together. The metal5 top-plate lanes of one half pass over bottom plates of the other half's units in the matched group, so the extracted PTAT-to-CTAT ratio is 13.95 in place of 14, about −0.55 C. The whole circuit reads about 1.5 C lower with the drawn core than with the schematics. At tt, 27 C the sensor bench reads −1.38 C with the drawn core, and read +0.15 C with the schematics in an earlier run, made before the chopper was added. The rest of that shift is not explained, and the one-point trim removes it.

The latch's input offset is about 30 mV per fF of imbalance between ON and OP, because its input pair runs at a large overdrive once its tail jumps to VDD, so its wiring is drawn mirror-symmetric. Its about 410 fF of wiring makes a decision near the trip point take up to 139 ns at ss, −40 C, against 24 ns on the schematic. Q still settles at least 120 ns before the first phase-B switch at every corner.

.. figure:: img/core_layout.png

   The drawn core, from left to right dt_loopfilter, dt_preamp, dt_latch and dt_chopper (``layout/render.py`` on the GDS of revision 2582ecd).

Results
-------

Figures below come from the clean-clone ``.ci/run`` of revision 2582ecd, unless a line names another run. That run builds everything from source in a fresh clone with an empty HOME, runs the tests and then ``signoff run`` on both configurations side by side. "Extracted" means dt_loopfilter, dt_chopper, dt_preamp and dt_latch simulated from their drawn layouts (Magic, capacitance only), with dt_bias, dt_frontend and dt_clkgen as xschem schematics with the estimated wire loads of ``netlist/wireloads.spice``. Signoff's own table marks these rows "on the schematic" because three blocks have no layout, while the cells of every run are the extracted leaves. "Schematic" means a bench whose blocks are all schematics, and "model" the Python model fed by block runs on the extracted core in the same command.

In the first clean-clone run (revision 2582ecd) ``signoff run signoff/core.toml`` ended in SIGNOFF PASS and ``signoff run signoff/deltatherm.toml`` in SIGNOFF FAIL: the sensor bench at ff, −40 C had not finished after its 10-minute limit, so conversion_corners and the five project rows from the same runs had no value there. The bench now allows 25 minutes. A second clean-clone run (revision 0f575ea, which changes nothing that CI runs but that limit) ended in SIGNOFF PASS for both configurations, with every row met and ``signoff/pending`` empty, in 70 minutes of wall time; every figure that both runs made is the same (123 of 123), and the figures at ff, −40 C below are from the second run. The stretch row untrimmed_error is missed in both and gates nothing.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Where
     - Source
   * - trimmed_error
     - at most 2.5 C
     - 0.29 to 2.00 C over 15 runs, worst at tt, seed 3 (−37 C)
     - tt, ss, ff, five seeds each, −40 to 85 C
     - model
   * - untrimmed_error (stretch)
     - at most 5 C
     - missed in 2 of 15 runs (5.67 C at ff, seed 3, and 5.51 C at tt, seed 3), the others 0.28 to 4.04 C
     - tt, ss, ff, five seeds each, −40 to 85 C
     - model
   * - resolution
     - at most 0.15 C rms
     - 0.056 C rms (.noise estimate)
     - ss, 85 C, nominal
     - model
   * - resolution_stretch (stretch)
     - at most 0.08 C rms
     - met: 0.056 C rms (.noise estimate)
     - ss, 85 C, nominal
     - model
   * - model_agreement
     - at most 0.01
     - 0.00012 to 0.00031, worst at tt
     - tt, ss, ff at the corner's temperature
     - model against extracted core
   * - comparator_resolve
     - at most 5000 ns
     - 1382 to 2431 ns, worst at ss, 85 C, the same in both configurations
     - tt, ss, ff at −40 and 85 C
     - extracted
   * - preamp_noise
     - at most 60 uV rms
     - 23.9 uV rms (.noise estimate)
     - ss, 85 C
     - extracted preamplifier, .noise estimate
   * - startup
     - at most 50 us
     - 26.4 us (ss, −40 C, a dip to 0.9 V)
     - tt, ss, ff at −40 and 85 C
     - schematic
   * - power
     - at most 23 uW
     - 14.55 uW
     - tt, 27 C, 1.8 V
     - extracted
   * - conversion_typical
     - −5 to 5 C
     - −1.52 to −1.32 C (worst −40 C)
     - tt at −40, 27 and 85 C
     - extracted
   * - conversion_corners
     - −10 to 10 C
     - −1.52 to −0.84 C (ff, −40 C: −1.48 C, from the second run)
     - tt, ss, ff at −40 and 85 C
     - extracted
   * - logic_bench
     - 0 failures
     - 0 failures in 15 conversions
     - one run
     - register level (Verilator)
   * - logic_reset
     - 0 unknown outputs
     - 0 of 36 output bits
     - one run
     - register level (Icarus)
   * - logic_setup_slack
     - at least 0 ns
     - 17.765 ns
     - slow and fast, 5 % derate
     - routed, OpenROAD
   * - logic_hold_slack
     - at least 0 ns
     - 0.091 ns
     - slow and fast, 5 % derate
     - routed, OpenROAD
   * - logic_routed
     - 0 violations
     - 0
     - one run
     - routed, OpenROAD

.. list-table:: Rows of the project
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Source
   * - comparator_resolve_mismatch, five seeds at every corner, −40 and 85 C
     - at most 5000 ns
     - 1393 to 2641 ns (worst ss, −40 C, seed 5)
     - extracted
   * - preamp_noise_corners, every corner, −40 and 85 C
     - at most 60 uV rms
     - 19.8 to 25.9 uV rms (worst ff, 85 C)
     - extracted preamplifier, .noise estimate
   * - unit_supply, unit current from 1.62 V to 1.98 V
     - at most 1 %
     - 0.29 to 0.42 %
     - schematic
   * - vcm_settle, after every ramp and dip
     - at most 50 us
     - 15.8 to 36.1 us
     - schematic
   * - clock_gap
     - at least 20 ns
     - 59.0 ns at the least (ff, −40 C)
     - schematic dt_clkgen, extracted loads
   * - clock_lead
     - at least 5 ns
     - 11.05 ns at the least (ff, −40 C)
     - schematic dt_clkgen, extracted loads
   * - clock_decision_margin
     - at least 20 ns
     - 120.9 ns at the least (ff, −40 C)
     - schematic dt_clkgen, extracted latch
   * - dem_faults, select_faults
     - 0
     - 0 in every run (ff, −40 C from the second run)
     - extracted
   * - dem_states
     - 6
     - 6 in every run (ff, −40 C from the second run)
     - extracted
   * - swap_changes
     - at least 1
     - 18 to 26 (ff, −40 C: 26, from the second run)
     - extracted
   * - longest_run
     - at most 8
     - 5 in every run (ff, −40 C from the second run)
     - extracted

Whole circuit
~~~~~~~~~~~~~

The sensor bench runs the whole circuit for 256 cycles from reset, with dt_ctrl and dt_decim in ngspice through d_cosim. The reading uses the constants of ``model/constants.json`` and is not trimmed. The 256 cycles end before the first turn of the chop at cycle 512, so these runs see the comparator straight only.

.. list-table:: Whole circuit, 256 cycles from reset (sensor bench, extracted core)
   :header-rows: 1

   * - Corner
     - Die temperature
     - μ (triangular)
     - Reading
     - Error
     - Power
     - Longest run
     - DEM states
     - Swap changes
     - CPU
   * - tt, 1.8 V
     - −40 C
     - 0.36853
     - −41.52 C
     - −1.52 C
     - 11.83 uW
     - 5
     - 6
     - 26
     - 585 s
   * - tt, 1.8 V
     - 27 C
     - 0.47180
     - 25.62 C
     - −1.38 C
     - 14.55 uW
     - 5
     - 6
     - 22
     - 523 s
   * - tt, 1.8 V
     - 85 C
     - 0.56274
     - 83.68 C
     - −1.32 C
     - 17.06 uW
     - 5
     - 6
     - 18
     - 542 s
   * - ss, 1.62 V
     - −40 C
     - 0.36957
     - −40.84 C
     - −0.84 C
     - 9.67 uW
     - 5
     - 6
     - 26
     - 590 s
   * - ss, 1.62 V
     - 85 C
     - 0.56256
     - 83.56 C
     - −1.44 C
     - 13.70 uW
     - 5
     - 6
     - 18
     - 550 s
   * - ff, 1.98 V
     - −40 C
     - 0.36859
     - −41.48 C
     - −1.48 C
     - 14.75 uW
     - 5
     - 6
     - 26
     - 538 s (second run; time-out after 10 minutes in the first)
   * - ff, 1.98 V
     - 85 C
     - 0.56305
     - 83.87 C
     - −1.13 C
     - 24.43 uW
     - 5
     - 6
     - 18
     - 588 s

The CPU column is ngspice's analysis time in the CI run, with other runs sharing the 8 cores. In every finished run the DEM word visited all six states, moved exactly one place after every bit-0 cycle and never after a bit 1 (``dem_faults`` = 0), and every phase B was steered by the decision of its own cycle (``select_faults`` = 0). The power row is its own run of the same deck at tt, 27 C, and gave the same figures in 557 s.

The run at ff, −40 C is slower than the others, not stuck. In the first run it passed the bench's 10-minute limit; the agreement bench, which runs the same deck as its own process, finished there in 652 s of analysis time with μ = 0.36859. The bench now allows 25 minutes, and the second clean-clone run (revision 0f575ea) finished it in 538 s with the same μ; its row is in the table above. In the previous clean-clone run (revision 19dd675, before the chopper and the decimator were in the transient) the eight sensor runs took 317 to 375 s each.

Power at ff, 85 C and 1.98 V is 24.43 uW, above the 23 uW of the power row, which is stated at tt, 27 C, 1.8 V only (22.75 uW in the run of revision 19dd675).

.. figure:: img/power.png

   Supply power of the whole circuit over 256 cycles, with the power row's 23 uW dashed, which applies at tt, 27 C only, and no point at ff, −40 C (sensor bench, extracted core, clean-clone run of revision 2582ecd).

.. list-table:: Power at tt, 27 C, 1.8 V
   :header-rows: 1

   * - Part
     - Power
     - Source
   * - transistors, the whole circuit over a conversion (power row)
     - 14.55 uW
     - sensor bench, extracted core
   * - logic, dt_ctrl and dt_decim at 100 kHz
     - 0.97 uW
     - OpenROAD report_power on the routed design, sky130_fd_sc_hd tt, 25 C, 1.80 V
   * - sum
     - 15.52 uW
     - transistors and logic

The logic power assumes that Q toggles in half of the cycles and that START and RST_N stay put. In the transient the logic runs in d_cosim and draws no supply current, so the two parts do not overlap. The transistor figure includes the inverters that drive the logic's outputs.

Model of errors and noise
~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench (``benches/model_errors.py``) first runs the blocks at the corner and mismatch seed of the run, through the same models and cells that signoff gives every other bench, so the drawn leaves are extracted and dt_bias, dt_frontend and dt_clkgen are schematics. The front end with its bias gives VE1 and VE5 of all 12 DEM and SWAP states from −42 to 87 C, one dc sweep per state in 5 C steps with a cubic spline between them. The loop filter runs in closed loop with the chopper, preamplifier and latch as its load, at −40, 27 and 85 C, with full 5 us phases and 20 cycles of the logic's dither sequence. Each cycle's bit comes from the circuit, and the run yields the charge packets of bit 0, bit 1 and the dither step with switch injection included. The comparator's trip point is found after a 50 mV prior decision of each sign at −40, 27 and 85 C, all in one ngspice process. Their mean is the offset, and half their difference the recovery term. The preamplifier's input-referred noise spectrum comes from .noise between 0.01 Hz and 100 MHz at the corner's temperature.

The modulator then runs in Python cycle by cycle. It uses the packets of each DEM and SWAP state, scaled by that state's junction voltages, and brings packets and trip points to any temperature by the polynomial through the three block temperatures. It carries the LFSR dither of dt_ctrl, DEM after each bit 0 with SWAP once every round, and the chop by quarters, which turns the sign of the offset at cycles 512, 1024 and 1536. kT/C noise enters as charge moved between two capacitors when the switch between them opens (variance kT times their series capacitance), and as charge of variance kT·C only where the array's top plates are reset to VCM. Each conversion is weighted by the sinc² window of dt_decim and read with the constants of ``model/constants.json``.

The error sweep covers −40 to 85 C in 1 C steps, with 0.05 C steps over ±1 C around the temperatures where μ is 2/5, 3/7 and 1/2, so that a dead zone would show as a step. The trimmed error is the worst error after subtracting the error at 27 C, and the untrimmed error is the worst error with no trim. The same sweep without the chop gives the unchopped figure. Resolution is the standard deviation of 4096 back-to-back 2048-cycle conversions at the corner's temperature, with the comparator's noise drawn as one continuous record from the .noise spectrum (the part above half the clock folded in as white noise) and kT/C noise in every cycle. It is a .noise estimate, because ngspice has no periodic noise analysis.

.. list-table:: Model of errors and noise (model bench, extracted core, the other blocks schematic)
   :header-rows: 1

   * - Corner
     - Seed
     - Offset at −40 C
     - Offset at 85 C
     - Offset drift
     - Trimmed error, no chop
     - Trimmed error
     - Untrimmed error
     - Resolution (.noise estimate)
     - CPU
   * - tt
     - 1
     - −0.77 mV
     - −0.76 mV
     - 0.02 mV
     - 0.34 C
     - 0.29 C
     - 2.64 C
     - 0.048 C rms
     - 249 s
   * - tt
     - 2
     - −2.25 mV
     - −1.03 mV
     - 1.21 mV
     - 2.33 C
     - 0.89 C
     - 3.78 C
     - 0.041 C rms
     - 252 s
   * - tt
     - 3
     - −4.32 mV
     - −2.59 mV
     - 1.73 mV
     - 6.85 C
     - 2.00 C
     - 5.51 C
     - 0.034 C rms
     - 268 s
   * - tt
     - 4
     - −4.15 mV
     - −2.33 mV
     - 1.82 mV
     - 4.71 C
     - 0.40 C
     - 0.58 C
     - 0.058 C rms
     - 274 s
   * - tt
     - 5
     - +9.29 mV
     - +4.58 mV
     - 4.71 mV
     - 12.97 C
     - 0.63 C
     - 3.33 C
     - 0.081 C rms
     - 309 s
   * - ss
     - nominal
     - +0.14 mV
     - +0.09 mV
     - 0.05 mV
     - 0.14 C
     - 0.29 C
     - 0.99 C
     - 0.056 C rms
     - 220 s
   * - ss
     - 1
     - −0.80 mV
     - −0.81 mV
     - 0.01 mV
     - 1.57 C
     - 1.51 C
     - 2.51 C
     - 0.040 C rms
     - 254 s
   * - ss
     - 2
     - −2.11 mV
     - −1.21 mV
     - 0.90 mV
     - 1.98 C
     - 0.44 C
     - 3.22 C
     - 0.061 C rms
     - 286 s
   * - ss
     - 3
     - −4.05 mV
     - −2.41 mV
     - 1.65 mV
     - 6.03 C
     - 1.52 C
     - 3.41 C
     - 0.066 C rms
     - 291 s
   * - ss
     - 4
     - −3.79 mV
     - −2.13 mV
     - 1.66 mV
     - 4.61 C
     - 0.32 C
     - 0.28 C
     - 0.051 C rms
     - 220 s
   * - ss
     - 5
     - +8.34 mV
     - +4.16 mV
     - 4.18 mV
     - 11.68 C
     - 0.75 C
     - 2.90 C
     - 0.059 C rms
     - 241 s
   * - ff
     - 1
     - −0.61 mV
     - −0.67 mV
     - 0.05 mV
     - 0.41 C
     - 0.47 C
     - 3.58 C
     - 0.053 C rms
     - 194 s
   * - ff
     - 2
     - −1.84 mV
     - −0.65 mV
     - 1.19 mV
     - 2.51 C
     - 0.91 C
     - 3.50 C
     - 0.052 C rms
     - 208 s
   * - ff
     - 3
     - −4.39 mV
     - −2.72 mV
     - 1.68 mV
     - 6.19 C
     - 1.51 C
     - 5.67 C
     - 0.061 C rms
     - 235 s
   * - ff
     - 4
     - −4.24 mV
     - −2.44 mV
     - 1.81 mV
     - 3.93 C
     - 1.17 C
     - 0.96 C
     - 0.052 C rms
     - 238 s
   * - ff
     - 5
     - +9.39 mV
     - +4.70 mV
     - 4.69 mV
     - 13.60 C
     - 0.46 C
     - 4.04 C
     - 0.041 C rms
     - 229 s

Offsets are the comparator's, referred to V2P − V2N, and the drift is their spread over −40, 27 and 85 C. Resolution is taken at the corner's own temperature (27 C at tt, 85 C at ss, −40 C at ff), and the resolution row judges the nominal run at ss only. The trimmed_error and untrimmed_error rows judge the 15 seeded runs. The nominal run at ss is printed with them but judged for resolution only.

With the chop the trimmed error is 0.29 to 2.00 C over the 15 seeded runs, against 0.34 to 13.60 C without it. Where the offset is small (seed 1 at every corner, and the nominal run at ss) the chop moves the trimmed error by 0.15 C or less, either way. Every trimmed error above 1 C has its worst point at the cold end, from −40 to −37 C. The untrimmed error misses its stretch bound of 5 C in two runs: 5.51 C at tt, seed 3, and 5.67 C at ff, seed 3, both with a comparator offset near −4.3 mV at −40 C. Resolution meets both its row (0.15 C rms) and its stretch bound (0.08 C rms) at ss, 85 C. Among the seeded runs, where it is not judged, it reaches 0.081 C rms at tt, seed 5.

.. figure:: img/model_error.png

   Model error after a one-point trim at 27 C (left, ±2.5 C dashed) and untrimmed (right, ±5 C dashed), 16 runs at tt, ss and ff (model bench, extracted core, clean-clone run of revision 2582ecd).

.. figure:: img/model_resolution.png

   Spread of 4096 back-to-back 2048-cycle conversions at ss, 85 C, nominal, with the comparator's noise taken from .noise (model bench, .noise estimate, clean-clone run of revision 2582ecd).

Agreement
~~~~~~~~~

The agreement bench runs the sensor bench's whole-circuit deck for 256 cycles at the corner and its own temperature, and beside it the same block runs as the model bench (junction voltages over ±3 C of that temperature, packets and trip points at it). The model then runs the same 256 cycles from reset with the same dither sequence, without noise and without a chop turn, and both bitstreams are weighted by the same triangular window.

.. list-table:: Model against transistors, 256 cycles (agreement bench, extracted core)
   :header-rows: 1

   * - Corner
     - Temperature
     - μ, transistors
     - μ, model
     - Bits differing
     - abs(difference)
     - CPU
   * - tt, 1.8 V
     - 27 C
     - 0.471802
     - 0.472107
     - 33
     - 0.000305
     - 582 s
   * - ss, 1.62 V
     - 85 C
     - 0.562561
     - 0.562805
     - 26
     - 0.000244
     - 609 s
   * - ff, 1.98 V
     - −40 C
     - 0.368591
     - 0.368713
     - 14
     - 0.000122
     - 710 s

The CPU column counts the bench and its ngspice processes together, of which the whole circuit took 541 s, 557 s and 652 s of analysis time. The transistors' μ at tt, 27 C and ss, 85 C equals that of the sensor bench at the same point. The difference is at most 0.00031, about 0.2 C, against the row's 0.01.

Comparator
~~~~~~~~~~

.. list-table:: Comparator (comparator bench, extracted chopper, preamplifier, latch and loop filter)
   :header-rows: 1

   * - Corner
     - Trip after a 0
     - Trip after a 1
     - Latch to valid Q
     - resolve_ns (worse sign)
   * - tt, −40 C
     - 198 uV
     - 243 uV
     - 20.5 ns
     - 1804 ns
   * - tt, 85 C
     - 129 uV
     - 143 uV
     - 10.4 ns
     - 1931 ns
   * - ss, −40 C
     - 134 uV
     - 152 uV
     - 139.5 ns
     - 2390 ns
   * - ss, 85 C
     - 95 uV
     - 89 uV
     - 19.2 ns
     - 2431 ns
   * - ff, −40 C
     - 256 uV
     - 321 uV
     - 8.0 ns
     - 1382 ns
   * - ff, 85 C
     - 164 uV
     - 197 uV
     - 6.2 ns
     - 1500 ns

The trip point is found in operation: after a 50 mV decision of the other sign and a full phase A, once for each sign, and the 300 uV step is taken from that point. The comparator bench drives its phases with dt_clkgen from a clock through a kit resistor, loads dt_clkgen with the extracted loop filter, and closes its input switches with PAE, so resolve_ns runs from the rise of PAE to a valid Q. The chopper is held straight. Each run is 53 transients in one ngspice process. In signoff/core.toml the same bench on the same extracted leaves gave the same six figures. dt_bias and dt_clkgen come there from their schematics, because they are not part of the drawn core.

.. figure:: img/comparator_resolve.png

   resolve_ns at −40 and 85 C, nominal (dots) and five mismatch seeds (crosses) at every corner, against the 5000 ns limit (comparator bench, extracted, clean-clone run of revision 2582ecd).

.. list-table:: Comparator trip point under mismatch, five fixed seeds (comparator bench, extracted)
   :header-rows: 1

   * - Corner
     - Seed
     - Trip at −40 C
     - Trip at 85 C
     - Drift
     - resolve_ns, worse temperature
   * - tt
     - 1
     - −0.77 mV
     - −0.76 mV
     - +0.01 mV
     - 1939 ns
   * - tt
     - 2
     - −2.25 mV
     - −1.04 mV
     - +1.21 mV
     - 1928 ns
   * - tt
     - 3
     - −4.32 mV
     - −2.59 mV
     - +1.73 mV
     - 2016 ns
   * - tt
     - 4
     - −4.15 mV
     - −2.33 mV
     - +1.82 mV
     - 2012 ns
   * - tt
     - 5
     - +9.29 mV
     - +4.58 mV
     - −4.71 mV
     - 2094 ns
   * - ss
     - 1
     - −0.80 mV
     - −0.81 mV
     - −0.01 mV
     - 2432 ns
   * - ss
     - 2
     - −2.11 mV
     - −1.21 mV
     - +0.90 mV
     - 2444 ns
   * - ss
     - 3
     - −4.05 mV
     - −2.40 mV
     - +1.65 mV
     - 2518 ns
   * - ss
     - 4
     - −3.79 mV
     - −2.13 mV
     - +1.66 mV
     - 2512 ns
   * - ss
     - 5
     - +8.34 mV
     - +4.16 mV
     - −4.18 mV
     - 2641 ns
   * - ff
     - 1
     - −0.61 mV
     - −0.67 mV
     - −0.05 mV
     - 1500 ns
   * - ff
     - 2
     - −1.84 mV
     - −0.65 mV
     - +1.20 mV
     - 1498 ns
   * - ff
     - 3
     - −4.39 mV
     - −2.72 mV
     - +1.68 mV
     - 1573 ns
   * - ff
     - 4
     - −4.24 mV
     - −2.44 mV
     - +1.81 mV
     - 1559 ns
   * - ff
     - 5
     - +9.39 mV
     - +4.70 mV
     - −4.69 mV
     - 1617 ns

The trip point is the mean of the trips after a 0 and after a 1. By corner, the five seeds have a standard deviation of 5.1 to 5.7 mV at −40 C and 2.7 to 3.0 mV at 85 C, and the drift from −40 to 85 C runs from −4.7 mV to +1.8 mV. The same seeds give the same offsets in the model bench, whose block runs include this trip search. Without the chop, offsets and drifts of this size leave up to 13.6 C after a one-point trim at 27 C (model table above). With the chop the same seeds leave at most 2.00 C.

Preamplifier
~~~~~~~~~~~~

.. list-table:: Preamplifier (preamp_noise bench, extracted chopper, preamplifier and latch, .noise estimate over 50 Hz to 100 MHz referred by the DC gain)
   :header-rows: 1

   * - Corner
     - Noise
     - Gain
     - −3 dB bandwidth
     - Output common mode
     - Pair VSD
     - Tail VDS
     - Current
   * - tt, −40 C
     - 20.2 uV rms
     - 7.54
     - 325 kHz
     - 0.308 V
     - 0.808 V
     - 0.684 V
     - 3.60 uA
   * - tt, 85 C
     - 24.5 uV rms
     - 8.82
     - 310 kHz
     - 0.461 V
     - 0.472 V
     - 0.867 V
     - 5.08 uA
   * - ss, −40 C
     - 19.8 uV rms
     - 7.47
     - 264 kHz
     - 0.308 V
     - 0.846 V
     - 0.466 V
     - 3.27 uA
   * - ss, 85 C
     - 23.9 uV rms
     - 8.91
     - 251 kHz
     - 0.462 V
     - 0.508 V
     - 0.650 V
     - 4.63 uA
   * - ff, −40 C
     - 21.1 uV rms
     - 7.60
     - 415 kHz
     - 0.308 V
     - 0.767 V
     - 0.905 V
     - 4.08 uA
   * - ff, 85 C
     - 25.9 uV rms
     - 8.69
     - 396 kHz
     - 0.460 V
     - 0.435 V
     - 1.085 V
     - 5.75 uA

The preamp_noise row is the ss, 85 C run (23.9 uV rms), and preamp_noise_corners holds all six. The deck now carries the chopper in series with the inputs, which are held at VCM through inductors, and the noise is 0.5 to 1.8 uV rms higher than in the run of revision 19dd675, which had neither. The load resistors' noise is checked in every run on a copy of one load: its thermal noise at 1 kHz is within a factor of two of 4kTR. The output common mode sits at 0.462 V at ss, 85 C, just above the planned window edge of 0.46 V. No row bounds it.

Start-up
~~~~~~~~

.. list-table:: Start-up (startup bench, schematic dt_bias and dt_frontend, ramps from 0 V in 10 us and 1 ms, dips to 0 to 1.1 V, a step from 1.62 V to 1.98 V)
   :header-rows: 1

   * - Corner
     - Worst start
     - Worst case
     - VCM settled
     - Unit current 1.62 V / 1.98 V
     - Change
     - Start-up branch
   * - tt, −40 C
     - 9.7 us
     - dip to 0.9 V
     - 21.3 us
     - 322.5 / 323.7 nA
     - 0.38 %
     - 2.9 nA
   * - tt, 85 C
     - 12.5 us
     - dip to 0.7 V
     - 22.3 us
     - 457.3 / 458.9 nA
     - 0.34 %
     - 2.9 nA
   * - ss, −40 C
     - 26.4 us
     - dip to 0.9 V
     - 36.1 us
     - 294.2 / 295.5 nA
     - 0.42 %
     - 2.1 nA
   * - ss, 85 C
     - 17.7 us
     - dip to 0.7 V
     - 28.2 us
     - 417.8 / 419.4 nA
     - 0.39 %
     - 2.2 nA
   * - ff, −40 C
     - 6.7 us
     - 10 us ramp
     - 15.8 us
     - 364.6 / 365.9 nA
     - 0.34 %
     - 4.1 nA
   * - ff, 85 C
     - 8.5 us
     - dip to 0.7 V
     - 17.3 us
     - 515.9 / 517.4 nA
     - 0.29 %
     - 4.0 nA

The worst case is a dip to 0.7 V or 0.9 V, which leaves the core current low without stopping it, except at ff, −40 C, where it is the 10 us ramp. The start-up branch carries only the re-arming sink's current once the core runs. With the 1 ms ramp the bias current is within 1 % when the ramp ends. dt_bias draws 0.64 uA (ss, −40 C) to 1.14 uA (ff, 85 C).

Clock generator
~~~~~~~~~~~~~~~

.. list-table:: Clock generator (clkgen bench, schematic dt_clkgen loaded by the extracted leaves)
   :header-rows: 1

   * - Corner
     - Gap A to B
     - Gap B to A
     - PAE before PA
     - PBE before PB
     - STROBE before PAE falls
     - EQ released before PAE
     - Latch decision
     - Q before phase B
     - Current
   * - tt, −40 C
     - 151 ns
     - 81 ns
     - 17.2 ns
     - 14.9 ns
     - 0.59 ns
     - 100 ns
     - 8.4 ns
     - 160 ns
     - 63 nA
   * - tt, 85 C
     - 148 ns
     - 91 ns
     - 17.3 ns
     - 14.9 ns
     - 0.59 ns
     - 109 ns
     - 5.8 ns
     - 160 ns
     - 80 nA
   * - ss, −40 C
     - 206 ns
     - 113 ns
     - 22.8 ns
     - 20.9 ns
     - 0.88 ns
     - 138 ns
     - 19.4 ns
     - 210 ns
     - 59 nA
   * - ss, 85 C
     - 193 ns
     - 117 ns
     - 22.0 ns
     - 19.8 ns
     - 0.92 ns
     - 142 ns
     - 9.5 ns
     - 207 ns
     - 64 nA
   * - ff, −40 C
     - 111 ns
     - 59 ns
     - 13.4 ns
     - 11.1 ns
     - 0.37 ns
     - 72 ns
     - 4.5 ns
     - 121 ns
     - 75 nA
   * - ff, 85 C
     - 111 ns
     - 69 ns
     - 13.5 ns
     - 11.6 ns
     - 0.38 ns
     - 83 ns
     - 4.0 ns
     - 121 ns
     - 128 nA

STROBE rises a fraction of a nanosecond before PAE falls, so the latch decides while CR2 still shares with C2. This is kept: V2 is fully shared by then and no switch edge is in flight, and the differential kick of the decision on V2P − V2N is 0.05 uV (schematic, tt, −40 C, the comparator deck with a 50 mV prior decision and a 300 uV step, an earlier run), so nothing of it is left on CR2 when PAE opens.

Logic
~~~~~

dt_ctrl and dt_decim are tested together as dt_logic. The decimator bench builds a Verilator testbench around them whose latch model returns each stream's bit through the chop, and compares every CODE with the model's sinc² filter of the same 2048 bits. Its 15 conversions are the two recorded whole-circuit streams, all ones, all zeros, both alternating patterns, a single one at the first, peak, second-last and last bit, two LFSR streams, two loop-model streams (μ = 0.36 and 0.54) and all ones again. START comes after reset, as a pulse, held high, and toggled through a whole conversion, which must start the next one within three cycles of DONE. The reset test in Icarus samples every output bit after reset and counts those that are X or Z.

.. list-table:: Logic (decimator and flow benches, clean-clone run of revision 2582ecd)
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - conversions, checks
     - 15, 94,385
     - decimator bench, Verilator
   * - failures (logic_bench)
     - 0
     - decimator bench, Verilator
   * - CODE of the recorded streams against the model
     - equal (388230 and 591489)
     - decimator bench
   * - unknown outputs after reset (logic_reset)
     - 0 of 36 output bits, 16 samples
     - decimator bench, Icarus
   * - worst setup slack (logic_setup_slack)
     - 17.765 ns (slow corner; 19.064 ns fast)
     - flow bench, routed, OpenROAD
   * - worst hold slack (logic_hold_slack)
     - 0.091 ns (fast corner; 0.826 ns slow)
     - flow bench, routed, OpenROAD
   * - violations after detailed routing (logic_routed)
     - 0
     - flow bench
   * - standard cells
     - 826, of which 109 flip-flops, 188 tap cells and 140 timing-repair buffers; 7,206 um² of cells on a 15,981 um² die
     - the flow's final report (not printed by the bench)
   * - logic power at 100 kHz
     - 0.97 uW (0.71 uW internal, 0.26 uW switching, 3.5 nW leakage)
     - OpenROAD report_power, sky130_fd_sc_hd tt, 25 C, 1.80 V

The flow is the stock OpenROAD flow for sky130hd, with its slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V) Liberty corners and a 5 % derate. The slack is taken on routed parasitics from OpenRCX. The SDC constrains a 100 ns clock, 100 times faster than the 100 kHz clock, so that the slack is meaningful, and every port budget is the same fraction of that period as of 10 us. The power report uses the 100 kHz clock. The flow repairs hold only to a margin of 0.1 ns (``HOLD_SLACK_MARGIN``), so the hold slack at the fast corner stays small.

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

Planted faults
~~~~~~~~~~~~~~

Each planted fault is a patch in ``tests/faults`` applied to a copy of the project, which must fail its row.

.. list-table:: Planted faults (clean-clone run of revision 2582ecd)
   :header-rows: 1

   * - Fault
     - Row it must fail
     - Result
   * - bias_startup_open: the start-up branch of dt_bias disconnected
     - startup
     - caught: 200 us in all six runs (limit 50 us)
   * - ctat_bottom_plate: the P half's CTAT unit on VE5 in phase A, schematic and layout
     - trimmed_error
     - caught: 1.34 to 4.04 C over the 15 runs, five of them above 2.5 C (worst tt, seed 3)
   * - decim_accumulator_short: the sinc² accumulator one bit short
     - logic_bench
     - caught: 2 failures (the two all-ones conversions)
   * - ptat_via_open: a PTAT unit's top-plate via left out of the layout script
     - LVS of dt_loopfilter (signoff/core.toml)
     - caught: 15 MIM devices in the layout against 14 in the schematic, and unmatched nets

The CTAT fault raises the worst trimmed error by 0.29 to 2.12 C against the same corner and seed without it, less than the 4 C that the design review planned on, so it fails trimmed_error in five of its 15 runs (at every corner), and the row as a whole.

Crossings of the specification's ranges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each block's shortest bench was run once outside CI at the crossings that the ranges allow: slow devices cold, fast devices hot at the low supply, and the passives against the transistors (resistors and capacitors high with fast devices, low with slow ones). The front end and the loop filter have no bench of their own, so the 256-cycle sensor bench stands for them.

This run was not repeated for revision 2582ecd. The figures below come from ``make crossings`` (corners in ``benches/crossings.toml``, extracted core) on revision d29ed31, with preamp_noise run again on revision 6e25d82. The circuit has changed since then. The chopper was added in front of the preamplifier and drawn, dt_decim joined dt_ctrl in the transient, the chop entered dt_ctrl, the sensor bench took its xtrtol setting and the comparator bench its in-place sources.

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
     - 26.4 us
     - 36.1 us
     - 0.42 %
     - 113 ns
     - 20.9 ns
     - 210 ns
   * - ff, 1.62 V, 85 C, R and C low
     - 10.1 us
     - 17.6 us
     - 0.29 %
     - 66 ns
     - 13.7 ns
     - 127 ns
   * - ff, 1.98 V, −40 C, R and C high
     - 11.5 us
     - 30.1 us
     - 0.35 %
     - 103 ns
     - 15.4 ns
     - 200 ns
   * - ff, 1.98 V, 85 C, R and C high
     - 11.7 us
     - 28.7 us
     - 0.30 %
     - 119 ns
     - 16.4 ns
     - 201 ns
   * - ss, 1.62 V, −40 C, R and C low
     - 16.8 us
     - 21.9 us
     - 0.42 %
     - 66 ns
     - 15.5 ns
     - 124 ns
   * - ss, 1.62 V, 85 C, R and C low
     - 11.9 us
     - 17.5 us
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
~~~~~~~~

.. list-table:: Time of each bench run (clean-clone CI run of revision 2582ecd, other runs sharing the 8 cores)
   :header-rows: 1

   * - Bench
     - Time per run
     - Runs in CI
   * - sensor (256 cycles, whole circuit, extracted core)
     - 523 to 591 s of ngspice analysis time; ff, −40 C did not finish within its 10-minute time-out
     - 8 (tt, 27 C twice, once for power and once for conversion_typical)
   * - agreement (whole circuit and block runs side by side)
     - 582 to 710 s CPU, of which the whole circuit took 541 to 652 s of analysis time
     - 3
   * - model (block runs, then the Python model)
     - 194 to 309 s CPU, 216 to 533 s wall
     - 16, and 15 more for the planted CTAT fault
   * - comparator (53 transients in one ngspice process)
     - 196 to 272 s wall, from the run folder's file times
     - 36 in signoff/deltatherm.toml (30 of them mismatch seeds), 6 in signoff/core.toml
   * - clkgen (three cycles)
     - 7 to 9 s wall
     - 6
   * - startup (two ramps, six dips, a supply step)
     - 17 to 19 s wall
     - 6, and 6 more for the planted start-up fault
   * - preamp_noise
     - 1 to 2 s wall
     - 7
   * - decimator (Verilator build and bench, Icarus reset test)
     - 13 s wall
     - 1, and 1 more for the planted accumulator fault
   * - flow (stock OpenROAD flow, slack and power reports)
     - 266 s CPU
     - 1

The benches print CPU time only where the table says CPU. The other figures are ngspice's analysis time, or wall time taken from the run folder's file times. In signoff/deltatherm.toml the rows took 2734 s of wall time and the planted faults 1566 s. In signoff/core.toml the comparator rows took 551 s, and DRC, LVS, extraction and the layout fault together about 40 s.

The whole ``.ci/run`` took 72.4 minutes of wall time (397.9 CPU-minutes) on the 8-core machine in the first run, and 70.1 minutes (334.1 CPU-minutes) in the second, with both configurations sharing the machine and, in the second run, a release run of signoff/core.toml and a one-core release run of signoff/deltatherm.toml beside them. That is over CI's aim of 30 minutes, and about three times the 25.4 minutes of the run of revision 19dd675, which had no model, agreement, decimator or flow bench, and whose whole-circuit runs took 317 to 375 s.
