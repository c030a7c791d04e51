# deltatherm

deltatherm is a microwatt on-die temperature sensor IP for SKY130. Two substrate pnp_05v5 devices, biased 1:5 by rotated unit currents, give a junction voltage VBE1 and a PTAT difference ΔVBE. A second-order sigma-delta modulator balances α·Cu·ΔVBE against Cu·VBE1 on a passive, differential switched-capacitor loop filter with no amplifier in it, so its bitstream mean is

    μ = α·ΔVBE / (α·ΔVBE + VBE1),  α = 14

and the temperature is read as T = a0 + a1·μ + a2·μ². All loop gain sits in the comparator: a PMOS-pair preamplifier with res_high_po loads, followed by a clocked latch with an output reset and an SR latch that holds the decision. A chopper in front of the preamplifier crosses its inputs in the second and fourth quarter of every conversion, and the logic inverts the decision there, so the comparator's offset and its drift cancel in the conversion's triangular window. The logic (DEM with pnp swap, LFSR dither, filter reset, chop, and the sinc² decimator with conversion control) is SystemVerilog and runs inside the whole-circuit transient through ngspice's d_cosim.

```
 CLK ──► dt_clkgen ──► PA PAE PB PBE STROBE EQ ──────────────────────────────────────────────────────┐
                                                                                                     ▼
 dt_bias ─PBIAS─► dt_frontend ─VE1,VE5─► dt_loopfilter ─V2P,V2N─► dt_chopper ─► dt_preamp ─► dt_latch ─Q─► dt_ctrl ─BS─► dt_decim ─► CODE BUSY DONE
    │  └─VCM─────────────────────────────────┘      ▲                 ▲             ▲                       │ │             ▲
    └─PBIAS (tail)──────────────────────────────────┼─────────────────┼─────────────┘                       │ └── restart ──┘ START
                                  SELP SELN DITHER FRST ◄──────────── CHOP ◄──────────── DEM[5:0] SWAP ◄────┘
```

The core, dt_loopfilter, dt_chopper, dt_preamp and dt_latch, is drawn by one Magic Tcl script from the kit's devices and is simulated from its extracted layout in every bench. dt_bias, dt_frontend and dt_clkgen stay schematics.

## Results

Figures from one run of `.ci/run` on a clean clone of revision 0f575ea with an empty HOME. "Extracted" means dt_loopfilter, dt_chopper, dt_preamp and dt_latch simulated from their drawn layouts (Magic, capacitance only), with dt_bias, dt_frontend and dt_clkgen as xschem schematics with estimated wire loads; every transistor row and every block run of the model is run that way. "Model" means the Python model in `model/sensor_model.py`, fed by block runs that the model bench makes at the same corner and mismatch seed.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| trimmed_error: worst error after a one-point trim at 27 C | ±2.5 C | 0.29 to 2.00 C (worst tt, seed 3) | tt, ss, ff, five seeds each, −40 to 85 C | model, extracted core |
| untrimmed_error (stretch) | ±5 C | 0.28 to 5.67 C: missed by two of fifteen seeds (ff and tt, seed 3) | tt, ss, ff, five seeds each | model, extracted core |
| resolution: rms spread of 2048-cycle conversions | at most 0.15 C rms | 0.056 C rms (.noise estimate) | ss, 85 C | model, extracted core |
| resolution_stretch | at most 0.08 C rms | 0.056 C rms, met | ss, 85 C | model |
| model_agreement: triangular-weighted μ over 256 cycles | at most 0.01 | 0.00012 to 0.00031 | tt, ss, ff | model against extracted core |
| conversion_typical: reading error, 256 cycles, untrimmed | ±5 C | −1.52 to −1.32 C | tt at −40, 27, 85 C | extracted, sensor bench |
| conversion_corners: reading error, 256 cycles, untrimmed | ±10 C | −1.52 to −0.84 C (worst tt, −40 C) | tt, ss, ff at −40 and 85 C | extracted, sensor bench |
| power | at most 23 uW | 14.55 uW, and 0.97 uW of logic from the flow: 15.52 uW | tt, 27 C, 1.8 V | extracted, sensor bench; logic from OpenROAD's report_power |
| comparator_resolve | at most 5000 ns | 1382 to 2431 ns (worst ss, 85 C) | tt, ss, ff at −40 and 85 C | extracted, comparator bench (both configurations) |
| preamp_noise | at most 60 uV rms | 23.9 uV rms (.noise estimate, chopper switches included) | ss, 85 C | extracted |
| startup | at most 50 us | 26.4 us (worst ss, −40 C, a dip to 0.9 V) | tt, ss, ff at −40 and 85 C | schematic (dt_bias stays a schematic) |
| logic_bench: failures of the decimator bench | 0 | 0 in 94,385 checks over 15 conversions | one run | Verilator, RTL |
| logic_reset: unknown outputs after reset | 0 | 0 of 36 output bits | one run | Icarus, RTL |
| logic_setup_slack | at least 0 | 17.77 ns at a 100 ns clock, 100 times the sensor's clock rate | slow and fast corners, 5 % derate | OpenROAD, routed |
| logic_hold_slack | at least 0 | 0.091 ns | slow and fast corners, 5 % derate | OpenROAD, routed |
| logic_routed | 0 | 0 violations | | OpenROAD, detailed routing |

