# deltatherm

deltatherm is a microwatt on-die temperature sensor IP for SKY130. Two substrate pnp_05v5 devices, biased 1:5 by rotated unit currents, give a junction voltage VBE1 and a PTAT difference ΔVBE. A second-order sigma-delta modulator balances α·Cu·ΔVBE against Cu·VBE1 on a passive, differential switched-capacitor loop filter with no amplifier in it, so its bitstream mean is

    μ = α·ΔVBE / (α·ΔVBE + VBE1),  α = 14

and the temperature is read as T = a0 + a1·μ + a2·μ². All loop gain sits in the comparator: a PMOS-pair preamplifier with res_high_po loads, followed by a clocked latch with an output reset and an SR latch that holds the decision. The loop logic (DEM with pnp swap, LFSR dither, filter reset) is SystemVerilog and runs inside the whole-circuit transient through ngspice's d_cosim.

```
 CLK ──► dt_clkgen ──► PA PAE PB PBE STROBE EQ ─────────────────────────────────────────────┐
                                                                                            ▼
 dt_bias ─PBIAS─► dt_frontend ─VE1,VE5─► dt_loopfilter ─V2P,V2N─► dt_preamp ─► dt_latch ─Q─► dt_ctrl ─BS─►
    │  └─VCM─────────────────────────────────┘      ▲                  ▲                        │
    └─PBIAS (tail)──────────────────────────────────┼──────────────────┘                        │
                                  SELP SELN DITHER FRST ◄──────────────── DEM[5:0] SWAP ◄────────┘
```

The core, dt_preamp, dt_latch and dt_loopfilter, is drawn by one Magic Tcl script from the kit's devices and is simulated from its extracted layout in every bench. dt_bias, dt_frontend and dt_clkgen stay schematics.

## Results

Figures from one run of `.ci/run` on a clean clone of revision 19dd675 with an empty HOME, unless a line names another run; the revisions after it change documentation and bench comments, and make the comparator bench read VDD once; the clock-generator bench gave the same figures after that change at tt. "Extracted" means dt_preamp, dt_latch and dt_loopfilter simulated from their drawn layouts (Magic, capacitance only), with dt_bias, dt_frontend and dt_clkgen as xschem schematics with estimated wire loads; every transistor row below is run that way. The model of errors and noise and the logic's decimator and flow are not built yet.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| conversion_typical: reading error, 256 cycles, untrimmed | ±5 C | −1.52 to −1.32 C | tt at −40, 27, 85 C | extracted, sensor bench |
| conversion_corners: reading error, 256 cycles, untrimmed | ±10 C | −1.52 to −1.00 C (worst tt, −40 C) | tt, ss, ff at −40 and 85 C | extracted, sensor bench |
| power | at most 23 uW | 14.54 uW | tt, 27 C, 1.8 V | extracted, sensor bench |
| comparator_resolve | at most 5000 ns | 1379 to 2419 ns (worst ss, 85 C), the same in both configurations | tt, ss, ff at −40 and 85 C | extracted, comparator bench (signoff/deltatherm.toml and signoff/core.toml) |
| preamp_noise | at most 60 uV rms | 22.1 uV rms (.noise estimate) | ss, 85 C | extracted preamplifier, .noise estimate |
| startup | at most 50 us | 26.4 us (worst ss, −40 C, a dip to 0.9 V) | tt, ss, ff at −40 and 85 C | schematic (dt_bias stays a schematic) |
| trimmed_error, untrimmed_error, resolution | 2.5 C, 5 C, 0.15 C rms | not measured: the model is not built | | pending |
| model_agreement | 0.01 | not measured: the agreement bench is not built | | pending |
| logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_routed | | not measured: dt_decim and the flow are not built | | pending |

The project's own rows, from the same run:

| Row | Limit | Result | Source |
|---|---|---|---|
| comparator_resolve_mismatch, five seeds at every corner, −40 and 85 C | at most 5000 ns | 1393 to 2563 ns (30 runs) | extracted |
| preamp_noise_corners, every corner, −40 and 85 C | at most 60 uV rms | 18.6 to 24.9 uV rms | extracted preamplifier, .noise estimate |
| unit_supply, unit current from 1.62 V to 1.98 V | at most 1 % | 0.29 to 0.42 % | schematic |
| vcm_settle, after every ramp and dip | at most 50 us | 15.8 to 36.1 us | schematic |
| clock_gap | at least 20 ns | 59 ns at the least (ff, −40 C) | schematic dt_clkgen, extracted loads |
| clock_lead | at least 5 ns | 11.1 ns at the least (ff, −40 C) | schematic dt_clkgen, extracted loads |
| clock_decision_margin | at least 20 ns | 121 ns at the least (ff, −40 C) | schematic dt_clkgen, extracted latch |
| dem_faults, select_faults | 0 | 0 in every conversion_corners run | extracted |
| dem_states | 6 | 6 in every run | extracted |
| swap_changes | at least 1 | 18 to 26 | extracted |
| longest_run | at most 8 | 5 in every run | extracted |

