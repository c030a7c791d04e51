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

Bit 0 moves the positive half's PTAT array from VE1 to VE5 and bit 1 moves its CTAT unit from VE1 to VSS; the negative half takes the same charges with the opposite sign. Injection, clock feedthrough and kickback are therefore common mode. The bit decided at the end of phase A steers phase B of the same cycle and reaches the comparator at the start of the next phase A, so the loop has one cycle of delay. C2 is kept apart from the memory capacitor CZ, so the comparator sees a weighted sum of V1 and the slow CZ state, which places the stabilising zero (Sen, Design of Sampling Mixer and A/D Converter for High IF Digitization, sections 4.2 and 4.4.1). Because each cycle resets the array's top plates to VCM, the filter's DC gain is one and a comparator offset Vos enters the balance as (α + 1)·Vos, about 7 C/mV before trim.

DEM advances only after a bit-0 cycle, so every six PTAT packets use all six units, and SWAP exchanges the two pnp devices once every DEM round. The dither is one bit of a 16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1, reload value 0xACE1) as a level; the dither unit's bottom plate moves between VE1 and VE5, so its charge is the first difference of the sequence and has zero mean. FRST holds C1, CR2, C2 and CZ of both halves at VCM during reset and for one cycle after a rising edge of START, reloads the LFSR and clears DEM and SWAP.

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
     - a rising edge restarts the modulator from FRST
   * - BS
     - output
     - the bitstream, registered at CLK rise (the bit of the previous cycle)
   * - CODE[20:0], BUSY, DONE
     - output
     - not connected: the decimator is not built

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
   * - dt_ctrl
     - clk rst_n start q sel_p sel_n dem[5:0] swap dither frst bs
     - SystemVerilog; in the transient through d_cosim (netlist/dt_ctrl_cosim.spice), every input bridge at VDD/2, one transistor inverter driving every output line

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

Results
-------

All figures below are schematic (xschem netlists with the estimated wire loads of ``netlist/wireloads.spice``) and come from one clean-clone run of ``.ci/run`` on this revision, unless a line names another run. The loop figures come from the loop model (``make loop``).

.. list-table:: Whole circuit, 256 cycles from reset (sensor bench)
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
     - 0.37067
     - −40.14 C
     - −0.14 C
     - 11.94 uW
     - 5
     - 284 s
   * - tt, 1.8 V
     - 27 C
     - 0.47369
     - 26.89 C
     - −0.11 C
     - 14.87 uW
     - 4
     - 276 s
   * - tt, 1.8 V
     - 85 C
     - 0.56464
     - 85.06 C
     - +0.06 C
     - 17.36 uW
     - 5
     - 277 s
   * - ss, 1.62 V
     - −40 C
     - 0.37091
     - −39.98 C
     - +0.03 C
     - 9.63 uW
     - 6
     - 280 s
   * - ss, 1.62 V
     - 85 C
     - 0.56360
     - 84.40 C
     - −0.60 C
     - 13.95 uW
     - 5
     - 267 s
   * - ff, 1.98 V
     - −40 C
     - 0.37067
     - −40.14 C
     - −0.14 C
     - 15.11 uW
     - 5
     - 306 s
   * - ff, 1.98 V
     - 85 C
     - 0.56500
     - 85.29 C
     - +0.29 C
     - 23.55 uW
     - 5
     - 280 s

The CPU column is ngspice's analysis time with eight runs sharing the 8 cores of the CI machine; the same tt, 27 C deck alone took 222 s. In every run the DEM word visited all six states, moved exactly one place after every bit-0 cycle and never after a bit 1 (``dem_faults`` = 0), and every phase B was steered by the decision of its own cycle (``select_faults`` = 0). Power at ff, 85 C and 1.98 V is above 23 uW; the power row is stated at tt, 27 C, 1.8 V only. With the filter's capacitors started at VSS and at VDD (``make filter-start``, tt, 27 C, on this revision) the readings were 26.89 C and 27.36 C, against 26.89 C from reset.

.. list-table:: Comparator (comparator bench, input from 107 Cu of MIM through kit switches)
   :header-rows: 1

   * - Corner
     - Trip point
     - Latch to valid Q
     - resolve_ns (worse sign)
   * - tt, −40 C
     - 37.8 uV
     - 4.7 ns
     - 1756 ns
   * - tt, 85 C
     - 6.1 uV
     - 2.8 ns
     - 1741 ns
   * - ss, −40 C
     - 25.6 uV
     - 23.5 ns
     - 2094 ns
   * - ss, 85 C
     - 11.0 uV
     - 5.8 ns
     - 2128 ns
   * - ff, −40 C
     - 1.2 uV
     - 2.2 ns
     - 1356 ns
   * - ff, 85 C
     - −6.1 uV
     - 1.7 ns
     - 1393 ns

.. list-table:: Preamplifier (preamp_noise bench, .noise estimate over 50 Hz to 100 MHz, referred by the DC gain)
   :header-rows: 1

   * - Corner
     - Noise
     - Gain
     - −3 dB bandwidth
     - Output common mode
     - Pair VSD
     - Tail VDS
     - Current
   * - ss, 85 C
     - 22.9 uV rms
     - 8.87
     - 270 kHz
     - 0.461 V
     - 0.509 V
     - 0.650 V
     - 4.66 uA
   * - ff, 85 C (``signoff sim ... preamp_noise --corner ff --at temp=85``)
     - 26.1 uV rms
     - 8.72
     - 433 kHz
     - 0.461 V
     - 0.435 V
     - 1.084 V
     - 5.85 uA

The load resistors contribute 6.9 uV of the noise at ss, 85 C, and the flicker corner there is about 1.9 kHz. The output common mode at 85 C sits 1 mV above the planned 0.46 V window edge; no row bounds it.

.. list-table:: Start-up (startup bench, supply ramps from 0 V in 10 us and in 1 ms)
   :header-rows: 1

   * - Corner
     - −40 C
     - 85 C
   * - tt
     - 12.9 us
     - 10.1 us
   * - ss
     - 19.1 us
     - 14.6 us
   * - ff
     - 8.2 us
     - 6.6 us

With the 1 ms ramp the bias current is already within 1 % when the ramp ends. The start-up branch carries under 1 pA once the core runs.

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

.. list-table:: CPU time of each bench run
   :header-rows: 1

   * - Bench
     - CPU per run
     - Runs in CI
   * - sensor (256 cycles, whole circuit)
     - 267 to 306 s with eight runs sharing 8 cores, 222 s alone
     - 8 (tt runs 27 C twice, once for power and once for conversion_typical)
   * - comparator (44 transients in one ngspice session)
     - about 17 s
     - 6
   * - startup (two ramps)
     - about 4 s
     - 6, and 6 more for the planted fault
   * - preamp_noise
     - under 2 s
     - 1

The bench CPU times other than the sensor's were taken with ``/usr/bin/time`` around ``signoff sim`` at ss and include signoff's own work.

Not yet built
-------------

The Python model of errors and noise with its block runs, the agreement bench, the decimator dt_decim, the OpenROAD flow for the logic and the drawn core are not built. Their rows (trimmed_error, untrimmed_error, resolution, model_agreement and the logic rows) stand in ``signoff/pending`` with the planted faults that come with them.
