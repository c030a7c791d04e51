# deltatherm

deltatherm is a microwatt on-die temperature sensor IP for SKY130. Two substrate pnp_05v5 devices, biased 1:5 by rotated unit currents, give a junction voltage VBE1 and a PTAT difference ΔVBE. A second-order sigma-delta modulator balances α·Cu·ΔVBE against Cu·VBE1 on a passive, differential switched-capacitor loop filter with no amplifier in it, so its bitstream mean is

    μ = α·ΔVBE / (α·ΔVBE + VBE1),  α = 14

and the temperature is read as T = a0 + a1·μ + a2·μ². All loop gain sits in the comparator: a PMOS-pair preamplifier with res_high_po loads, followed by a clocked latch with an output reset and an SR latch that holds the decision. A chopper in front of the preamplifier crosses its inputs in blocks of 512 cycles, turning at cycles 128, 640, 1152 and 1664 of a conversion, and the logic inverts the decision in the crossed blocks, so the comparator's offset and its drift cancel in the conversion's triangular window. The logic (DEM with pnp swap, LFSR dither, filter reset, chop, and the sinc² decimator with conversion control) is SystemVerilog and runs inside the whole-circuit transient through ngspice's d_cosim.

```
 CLK ──► dt_clkgen ──► PA PAE PB PBE STROBE EQ ──────────────────────────────────────────────────────┐
                                                                                                     ▼
 dt_bias ─PBIAS─► dt_frontend ─VE1,VE5─► dt_loopfilter ─V2P,V2N─► dt_chopper ─► dt_preamp ─► dt_latch ─Q─► dt_ctrl ─BS─► dt_decim ─► CODE BUSY DONE
    │  └─VCM─────────────────────────────────┘      ▲                 ▲             ▲                       │ │             ▲
    └─PBIAS (tail)──────────────────────────────────┼─────────────────┼─────────────┘                       │ └── restart ──┘ START
                                  SELP SELN DITHER FRST ◄──────────── CHOP ◄──────────── DEM[5:0] SWAP ◄────┘
```

The core, dt_loopfilter, dt_chopper, dt_preamp and dt_latch, is drawn by one Magic Tcl script from the kit's devices and is simulated from its extracted layout in every bench. dt_bias, dt_frontend and dt_clkgen stay schematics.

## Interface

| Port | Direction | Level | Timing |
|---|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V | |
| CLK | input | CMOS, switches at VDD/2 | 100 kHz, 50 % duty. Phase A is CLK high, phase B is CLK low. |
| RST_N | input | CMOS, active low | Asserted at any time; while it is low the filter is held at VCM and the logic is cleared. It is released inside phase A, 2 us to 3 us after a CLK rise, and a conversion then starts by itself. |
| START | input | CMOS | A rising edge of any width starts one conversion while BUSY is low; it is caught asynchronously, and BUSY rises at the third CLK rise after it. An edge while BUSY is high is dropped, except in the last three periods before DONE, where it starts the next conversion. |
| BS | output | CMOS | The bitstream, one bit per cycle, registered at CLK rise. |
| BUSY | output | CMOS | High while a conversion runs: 2051 periods, from reset or from the third CLK rise after START. |
| DONE | output | CMOS | High for one cycle when CODE is loaded. |
| CODE[20:0] | output | CMOS | Sinc² code of the last conversion, 0 to 2^20, loaded with DONE and held until the next DONE. |

A conversion is 2048 cycles of the modulator, 20.5 ms at 100 kHz. CODE changes only at the CLK rise where DONE rises, so firmware can read it at any time between two DONE pulses. To take one reading, raise START, wait for BUSY to rise and then to fall, and read CODE.

## Reading the temperature

CODE is the triangular-weighted count of ones of one conversion. The bitstream mean and the reading are

    μ = CODE / 2^20
    T = a0 + a1·μ + a2·μ²,  a0 = −291.603066 C, a1 = 700.802255 C, a2 = −60.280922 C

The constants are fitted to the junction voltages at the typical corner (`make constants`, `model/constants.json`). Before the trim the reading carries the comparator's residual offset and the process spread of VBE1, so every part is trimmed once at one temperature:

1. Hold the die at a known temperature Tref near 27 C and run one conversion.
2. Store the offset Ttrim = Tref − (a0 + a1·μ + a2·μ²) of that conversion in the part's nonvolatile memory.
3. Read every later conversion as T = a0 + a1·μ + a2·μ² + Ttrim.

## Results

Figures from one run of `.ci/run` on a clean clone of revision 897a7c8 with an empty HOME, on the 8-core machine; a run of revision 2979c1b, which differs only in tests and documents, gave the same 191 values. The table is generated from that run's folders by `make results` (`doc/results.py`), and the datasheet lists every value by corner, temperature and mismatch seed. "Extracted core" means dt_loopfilter, dt_chopper, dt_preamp and dt_latch simulated from their drawn layouts (Magic, capacitance only). "Model" means the Python model, fed by block runs that its bench makes in the same command at the same corner and seed. Resolution and noise are .noise estimates. Where is signoff's name of the run: corner, temperature where a row sets one, and mismatch sample.

<!-- results table: generated by doc/results.py -->
| Row | Limit | Worst, and the range over all runs | Source |
|---|---|---|---|
| trimmed_error | at most 2.5 C | 0.3904 C at ss sample 4; 15 values from 0.1899 to 0.3904 | model, block runs on the extracted core |
| untrimmed_error (stretch) | at most 5 C | 1.5909 C at ss sample 1; 15 values from 0.2569 to 1.5909 | model, block runs on the extracted core |
| resolution | at most 0.15 C rms | 0.0573 C rms at ss | model, block runs on the extracted core |
| resolution_stretch (stretch) | at most 0.08 C rms | 0.0573 C rms at ss | model, block runs on the extracted core |
| model_agreement | at most 0.01 | 0.000183 at ff; 3 values from 6.1e-05 to 0.000183 | model against the extracted core |
| comparator_resolve | at most 5000 ns | 2433.46 ns at ss temp=85; 6 values from 1374.32 to 2433.46 | extracted core, schematic bias and clock generator |
| preamp_noise | at most 60 uV rms | 23.9404 uV rms at ss | extracted preamplifier, latch and chopper, schematic bias; .noise estimate |
| startup | at most 50 us | 26.3988 us at ss temp=-40; 6 values from 6.73425 to 26.3988 | schematic |
| power | at most 23 uW | 14.5506 uW at tt | extracted core, schematic bias, front end and clock generator |
| conversion_typical | -5 to 5 C | -0.871 C at tt temp=27; 3 values from -0.871 to -0.432 | extracted core, schematic bias, front end and clock generator |
| conversion_corners | -10 to 10 C | -1.205 C at ss temp=85; 6 values from -1.205 to -0.123 | extracted core, schematic bias, front end and clock generator |
| logic_bench | at most 0 | 0 at tt | RTL (Verilator, Icarus) |
| logic_reset | at most 0 | 0 at tt | RTL (Verilator, Icarus) |
| logic_setup_slack | at least 0 ns | 17.927 ns at tt | routed (OpenROAD) |
| logic_hold_slack | at least 0 ns | 0.093 ns at tt | routed (OpenROAD) |
| logic_routed | at most 0 | 0 at tt | routed (OpenROAD) |
| comparator_resolve_mismatch | at most 5000 ns | 2645.62 ns at ss sample 5; 30 values from 1413.97 to 2645.62 | model, block runs on the extracted core |
| comparator_chop_residual | -50 to 50 uV | 0.608 uV at ss temp=-40; 6 values from -0.449 to 0.608 | extracted core, schematic bias and clock generator |
| comparator_chop_sign | 1 to 1 | 1 at tt | extracted core, schematic bias and clock generator |
| preamp_noise_corners | at most 60 uV rms | 25.8755 uV rms at ff temp=85; 6 values from 19.8067 to 25.8755 | extracted preamplifier, latch and chopper, schematic bias; .noise estimate |
| unit_supply | at most 1 % | 0.423731 % at ss temp=-40; 6 values from 0.29258 to 0.423731 | schematic |
| vcm_settle | at most 50 us | 36.1008 us at ss temp=-40; 6 values from 15.8168 to 36.1008 | schematic |
| clock_gap | at least 20 ns | 58.99 ns at ff temp=-40; 6 values from 58.99 to 117.35 | schematic clock generator and bias, extracted loads |
| clock_lead | at least 5 ns | 11.05 ns at ff temp=-40; 6 values from 11.05 to 20.94 | schematic clock generator and bias, extracted loads |
| clock_decision_margin | at least 20 ns | 120.84 ns at ff temp=85; 6 values from 120.84 to 212.14 | schematic clock generator and bias, extracted loads |
| dem_faults | at most 0 | 0 at tt temp=-40; 6 values from 0 to 0 | extracted core, schematic bias, front end and clock generator |
| dem_states | 6 to 6 | 6 at tt temp=-40; 6 values from 6 to 6 | extracted core, schematic bias, front end and clock generator |
| select_faults | at most 0 | 0 at tt temp=-40; 6 values from 0 to 0 | extracted core, schematic bias, front end and clock generator |
| select_moves | at most 0 | 0 at tt temp=-40; 6 values from 0 to 0 | extracted core, schematic bias, front end and clock generator |
| chop_turns | at least 1 | 1 at tt temp=-40; 6 values from 1 to 1 | extracted core, schematic bias, front end and clock generator |
| swap_changes | at least 1 | 18 at tt temp=85; 6 values from 18 to 26 | extracted core, schematic bias, front end and clock generator |
| longest_run | at most 8 | 5 at tt temp=-40; 6 values from 4 to 5 | extracted core, schematic bias, front end and clock generator |
| ctat_packet | 0.95 to 0.985 | 0.97082 at tt | model, block runs on the extracted core |
| model_error | at most 0.3 C | 0.216379 C at ff; 3 values from 0.008105 to 0.216379 | model against the extracted core |
| logic_timing_checks | at most 0 | 0 at tt | routed (OpenROAD) |
| comparator_resolve (core) | at most 5000 ns | 2433.46 ns at ss temp=85; 6 values from 1374.32 to 2433.46 | extracted core, schematic bias and clock generator |
<!-- end of results table -->

