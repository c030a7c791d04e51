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
     - pfet_01v8_lvt pair W = 80 um, L = 2 um, res_high_po loads of 238.5 um with NMOS sinks, 16 um × 16 um MIM between the outputs, NMOS equaliser
   * - dt_latch
     - VDD VSS INP INN STROBE Q QB
     - PMOS-input latch reset while STROBE is low, high-threshold inverters and a NAND SR latch; no static current
   * - dt_clkgen
     - VDD VSS CLK PA PAE PB PBE STROBE EQ
     - STROBE and a buffered clock from CLK, a 2350 um res_high_po line that sets both gaps, NOR gates for PAE and PBE, and PA and PB as delayed copies of PAE and PBE through 650 um and 450 um lines; 28 MOS, static
   * - dt_chopper
     - VDD VSS CHOP INP INN OUTP OUTN
     - four minimum nfet_01v8 switches, straight while CHOP is low and crossed while it is high, and a CHOPB inverter split into two mirrored halves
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

.. list-table:: Drawn leaves (``signoff run signoff/core.toml``, clean-clone run)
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

Extraction is capacitance only. Magic adds about 2.8 fF of plate-to-plate wiring to every MIM unit, which scales all the filter's capacitors together. The metal5 top-plate lanes of one half pass over bottom plates of the other half's units in the matched group, so the extracted PTAT-to-CTAT ratio is 13.95 in place of 14, about −0.55 C. The whole circuit reads about 1.5 C lower with the drawn core than with the schematics (−1.38 C against +0.15 C at tt, 27 C); the rest of that shift is not explained, and the one-point trim removes it.

The latch's input offset is about 30 mV per fF of imbalance between ON and OP, because its input pair runs at a large overdrive once its tail jumps to VDD, so its wiring is drawn mirror-symmetric. Its about 410 fF of wiring makes a decision near the trip point take up to 130 ns at ss, −40 C, against 24 ns on the schematic. Q still settles at least 120 ns before the first phase-B switch at every corner.

.. figure:: img/core_layout.png

   The drawn core: dt_loopfilter, dt_preamp, dt_latch and dt_chopper (``make plots``, from the GDS).

Results
-------

Figures below come from the clean-clone ``.ci/run`` of revision 19dd675, whose successors change documentation and bench comments and make the comparator bench read VDD once, unless a line names another run. "Extracted" means dt_preamp, dt_latch and dt_loopfilter simulated from their drawn layouts, with dt_bias, dt_frontend and dt_clkgen as schematics with the estimated wire loads of ``netlist/wireloads.spice``. The loop figures come from the loop model (``make loop``).

.. list-table:: Whole circuit, 256 cycles from reset (sensor bench, extracted core)
   :header-rows: 1

   * - Corner
     - Die temperature
     - μ (triangular)
     - Reading
     - Error
     - Power
     - Longest run
     - CPU
   * - tt, 1.8 V
     - −40 C
     - 0.36853
     - −41.52 C
     - −1.52 C
     - 11.82 uW
     - 5
     - 375 s
   * - tt, 1.8 V
     - 27 C
     - 0.47180
     - 25.62 C
     - −1.38 C
     - 14.54 uW
     - 5
     - 321 s
   * - tt, 1.8 V
     - 85 C
     - 0.56274
     - 83.68 C
     - −1.32 C
     - 16.86 uW
     - 5
     - 330 s
   * - ss, 1.62 V
     - −40 C
     - 0.36932
     - −41.00 C
     - −1.00 C
     - 9.68 uW
     - 5
     - 322 s
   * - ss, 1.62 V
     - 85 C
     - 0.56256
     - 83.56 C
     - −1.44 C
     - 13.67 uW
     - 5
     - 317 s
   * - ff, 1.98 V
     - −40 C
     - 0.36859
     - −41.48 C
     - −1.48 C
     - 14.76 uW
     - 5
     - 358 s
   * - ff, 1.98 V
     - 85 C
     - 0.56305
     - 83.87 C
     - −1.13 C
     - 22.75 uW
     - 5
     - 321 s

The CPU column is ngspice's analysis time with eight runs sharing the 8 cores of the CI machine. In every run the DEM word visited all six states, moved exactly one place after every bit-0 cycle and never after a bit 1 (``dem_faults`` = 0), and every phase B was steered by the decision of its own cycle (``select_faults`` = 0). The same deck with the schematics in place of the drawn leaves read +0.15 C at tt, 27 C (``signoff sim signoff/deltatherm.toml sensor --corner tt --at temp=27 --schematic``, on the revision before this one's sensor settings; the drawn filter's ratio is explained under Layout). The bench sets xtrtol = 3, which brought a run at tt, 27 C from 425 s to 276 s alone. Against the previous clean-clone run of the same circuit at the default setting, μ moved by at most 1.2e-4 (ss, −40 C, about 0.09 C, one or two bits near the ends of the window), just over the 1e-4 set as the bound for keeping it, and by 6.1e-5 or less in the other seven runs. Power at ff, 85 C and 1.98 V is 22.75 uW; the power row is stated at tt, 27 C, 1.8 V only.

