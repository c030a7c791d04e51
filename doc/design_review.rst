Design review
=============

The plan was reviewed before design work by readers who had no part in it and were given only the requirements and the plan. Each fault below was shown with a failing case. The table keeps the fault, its severity, the fix now in the design and the run that covers it. Every row is covered by a run or a test.

Figures in the last column name the run that made them. "Model" is ``make loop`` (the loop model in ``model/loop_design.py``). "Schematic" is a ``signoff`` run on the xschem netlists with estimated wire loads, and "extracted" one with dt_preamp, dt_latch and dt_loopfilter taken from their drawn layouts; unless a line names another run, it is the clean-clone ``.ci/run`` of revision 19dd675, except for the covers of DR2, DR8, DR9, DR12, R2-1, R2-2 and R2-4 and the table on offset cancellation, which come from the clean-clone ``.ci/run`` of revision 2582ecd whose figures stand in the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - CR2 sampled C1 in phase A and fed C2 in phase B, so each bit reached the comparator two cycles later; at μ = 1/2 the bits ran 000000111111 with ±3.7 mV at the comparator.
     - serious
     - CR2 shares with C1 in phase B and with C2 in phase A; the comparator decides at the end of phase A and the bit steers phase B of the same cycle; the zero is the C2/CZ split of Sen's filter.
     - Model: over μ = 0.30 to 0.60 the longest run of equal bits is at most 6 and the comparator input peaks at 3.4 mV (dither on). Extracted core: ``sensor.longest_run`` is 5 in every corner run, and the project row ``longest_run`` holds it at 8 or less.
   * - DR2
     - Switch injection left out of the model moved μ by about 0.014.
     - serious
     - The filter is differential in the schematic (two halves, each with its own array, C1, CR2, C2, CZ and dither unit), so injection is common mode.
     - dt_loopfilter, schematic and drawn. The model takes its packets from a closed-loop block run of the extracted filter with injection and leakage in them, and the agreement bench holds the model within 0.00012 to 0.00031 of the transistors' μ at tt, ss and ff (row model_agreement, at most 0.01).
   * - DR3
     - A DEM pointer stepping every cycle aliases with the bit pattern, so at μ = 1/2 only three of six units supply the PTAT packet.
     - serious
     - DEM advances only after a bit-0 cycle, at the start of phase A.
     - Extracted core: ``sensor.dem_states`` is 6 in every sensor run, held by the project row ``dem_states``.
   * - DR4
     - A bit captured on the edge that resets the latch reads the reset level at ff, −40 C.
     - serious
     - An SR latch in dt_latch holds Q through the reset; dt_ctrl registers Q at CLK rise, while it is held.
     - Extracted core: ``conversion_corners`` at ff, −40 C reads −1.48 C of error.
   * - DR5
     - A comparator row taken at the end of a full tracking phase cannot be timed.
     - serious
     - ``resolve_ns`` is the shortest input-to-strobe time that decides 300 uV beyond the trip point after a 50 mV decision of the other sign, plus the latch's time to a valid Q.
     - Extracted: comparator bench, every corner at −40 and 85 C; worst 2419 ns at ss, 85 C.
   * - DR6
     - The leaky loop locks into patterns near μ = 2/5, 3/7 and 1/2 and the reading sticks over up to 2 C.
     - fatal
     - First-differenced LFSR dither into C2 of both halves, one unit stepping by ΔVBE, about 0.8 mV at the comparator.
     - Model, 0.05 C steps over ±1 C: peak-to-peak reading error with dither 0.22, 0.22 and 0.30 C around μ = 2/5, 3/7 and 1/2, widest flat 0.10 C; without dither 1.29, 0.74 and 1.55 C, with flats of 1.30, 0.75 and 1.40 C.
   * - DR7
     - Filter capacitors never reset, so the first 28 to 61 bits after power-up were all 0.
     - serious
     - FRST holds C1, CR2, C2 and CZ of both halves at VCM during reset and the first cycle after START.
     - Schematic, tt, 27 C (``make filter-start`` on the first cut, before the core was drawn): with C1, CR2, C2 and CZ started at VSS the 256-cycle reading error is −0.11 C, started at VDD +0.36 C, against −0.11 C from reset, all within the conversion_typical limits of ±5 C.
   * - DR8
     - pnp IS mismatch of the small device came to about 1.8 C trimmed at the worst seed.
     - serious
     - pnp_05v5_W3p40L3p40 and a swap of the two devices' roles once every DEM round.
     - Schematic dt_frontend; ``sensor.swap_changes`` is 18 to 26 (extracted core), held at 1 or more by a project row. The model bench takes the junction voltages of all twelve DEM and swap states for every seed; trimmed_error over five seeds at every corner is 0.29 C to 2.00 C.
   * - DR9
     - The planned fault "PTAT array one unit short" moved the trimmed error by only 0.7 to 1.4 C.
     - serious
     - The fault is the CTAT unit's phase-A bottom plate on VE5.
     - [[fault]] ``tests/faults/ctat_bottom_plate.patch``, in the schematic and the layout alike, fails trimmed_error (model bench at tt: 1.42 C to 4.04 C over the five seeds, against 0.29 C to 2.00 C without it).
   * - DR10
     - CI time and reltol: at reltol 1e-3 a 0.4 V node carries more tolerance than the 0.3 mV step.
     - serious
     - reltol = 1e-4 in every run; searches in one ngspice session; CPU per bench recorded.
     - CPU per bench in the datasheet (276 s for a 256-cycle whole-circuit run with the extracted core alone, 317 to 375 s with eight sharing the machine); CI wall time in the README (25.4 minutes on 8 cores).
   * - DR11
     - The preamplifier's output common mode is PTAT and cannot hold 0.30 to 0.45 V.
     - minor
     - Window 0.29 to 0.46 V, pair VSD checked at 0.46 V.
     - Extracted preamplifier: ``preamp_noise`` prints the output common mode, pair VSD and tail VDS at every corner; at ss, 85 C they are 0.462 V, 0.508 V and 0.650 V, and at ff, 85 C 0.460 V, 0.435 V and 1.085 V.
   * - DR12
     - A 20-bit accumulator gives the same code as a 21-bit one for streams with μ below 0.6.
     - serious
     - All-ones and all-zeros streams, START while busy, recorded 2048-bit streams.
     - The decimator bench (15 conversions, among them all ones and two recorded transistor streams) gives 0 failures; with ``tests/faults/decim_accumulator_short.patch`` both all-ones conversions read 0, and logic_bench fails.
   * - DR13
     - With the bridge defaults a clock edge passes through x and clocks the Verilog twice.
     - minor
     - Every bridge into d_cosim switches at VDD/2.
     - Extracted core: ``sensor.dem_faults`` counts every cycle in which DEM did not move exactly one place after a bit 0, or moved after a bit 1; it is 0 in every sensor run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Charge injection and leakage change with temperature, but charge packets measured only at the corner's own temperature let the trim remove a drift of about 3 C at ff, 85 C.
     - serious
     - The model bench measures the charge packets at −40, 27 and 85 C for every corner and seed, with full 5 us phases, and interpolates them.
     - The model bench measures the packets at −40, 27 and 85 C in one ngspice process for every corner and seed, with full 5 us phases, and carries them over temperature by the quadratic through the three.
   * - R2-2
     - Preamplifier flicker noise entered the model as white noise, so slow noise across conversions was averaged away.
     - serious
     - The model takes the .noise spectrum extended to 0.01 Hz and draws noise of that spectrum continuously across conversions; the preamp_noise row is unchanged.
     - The model bench draws the comparator's noise from the .noise spectrum of its corner (0.01 Hz to 100 MHz) as one record over 4096 back-to-back conversions; resolution is 0.034 C to 0.081 C rms over every corner and seed, and 0.056 C rms at ss, 85 C (row resolution, .noise estimate). The preamplifier's flicker corner is about 1.9 kHz at ss, 85 C (schematic).
   * - R2-3
     - A bit register clocked by the CLK fall captures the previous Q, so each decision would steer the next cycle's phase B and the loop would have two cycles of delay.
     - serious
     - SELP and SELN are combinational from the held Q and valid before PB; only BS, DEM and the dither are registered, at CLK rise.
     - Extracted core: ``sensor.select_faults`` counts cycles whose phase-B select line is not that cycle's own decision; it is 0 in every sensor run.
   * - R2-4
     - START during a conversion resets the modulator while the decimator carries on, and a START held high holds FRST.
     - serious
     - dt_ctrl takes FRST from the rising edge of START only, so a held START does not hold it. The decimator is to own START, ignore it while busy and send dt_ctrl a one-cycle begin pulse.
     - dt_decim owns START behind a two-stage synchroniser and ignores it while BUSY; the decimator bench runs a START pulsed while idle, a START held high and a START toggled every cycle while busy, with the conversion that follows, and checks FRST, BUSY, DONE and CODE in each.