The project's own rows, from the same run:

| Row | Limit | Result | Source |
|---|---|---|---|
| comparator_resolve_mismatch, five seeds at every corner, −40 and 85 C | at most 5000 ns | 1393 to 2641 ns (30 runs) | extracted |
| preamp_noise_corners, every corner, −40 and 85 C | at most 60 uV rms | 19.8 to 25.9 uV rms | extracted, .noise estimate |
| unit_supply, unit current from 1.62 V to 1.98 V | at most 1 % | 0.29 to 0.42 % | schematic |
| vcm_settle, after every ramp and dip | at most 50 us | 15.8 to 36.1 us | schematic |
| clock_gap | at least 20 ns | 59 ns at the least (ff, −40 C) | schematic dt_clkgen, extracted loads |
| clock_lead | at least 5 ns | 11.1 ns at the least (ff, −40 C) | schematic dt_clkgen, extracted loads |
| clock_decision_margin | at least 20 ns | 121 ns at the least (ff, −40 C) | schematic dt_clkgen, extracted latch |
| dem_faults, select_faults | 0 | 0 in every conversion_corners run | extracted |
| dem_states | 6 | 6 in every run | extracted |
| swap_changes | at least 1 | 18 to 26 | extracted |
| longest_run | at most 8 | 5 in every run | extracted |