.. list-table:: Comparator (comparator bench, extracted preamplifier, latch and loop filter)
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
     - 1799 ns
   * - tt, 85 C
     - 129 uV
     - 143 uV
     - 11.0 ns
     - 1924 ns
   * - ss, −40 C
     - 134 uV
     - 152 uV
     - 129.4 ns
     - 2370 ns
   * - ss, 85 C
     - 95 uV
     - 89 uV
     - 19.3 ns
     - 2419 ns
   * - ff, −40 C
     - 256 uV
     - 321 uV
     - 7.3 ns
     - 1379 ns
   * - ff, 85 C
     - 164 uV
     - 197 uV
     - 6.2 ns
     - 1496 ns

The trip point is found in operation: after a 50 mV decision of the other sign and a full phase A, once for each sign, and the 300 uV step is taken from that point. The comparator bench drives its phases with dt_clkgen from a clock through a kit resistor, loads dt_clkgen with the extracted loop filter, and closes its input switches with PAE, so resolve_ns runs from the rise of PAE to a valid Q. In signoff/core.toml the same bench on the same extracted leaves gave the same figures; dt_bias and dt_clkgen come there from their schematics, because they are not part of the drawn core.

.. list-table:: Comparator trip point under mismatch, five fixed seeds (extracted)
   :header-rows: 1

   * - Corner
     - Seed
     - Trip at −40 C
     - Trip at 85 C
     - Drift
     - resolve_ns, worse temperature
   * - tt
     - 1
     - +2.25 mV
     - +1.81 mV
     - −0.44 mV
     - 1955 ns
   * - tt
     - 2
     - +0.89 mV
     - +0.83 mV
     - −0.07 mV
     - 1939 ns
   * - tt
     - 3
     - −4.78 mV
     - −2.19 mV
     - +2.59 mV
     - 2000 ns
   * - tt
     - 4
     - −3.64 mV
     - −1.67 mV
     - +1.97 mV
     - 2019 ns
   * - tt
     - 5
     - +2.40 mV
     - +1.57 mV
     - −0.83 mV
     - 1977 ns
   * - ss
     - 1
     - +2.01 mV
     - +1.64 mV
     - −0.37 mV
     - 2442 ns
   * - ss
     - 2
     - +0.75 mV
     - +0.70 mV
     - −0.05 mV
     - 2431 ns
   * - ss
     - 3
     - −4.27 mV
     - −2.00 mV
     - +2.27 mV
     - 2563 ns
   * - ss
     - 4
     - −3.21 mV
     - −1.37 mV
     - +1.84 mV
     - 2525 ns
   * - ss
     - 5
     - +1.96 mV
     - +1.10 mV
     - −0.87 mV
     - 2458 ns
   * - ff
     - 1
     - +2.44 mV
     - +1.96 mV
     - −0.48 mV
     - 1514 ns
   * - ff
     - 2
     - +1.12 mV
     - +0.98 mV
     - −0.14 mV
     - 1505 ns
   * - ff
     - 3
     - −4.74 mV
     - −2.18 mV
     - +2.56 mV
     - 1552 ns
   * - ff
     - 4
     - −3.88 mV
     - −1.90 mV
     - +1.98 mV
     - 1574 ns
   * - ff
     - 5
     - +2.95 mV
     - +2.07 mV
     - −0.88 mV
     - 1548 ns

By corner, the trip points of the five seeds have a standard deviation of 2.7 to 3.2 mV at −40 C and 1.4 to 1.9 mV at 85 C, and the drift from −40 to 85 C runs from −0.9 mV to +2.6 mV. At about 7 C per millivolt before the trim, the drift from −40 to 85 C alone is worth up to about 18 C after a one-point trim at 27 C, against an offset-drift budget of 0.7 C. The latch's small devices dominate this offset (see the design notes); an offset-cancelling comparator is needed before trimmed_error can be met, and the model that judges that row is not built yet.