Review of the first cut
-----------------------

The first whole circuit was read as at a design review, with short runs at one corner each. Each fault was shown by reading or by a run. Figures in the last column are from the clean-clone ``.ci/run`` of revision 19dd675 unless a line names another run; "extracted" means dt_preamp, dt_latch and dt_loopfilter simulated from their extracted layouts, with the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC1
     - The bias start-up did not re-arm after a brown-out: at ss, −40 C, dips of VDD to 0.3 V and 0.5 V for 30 us left the unit current at 5 nA and 0.2 nA, and a dip to 0 V restarted 84 us after the supply returned.
     - serious
     - A long low-threshold sink with its gate on VCM discharged the start-up node while VCM held its charge. SR12's fix took its place.
     - The startup bench adds dips to 0, 0.3, 0.5, 0.7, 0.9 and 1.1 V (30 us, 10 us ramp back) and a step from 1.62 V to 1.98 V; ``startup.time_us`` is the worst of all. Worst 26.4 us at ss, −40 C (a dip to 0.9 V); every corner within 50 us (schematic).
   * - FC2
     - The NBIAS branch fed no block and drew 0.29 to 0.42 uA at ss.
     - minor
     - Branch and port removed.
     - dt_bias draws 0.89 uA at tt, 27 C (``startup.bias_ua``, schematic). The whole circuit draws 14.54 uW at tt, 27 C (extracted core).
   * - FC3
     - The unit current rose 4.3 % from 1.62 V to 1.98 V at ss, −40 C.
     - minor
     - Low-threshold self-cascodes of the same width over both core NMOS devices; a longer pair did not help in weak inversion.
     - Project row ``unit_supply`` (at most 1 %) at every corner, −40 and 85 C. 0.29 % to 0.42 % (schematic).
   * - FC4
     - The startup bench loaded VCM with 5 pF, against about 26 pF from the loop filter.
     - minor
     - The bench carries 26.2 pF, the loop design's C1, CR2, C2, CZ, dither unit and array top plates of both halves, and dt_bias gained a VCM lift.
     - Project row ``vcm_settle`` (at most 50 us). 15.8 us to 36.1 us (schematic).
   * - FC5
     - No bench measured dt_clkgen, and STROBE rises one gate before PAE falls, so the latch decides while CR2 is still on C2.
     - serious
     - The clkgen bench drives dt_clkgen through a kit resistor, loaded by dt_loopfilter, the preamplifier's EQ input and the latch, and prints the gaps, leads, STROBE against PAE, EQ's release against PAE, the decision time and the block's current. The latch may fire before PAE falls: V2 is then fully shared, no switch edge is in flight, and the differential kick that the decision puts on V2P − V2N is 0.05 uV (schematic, tt, −40 C, comparator deck with a 50 mV prior decision and a 300 uV step), so nothing of it is left on CR2 when PAE opens.
     - Project rows ``clock_gap`` (at least 20 ns), ``clock_lead`` (at least 5 ns) and ``clock_decision_margin`` (Q settled at least 20 ns before the first phase-B switch) at every corner, −40 and 85 C. Least gap 59 ns, least lead 11.1 ns, and Q at least 121 ns before phase B, all at ff, −40 C (schematic dt_clkgen, extracted loads).
   * - FC6
     - preamp_noise could not run at ss, −40 C: the SR latch settled between states.
     - serious
     - The deck ties Q to VSS through a 2 kΩ kit resistor, so Q = 0 is the only operating point; the latch is in reset and the resistor carries no current there.
     - Project row ``preamp_noise_corners`` at every corner, −40 and 85 C; the crossings converge too (datasheet).
   * - FC7
     - The comparator bench released EQ 90 ns before the input step, against 112 to 219 ns from dt_clkgen, and neither comparator nor preamp_noise had the wire loads.
     - minor
     - The comparator bench drives its phases with dt_clkgen itself from a clock through a kit resistor, loads it with dt_loopfilter, closes its input switches with PAE, and times the step from PAE; both decks carry the estimated wire loads of the blocks that stay schematic.
     - comparator_resolve and comparator_resolve_mismatch. Worst 2419 ns at ss, 85 C, and 2563 ns at the most over five seeds at every corner (extracted).
   * - FC8
     - Comparator offset under mismatch was measured nowhere.
     - serious
     - The comparator bench runs five fixed seeds at every corner, −40 and 85 C, and prints the trip point after each prior decision. The offset it shows is not small (see below), and its drift is what the one-point trim leaves.
     - Project row ``comparator_resolve_mismatch``; offset spread and drift in the datasheet. Trip points from −4.8 mV to +3.0 mV at −40 C and a drift of up to 2.6 mV from −40 to 85 C (extracted). *Open*: that drift is far over the trimmed-error budget; the comparator needs offset cancellation, recorded in ``signoff/pending`` beside trimmed_error.
   * - FC9
     - dem_faults, dem_states, select_faults, swap_changes and longest_run gated nothing.
     - serious
     - Project rows on each, from the conversion_corners runs, so no extra transient runs.
     - ``dem_faults`` = 0, ``dem_states`` = 6, ``select_faults`` = 0, ``swap_changes`` ≥ 1, ``longest_run`` ≤ 8 at every corner, −40 and 85 C. Longest run 5 and 18 to 26 swap changes in every run (extracted).
   * - FC10
     - The LFSR test passed with another polynomial, the reading test used a2 = 0, main() of the post script was never run, and RST_N never had a falling edge in the transient.
     - minor
     - The model's dither sequence is compared with 200 cycles of dt_ctrl in Icarus; the reading is tested with the fitted constants at every fitted temperature; main() runs on a synthetic record and fails without one; RST_N starts high and falls at 1 us.
     - pytest (``tests/test_dt_ctrl.py``, ``tests/test_sensor_post.py``); the sensor bench.
   * - FC11
     - .ci/run kept an inherited HOME and did not print the pending list when a step failed.
     - minor
     - HOME is a fresh empty folder every run, and an exit trap prints the pending list.
     - .ci/run.