Both configurations ended in SIGNOFF PASS, and each of the five planted faults failed its row. The run took 198.3 CPU-minutes and 33.8 minutes of wall time on 8 cores, and the run of revision 2979c1b 219.8 CPU-minutes and 36.9 minutes, most of it the 17 model runs. The CPU sits at the budget of 200 CPU-minutes and the wall time over CI's aim of 30 minutes; `signoff/pending` lists this and nothing else.

Since that run dt_bias holds its start-up armed while the supply starves the core, in the place of its VCM-gated sink, the startup bench adds supply dips held 1 ms, and ctat_packet comes from the model bench's packet run alone. For the present revision the startup bench was run at every corner, −40 and 85 C, and the packet bench at tt (`signoff sim`, schematic dt_bias): startup at most 14.4 us at ss, −40 C (the 10 us ramp; the dips held 1 ms at most 6.4 us), vcm_settle at most 33.2 us, unit_supply at most 0.42 %, ctat_packet 0.97082. The other rows were not run again whole on the present revision, whose dt_bias keeps the device count, and so the mismatch draws, of revision 897a7c8. The clean-clone `.ci/run` of revision 88017cd, on a slower 8-core machine (AMD EPYC, 2.0 GHz), took 424.9 CPU-minutes and 92.9 minutes and ended in SIGNOFF FAIL, because the model and agreement runs passed their time-outs, now 45 minutes, and an added device had moved the mismatch draws of the ss, seed 1 die (design notes).

## Commands

Both commands install the Python packages they need (numpy, scipy, matplotlib, pytest) and build what they use from source first. The EDA tools are taken from the machine: ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A PDK in `$PDK_ROOT`, and `signoff`.

    make signoff     # sign-off of every configuration in signoff/, the main job
    make test        # the tests, the command that .ci/run calls before its sign-off

`signoff` is a required tool: it is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every unmet figure and every part of the specification not built yet. Other targets: `make sensor` (one 256-cycle conversion at tt), `make streams` (2048-cycle conversions into tests/cases), `make crossings` (each block at the crossings of the ranges), `make plots` (the pictures in doc/img) and `make results` (the results tables from the last sign-off run).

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
| doc/ | datasheet (with results.rst, generated by results.py from the last sign-off run), design review, design notes, pictures |