`signoff run signoff/core.toml` ended in SIGNOFF PASS: DRC, LVS and extraction of the four drawn leaves, the comparator row on them, and the planted layout fault (a PTAT unit's top-plate via left out), which fails LVS as it must. The last line for signoff/deltatherm.toml was SIGNOFF PASS. Its three planted faults each failed their row: the bias start-up branch disconnected (startup), the CTAT unit's phase-A bottom plate on VE5 in the loop filter's schematic and layout (trimmed_error in the model), and the decimator's accumulator one bit short (logic_bench, on the all-ones streams). `signoff/pending` is empty.

The whole run took 70 minutes of wall time on 8 cores, far over the 30 minutes that CI aims at. Its CPU time is about 335 minutes: the 36 comparator runs (five mismatch seeds at every corner and both temperatures), the 31 model runs (16 for the rows and 15 for the planted CTAT fault, each 2 to 5 minutes of block simulations), ten 256-cycle whole-circuit transients of 9 to 10 minutes each with eight runs sharing the machine, and three agreement runs, which carry a transient of their own. No figure or row was dropped to shorten it. An earlier clean-clone run of revision 2582ecd ended in SIGNOFF FAIL, because the sensor run at ff, −40 C passed the bench's 10-minute limit while both configurations ran side by side; the bench now allows 25 minutes, and every figure that both runs made is the same (123 of 123).

Beyond the rows, the model shows what the chopper does: without it the same block runs leave up to 13.6 C after the trim (ff, seed 5, whose offset moves from 9.4 mV at −40 C to 4.7 mV at 85 C); with it the worst is 2.00 C. Two whole-circuit conversions of 2048 cycles with the chop turning (`make streams`, the circuit of revision 2582ecd, outside CI) read μ = 0.37024 at tt, −40 C and μ = 0.56409 at tt, 85 C, −0.40 C and −0.47 C from the die temperature with the nominal constants, and the decimator's CODE equalled the model's filter of their own bits in both.

## Status of the leaves

| Leaf | Schematic | Simulated in | Layout | DRC | LVS | Extraction |
|---|---|---|---|---|---|---|
| dt_bias | xschem | every bench | not drawn (stays a schematic) | | | |
| dt_frontend | xschem | sensor, startup, model (junction and packet runs), agreement | not drawn (stays a schematic) | | | |
| dt_clkgen | xschem | clkgen, comparator, sensor, model, agreement | not drawn (stays a schematic) | | | |
| dt_loopfilter | xschem | sensor, clkgen, comparator (as the clock load), model (packet run), agreement | layout/core.tcl, 44,657 um² | pass | pass | capacitance, 2,941 fF of wiring |
| dt_chopper | xschem | sensor, comparator, preamp_noise, model, agreement | layout/core.tcl, 232 um² | pass | pass | capacitance, 25.6 fF of wiring |
| dt_preamp | xschem | comparator, preamp_noise, clkgen, sensor, model, agreement | layout/core.tcl, 8,870 um² | pass | pass | capacitance, 419 fF of wiring |
| dt_latch | xschem | comparator, preamp_noise, clkgen, sensor, model, agreement | layout/core.tcl, 3,092 um² | pass | pass | capacitance, 410 fF of wiring |

![The drawn core: dt_loopfilter, dt_chopper, dt_preamp and dt_latch](doc/img/core_layout.png)

The picture is made from the GDS by `make plots` (layout/render.py). The datasheet (doc/datasheet.rst) has every figure by corner, seed and temperature, with the plots of the model's error, the resolution, the power and the comparator's resolve time.


## Quick start

On a machine with the kit in `$PDK_ROOT` (sky130A), ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout's Python module, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`:

    make test        # builds the netlists and the logic, runs the tests (the command .ci/run calls)
    make sensor      # one 256-cycle conversion at the typical corner (-40, 27 and 85 C); prints temp_read_c
    make layout      # draws the core into build/gds
    make streams     # one 2048-cycle conversion of the whole circuit at tt, -40 and 85 C, into tests/cases (about 50 CPU-minutes each)
    make crossings JOBS=8   # each block's bench at the crossings of the ranges (outside CI)
    make plots       # the pictures in doc/img, from the runs that signoff left in build/signoff

`signoff` is a required tool: it is the project's sign-off, and `.ci/run` runs `signoff run` on every configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every unmet figure and every part of the specification not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: dt_bias, dt_frontend, dt_loopfilter, dt_chopper, dt_preamp, dt_latch, dt_clkgen |
| netlist/ | hand-written SPICE above the leaves: deltatherm, the logic's d_cosim wrapper with its drivers, estimated wire loads of the blocks that stay schematic |
| layout/ | core.tcl, the Magic script that draws dt_loopfilter, dt_chopper, dt_preamp and dt_latch; render.py, the core picture |
| rtl/ | dt_ctrl (loop logic and chop), dt_decim (conversion control and sinc² decimator), dt_logic (the two together) |
| flow/ | the stock OpenROAD flow for dt_logic on sky130hd: config.mk, the SDC, flow.py (the flow bench) and its report scripts |
| benches/ | ngspice decks and command benches with their post-processing: sensor, comparator, clkgen, preamp_noise, startup, model_errors (the model bench), agreement, decimator, streams; crossings.toml, the corners of `make crossings` |
| model/ | the model of errors and noise (sensor_model.py) and its block runs (frontend_run, filter_run, comparator_run, noise_run, spice), loop design (`make loop`), conversion constants (`make constants`, generated), plots (`make plots`, generated) |
| signoff/ | deltatherm.toml (every row, with the drawn leaves extracted), core.toml (the drawn core: DRC, LVS, extraction, comparator), the locked limits and the pending list |
| tests/ | pytest tests of the measurement code and the model, the Icarus bench of dt_ctrl, planted faults, inputs (tests/cases, with the recorded streams) |
| doc/ | datasheet, design review, design notes |