.. list-table:: Preamplifier (preamp_noise bench, extracted, .noise estimate over 50 Hz to 100 MHz referred by the DC gain)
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
     - 19.5 uV rms
     - 7.54
     - 326 kHz
     - 0.308 V
     - 0.808 V
     - 0.684 V
     - 3.60 uA
   * - tt, 85 C
     - 23.4 uV rms
     - 8.82
     - 310 kHz
     - 0.461 V
     - 0.472 V
     - 0.867 V
     - 5.08 uA
   * - ss, −40 C
     - 18.6 uV rms
     - 7.47
     - 264 kHz
     - 0.308 V
     - 0.846 V
     - 0.466 V
     - 3.27 uA
   * - ss, 85 C
     - 22.1 uV rms
     - 8.91
     - 251 kHz
     - 0.462 V
     - 0.508 V
     - 0.650 V
     - 4.63 uA
   * - ff, −40 C
     - 20.6 uV rms
     - 7.60
     - 415 kHz
     - 0.308 V
     - 0.767 V
     - 0.905 V
     - 4.08 uA
   * - ff, 85 C
     - 24.9 uV rms
     - 8.69
     - 397 kHz
     - 0.460 V
     - 0.435 V
     - 1.085 V
     - 5.75 uA

The load resistors' noise is checked in every run on a copy of one load: its thermal noise at 1 kHz is within a factor of two of 4kTR. The output common mode at 85 C sits up to 0.462 V (ss, 85 C) against the planned 0.46 V window edge; no row bounds it.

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

The worst case is a dip to 0.7 V or 0.9 V, which leaves the core current low without stopping it, except at ff, −40 C, where it is the 10 us ramp. The start-up branch carries only the re-arming sink's current once the core runs. With the 1 ms ramp the bias current is within 1 % when the ramp ends.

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

STROBE rises a fraction of a nanosecond before PAE falls, so the latch decides while CR2 still shares with C2. This is kept: V2 is fully shared by then and no switch edge is in flight, and the differential kick of the decision on V2P − V2N is 0.05 uV (schematic, tt, −40 C, the comparator deck with a 50 mV prior decision and a 300 uV step), so nothing of it is left on CR2 when PAE opens.

Crossings of the specification's ranges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each block's shortest bench was run once outside CI at the crossings that the ranges allow: slow devices cold, fast devices hot at the low supply, and the passives against the transistors (resistors and capacitors high with fast devices, low with slow ones). The run is ``make crossings`` (corners in ``benches/crossings.toml``, extracted core) on revision d29ed31, before the sensor bench's xtrtol setting and the comparator bench's in-place sources, with preamp_noise run again on revision 6e25d82 after its noise check was made independent of the drawn load's names. The front end and the loop filter have no bench of their own, so the 256-cycle sensor bench stands for them.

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

No block stopped working and no row was missed at any crossing, so no crossing became a row of its own. Two design targets that no row bounds were missed: the preamplifier's bandwidth falls to 237 kHz and 248 kHz with fast devices and high passives (target 255 to 500 kHz; phase A then holds 7.4 time constants in place of 8), and its output common mode reaches 0.467 V with slow devices and low passives at 85 C (window 0.29 to 0.46 V). The comparator still resolves in 2446 ns at the first and the noise is within its row at both.

.. list-table:: Loop model (``make loop``)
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
     - a0 = −291.17, a1 = 698.15, a2 = −56.38; fit residual 0.14 C

.. figure:: img/loop_dead_zone.png

   Reading error around μ = 1/2 with and without dither, in 0.05 C steps (loop model, ``make plots``).

.. figure:: img/loop_stability.png

   Longest run of equal bits and peak comparator input over μ (loop model, ``make plots``).

.. figure:: img/junction_voltages.png

   VE1 and VE5 − VE1 of the front end at tt (schematic, the junction table of ``make constants``).

.. list-table:: CPU time of each bench run (clean-clone CI run, eight runs sharing 8 cores, unless stated)
   :header-rows: 1

   * - Bench
     - CPU per run
     - Runs in CI
   * - sensor (256 cycles, whole circuit, extracted core)
     - 317 to 375 s; 276 s alone at tt, 27 C
     - 8 (tt runs 27 C twice, once for power and once for conversion_typical)
   * - comparator (53 transients in one ngspice session)
     - 153 to 215 s wall, measured from the run folder's files
     - 36 in signoff/deltatherm.toml (30 of them mismatch seeds), 6 in signoff/core.toml
   * - clkgen (three cycles)
     - under 30 s
     - 6
   * - startup (two ramps, six dips, a supply step)
     - about 16 s
     - 6, and 6 more for the planted fault
   * - preamp_noise
     - under 5 s
     - 7

The whole ``.ci/run`` took 25.4 minutes of wall time on 8 cores, building, layout, tests, both configurations and both planted faults included.

Not yet built
-------------

The Python model of errors and noise with its block runs, the agreement bench, the decimator dt_decim, and the OpenROAD flow for the logic are not built. Their rows (trimmed_error, untrimmed_error, resolution, model_agreement and the logic rows) stand in ``signoff/pending`` with the planted faults that come with them.