Offset cancellation
-------------------

The comparator's offset drift under mismatch (FC8) is removed by a chopper in front of the preamplifier, which changes the architecture. The change was worked through with the concrete cases below before the whole circuit was run with it; each names the run or test that shows it. "Model" means the model bench or ``model/sensor_model.py`` on its own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - Offset drift under mismatch. Model bench at tt, five seeds, extracted comparator: the offset runs from −4.3 mV to +9.3 mV at −40 C and moves by up to 4.7 mV to 85 C, which leaves up to 14.5 C after a one-point trim.
     - serious
     - dt_chopper passes V2P and V2N straight or crossed to the preamplifier; dt_ctrl inverts the decision while CHOP is high, and CHOP is bit 9 of its count of cycles since FRST, so the offset changes sign at cycles 512, 1024 and 1536 of a conversion.
     - The model bench prints ``trimmed_error_unchopped_c`` beside ``trimmed_error_c`` for every corner and seed; row trimmed_error.
   * - R3-2
     - A chop that turns every cycle, or with a pseudo-random bit, correlates with the bit pattern: a 3 mV offset still moves the reading by up to 9.8 C and 6.0 C. One turn at the middle of the conversion leaves 0.93 C, because the loop's settling step after the turn falls on the largest triangular weight.
     - serious
     - Turns at the quarters (+ − + −). The weights of the four quarters cancel, and so do the settling steps of the three turns, which fall on weights 512, 1024 and 512 in opposite directions. The count was later loaded with 384 at FRST, so the turns fall at cycles 128, 640, 1152 and 1664 (SR1, RP1).
     - Model: a 3 mV offset moves the reading by 0.21 C at most over −40 to 85 C; ``tests/test_sensor_model.py`` holds it under 5e-4 in μ.
   * - R3-3
     - If the chop in the logic and the chop at the comparator differ by a cycle, or the decision is not inverted with it, the loop's feedback turns positive for half of the conversion.
     - serious
     - One register bit both drives CHOP and inverts Q into BS, SELP, SELN and the DEM step, in the same cycle.
     - The dt_ctrl Icarus bench checks CHOP against bit 9 of the count and BS, SELP, SELN and DEM against Q XOR CHOP over 70,000 cycles. The decimator bench's latch returns the bit XOR CHOP and checks CHOP against the conversion cycle. The streams runs (whole circuit, one 2048-cycle conversion with three turns) compare the transistors' CODE with the model's filter of their own bits.
   * - R3-4
     - The chopper's NMOS switches sink about 1.6 pA from each input (tt, 27 C), so the noise deck's inputs, held at VCM only by the leakage of an open switch, settled at 0.08 V.
     - serious
     - The noise deck holds its inputs with 1e17 H inductors, a short at DC and open above about 0.2 mHz.
     - preamp_noise and preamp_noise_corners.
   * - R3-5
     - A single CHOPB inverter on the axis couples 44.5 aF to OUTP and 70.1 aF to OUTN, an offset that does not change sign with the chop.
     - minor
     - The inverter is split into two mirrored halves.
     - Extraction of dt_chopper: OUTP and OUTN carry 1.084 fF each, equal within 0.01 %; DRC and LVS in signoff/core.toml.
   * - R3-6
     - The whole-circuit runs of 256 cycles (sensor and agreement benches) end before the first turn at cycle 512, so they never see the chopped state.
     - minor
     - At first not changed, the chopped state being run only by the streams bench (``make streams``) and the model. Later fixed by loading the chop count with 384 at FRST (SR1).
     - Row chop_turns in every sensor run (SR1).