`signoff run signoff/core.toml` ended in SIGNOFF PASS: DRC, LVS and extraction of the three drawn leaves, the comparator row on them, and the planted layout fault (a PTAT unit's top-plate via left out), which fails LVS as it must. The planted circuit fault of signoff/deltatherm.toml (the bias start-up branch disconnected) fails the startup row. The last line for signoff/deltatherm.toml was SIGNOFF OPEN: everything that failed stands in `signoff/pending`. The run took 25.4 minutes of wall time on 8 cores. Each 256-cycle whole-circuit transient took 317 to 375 CPU seconds there, with eight runs sharing the machine; the same deck run alone outside CI took 276 s at tt, 27 C, and each comparator run took 153 to 215 s of wall time.

The comparator's offset under mismatch is large: the trip point of the five seeds spreads over −4.8 mV to +3.0 mV at −40 C and −2.2 mV to +2.1 mV at 85 C (standard deviation 2.7 to 3.2 mV at −40 C, by corner), and moves by up to 2.6 mV from −40 to 85 C. At about 7 C per millivolt before the trim, that drift alone is several degrees after a one-point trim, far beyond the 0.7 C budget for offset drift. The model that judges trimmed_error is not built yet; the figure is recorded in `signoff/pending` beside it.

## Status of the leaves

| Leaf | Schematic | Simulated in | Layout | DRC | LVS | Extraction |
|---|---|---|---|---|---|---|
| dt_bias | xschem | startup, sensor, comparator, clkgen, preamp_noise | not drawn (stays a schematic) | | | |
| dt_frontend | xschem | sensor, startup | not drawn (stays a schematic) | | | |
| dt_clkgen | xschem | clkgen, comparator, sensor | not drawn (stays a schematic) | | | |
| dt_preamp | xschem | comparator, preamp_noise, clkgen, sensor | layout/core.tcl, 8,870 um² | pass | pass | capacitance, 419 fF of wiring |
| dt_latch | xschem | comparator, preamp_noise, clkgen, sensor | layout/core.tcl, 3,092 um² | pass | pass | capacitance, 410 fF of wiring |
| dt_loopfilter | xschem | sensor, clkgen, comparator (as the clock load) | layout/core.tcl, 44,657 um² | pass | pass | capacitance, 2,941 fF of wiring |

![The drawn core: dt_loopfilter, dt_preamp and dt_latch](doc/img/core_layout.png)

The picture is made from the GDS by `make plots` (layout/render.py).

## Quick start

On a machine with the kit in `$PDK_ROOT` (sky130A), ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout's Python module, Icarus Verilog, Python 3 with numpy and pytest, and `signoff`:

    make sensor      # one 256-cycle conversion at the typical corner (-40, 27 and 85 C); prints temp_read_c
    make layout      # draws the core into build/gds
    make test        # builds the netlists and the logic, runs the tests (the command .ci/run calls)
    make crossings JOBS=8   # each block's bench at the crossings of the ranges (outside CI, about 15 minutes on 8 cores)

`signoff` is a required tool: it is the project's sign-off, and `.ci/run` runs `signoff run` on every configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every unmet figure and every part of the specification not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: dt_bias, dt_frontend, dt_loopfilter, dt_preamp, dt_latch, dt_clkgen |
| netlist/ | hand-written SPICE above the leaves: deltatherm, the logic's d_cosim wrapper with its drivers, estimated wire loads of the blocks that stay schematic |
| layout/ | core.tcl, the Magic script that draws dt_preamp, dt_latch and dt_loopfilter; render.py, the core picture |
| rtl/ | dt_ctrl, the loop logic |
| benches/ | ngspice decks and command benches, with their post-processing; crossings.toml, the corners of `make crossings` |
| model/ | loop design (`make loop`), conversion constants (`make constants`, generated), plots in doc/img (`make plots`, generated; needs matplotlib and KLayout's Python module) |
| signoff/ | deltatherm.toml (every row, with the drawn leaves extracted), core.toml (the drawn core: DRC, LVS, extraction, comparator), the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, the Icarus bench of dt_ctrl, planted faults, inputs |
| doc/ | datasheet, design review, design notes |