Review of the signed-off IP
---------------------------

The IP that first ended in SIGNOFF PASS on both configurations was read as at a design review: its leaves, logic, model, benches, CI and documents, with short runs at one corner, a rerun of the model bench at ss, seed 1 with parts switched off, and a whole ``.ci/run`` on a clean clone. Each fault was shown by a run or a worked number. Figures in the last column come from the clean-clone ``.ci/run`` named in the README unless a line names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The chop never turned in any transistor run that CI made: CHOP was bit 9 of the cycle count, so its first turn came at cycle 512, while the sensor and agreement runs stop after 256 cycles, and the comparator, noise and packet benches tied CHOP low. trimmed_error passed only through the chop (2.00 C with it, 13.6 C without), yet a chopper whose crossed outputs were wired straight passed every row and LVS.
     - serious
     - The chop count is loaded with 384 at FRST, so the turns fall at cycles 128, 640, 1152 and 1664 and every 256-cycle run crosses one. The comparator bench and the model's trip search measure the trip point with CHOP high as well as low. A planted fault wires the chopper's crossed outputs straight in the schematic and the layout.
     - Project rows chop_turns (at least 1 in every sensor run of conversion_corners), comparator_chop_residual (within ±50 uV at every corner, −40 and 85 C) and comparator_chop_sign (+1, one transient at tt). The planted fault chopper_straight gave chop_sign = −1 at tt on a patched copy and must fail comparator_chop_sign in every sign-off run. ``tests/test_dt_ctrl.py`` holds the model's chop and dither to dt_ctrl's over 2048 cycles in Icarus.
   * - SR2
     - The select lines swapped inside phase B at every chop turn: SELP and SELN followed Q XOR CHOP with CHOP registered at CLK rise, while PB stays high 11 ns after the CLK midpoint (ff, −40 C). Only d_cosim's 1 ns delay kept the wrong packet out, 0.31 to 0.63 C per lost race.
     - serious
     - The decoding of SELP and SELN takes the chop and FRST from registers clocked at CLK fall. The chopper's own CHOP still turns at CLK rise, so the preamplifier settles in phase A.
     - Project row select_moves (0 at every corner, −40 and 85 C), counted on every time point of the sensor run; select_faults now also decodes Q through each cycle's CHOP. The dt_ctrl Icarus bench checks that SELP and SELN hold at every CLK rise and through phase A, and ``tests/test_dt_ctrl.py`` runs it against four decoding slips (chop or FRST taken at the rise, the next cycle's FRST, an inverted chop), each of which fails it.
   * - SR3
     - The model held the charge packets fixed while part of them reverses with the chop: at ss, seed 1 the C2–CZ share qz was +1.78e-3 Cu·V straight and −1.37e-3 crossed at −40 C (comparator kickback). Packets per chop state took that seed's trimmed error from 1.51 C to 0.25 C.
     - serious
     - The packet run and the trip search run in both chop states, and the model uses the packets and trip points of each cycle's state.
     - The model bench prints the packets and trip points of both states for every run. ``tests/test_model_terms.py`` holds the per-state terms. Before the select fix the agreement bench's model_error_c read 0.843 C at tt, the crossed half of the run being off; after it, 0.092 C (agreement bench, tt, a scratch run on the merged logic).
   * - SR4
     - The packet run had not converged: its charge tolerance was 100 fC, about 2 Cu·V; at 1e-16 the packets moved by 2 to 3e-4 Cu·V and the ss, seed 1 trimmed error from 1.51 C to 0.69 C. qz scattered by 0.25 to 0.41e-3 from cycle to cycle.
     - serious
     - chgtol = 1e-14 over 14 cycles a state, which moves the trimmed error by 0.0002 C to 0.040 C against 1e-15 at ss, seed 1 and tt, seed 3. qa is fitted per previous decision, and qz per decision with its slopes on V2 at the decision and on the dither step, which brings the scatter from 250 to 390 uV down to 10 to 16 uV; what is left is printed as a standard error of the trimmed error.
     - The convergence runs in the design notes (charge packets at a tolerance of 100 fC; scatter of the phase-A and C2–CZ shares). Every model run prints trimmed_error_se_c (datasheet, model table).
   * - SR5
     - The agreement row could not see a model error of the size of the margin: 0.01 of μ is 6.3 to 6.6 C, and a comparator offset wrong by 1 mV moved μ by 0.006 and passed. The row ran before the first chop turn. At one seed a block run and the whole circuit are different dies, because mismatch is drawn in instance order.
     - serious
     - The agreement bench runs the model on the logic's chop sequence, across the turn at cycle 128. A project row model_error (at most 0.3 C) takes, from 801 model copies with trip points shifted over ±400 uV, the shift whose bits come nearest the transistors' bits, as reading error. The agreement runs have no mismatch, and the datasheet says where a seed's block runs and whole circuit are different dies.
     - Rows model_agreement and model_error at tt, ss and ff. ``tests/test_bench_main.py`` plants a model error of 0.5 C (70 uV of offset), which must exceed the bound, while the plain model passes. The select race of SR2 was the first slip that this row caught (SR3).
   * - SR6
     - 155 tests passed with trimmed_error_c, resolution_c or resolve_ns printed halved, resolution noiseless, mu_difference divided by 10, recovery ignored or swapped, qa dropped, qz0 and qz1 swapped, or kT/C noise doubled.
     - serious
     - Known-answer tests that run each bench's main() on small fake block tables, and tests of the model's recovery, qa, qz and kT/C terms.
     - ``tests/test_bench_main.py`` (main() of the model and agreement benches on fake block tables), ``tests/test_model_terms.py``, ``tests/test_comparator.py``, ``tests/test_comparator_run.py`` and ``tests/test_sensor_post.py``. Each slip of the model and agreement benches in the failing case was made by hand on a scratch copy and failed at least one test. The comparator tests hold resolve_ns to a known answer printed whole, the slower sign in either order, the edges, and a missing, garbled or short waveform.
   * - SR7
     - CI could not finish on a 2-core machine: a clean-clone run took about 335 to 400 CPU-minutes, 167 to 205 minutes on 2 cores against CI's 120.
     - serious
     - Comparator searches of 25 or 26 transients in place of 53, bracketed only to what the rows need; comparator_resolve_mismatch takes its figure from the model bench's own trip run of each seed; the CTAT and chopper faults fail rows of one run; xtrtol = 5 in the whole-circuit deck; the two configurations run one after another, each on every core; .ci/run prints its CPU and wall time.
     - The CPU and wall time that .ci/run prints (README), and the profile in the design notes.
   * - SR8
     - A START pulse shorter than one CLK period was lost without a trace: pulses of 0.1 to 8 us 2 us after a rise started nothing.
     - serious
     - A flip-flop clocked by START catches its edge ahead of the synchroniser; RST_N clears it, and so does the rise that hands its edge on, busy or not.
     - Decimator bench (row logic_bench): pulses of 100 ns, 1 us and 9 us at four phases of the clock, START in reset, during BUSY and around DONE, each followed by START when idle; pytest runs the bench against a START sampled at the rise, a catch cleared only when idle and an edge lost at DONE, each of which fails it.
   * - SR9
     - The drawn latch's ON and OP differ by 0.10 fF of wiring, about 3 mV at the latch and 0.2 to 0.27 mV at the preamplifier input, 1.4 to 1.9 C in every unchopped 256-cycle run.
     - minor
     - ON's crossing track runs 0.58 um past its mirror image; extraction gives ON 49.304 fF and OP 49.303 fF.
     - ``signoff extract signoff/core.toml dt_latch``; DRC and LVS in signoff/core.toml; the conversion rows, whose 256-cycle runs now also cross a chop turn.
   * - SR10
     - Comments gave chgtol = 1e-13 as 0.1 fC and as moving the packets by under 2e-5 Cu·V; it is 100 fC and moves them by ten times that.
     - minor
     - Comments corrected, each with the run that shows the value.
     - The comments in ``model/filter_run.py`` and ``benches/whole_circuit.spice``, each with its run in the design notes.
   * - SR11
     - The documents did not serve an integrator: the README had no ports, timing, reading recipe or trim steps, and the datasheet mixed the reference with the history of runs.
     - minor
     - The README gives the IP, its diagram, its interface, the reading and trim, the results and the two commands; the datasheet is a reference manual, and the history of runs is in the design notes.
     - Reading.
   * - SR12
     - A 1 ms dip to 0.88 V restarted in 73.4 us at ss, −40 C, because VCM sagged.
     - serious
     - MN_STARVE holds the start-up node on PBIAS while the core starves.
     - Startup bench with 1 ms dips, at most 6.4 us (schematic).

Review of the revised plan
--------------------------

The fixes above were read before they were built by one more reader who had no part in them, with Python runs of the model's loop and Icarus runs of edited copies of the logic. Each fault was fixed in the plan first.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RP1
     - Chop blocks of 128 cycles or fewer multiply the loop's settling residue, which has the same sign for both offset polarities: with the ff, seed 5 offsets (9.4 mV at −40 C, 4.7 mV at 85 C) the added trimmed error is 0.29 C for 512-cycle blocks, 0.38 C for 256, 1.11 C for 128 and 1.99 C for 64.
     - serious
     - 512-cycle blocks with the count loaded with 384 at FRST: the triangular weights of the five blocks sum to exactly zero, and every 256-cycle run crosses the turn at cycle 128.
     - ``tests/test_sensor_model.py``: the weights sum to zero, and a 3 mV offset moves μ by under 5e-4. ``make residue`` (model, design filter, ideal junctions, 1 C steps): 0.22 C and 0.28 C after the trim for ±3 mV, 0.42 C and 0.41 C for ±10 mV, 0.34 C for 9.4 mV at −40 C falling to 4.7 mV at 85 C. Row chop_turns in every sensor run.
   * - RP2
     - A row "select moves while PB is high = 0" would fail in every run, because FRST is registered at CLK rise and gates SELP and SELN.
     - serious
     - Every input of the select decoding, chop and FRST alike, takes effect after CLK fall.
     - Project row select_moves, held at 0, and the dt_ctrl Icarus bench (SR2).
   * - RP3
     - A START catcher cleared only by the restart sticks after a START during BUSY (the first conversion after reset), and every later START is lost until RST_N.
     - serious
     - The catch is cleared by the rise that hands its edge on, whether or not BUSY is high; an edge handed on at the rise where DONE rises starts the next conversion at once.
     - Decimator bench: START during the first conversion after reset, then START when idle; START held over DONE and near or at DONE (SR8).
   * - RP4
     - The runs that must stay came to about 205 CPU-minutes before any addition, and converging qa and qz to 0.05 C by cycles alone would take 80 to 215 packet cycles per state and temperature. A deck option proved by "256-cycle μ moves under 1e-4" fails by chance: a 5 uV trip shift changes μ by more than 1e-4 at 27 of 126 temperatures.
     - serious
     - The budget was recounted from a profile of each long bench (design notes). The whole-circuit deck was made faster where a check of V2P − V2N at every decision up to the first differing bit allowed it, at both ends of the temperature range. qa and qz are modelled by what makes them scatter rather than converged by cycles.
     - The profile and the options tried in the design notes; the CPU and wall time printed by .ci/run.
   * - RP5
     - A 0.0008 bound on one 256-cycle μ lies inside the window's own chaos: two model loops 20 to 50 uV of offset apart differ by more than 8e-4 at 1.4 to 7.6 % of temperatures.
     - serious
     - The row compares bits, not μ: the model copy, out of 801 with trip points shifted over ±400 uV, whose bits come nearest the transistors' gives the model's error as a trip shift and, through the copies' reading slope, in C.
     - Project row model_error (SR5). On synthetic dies the plain model gave at most 0.15 C and a planted 0.5 C error at least 0.36 C; ``tests/test_bench_main.py`` holds both.
