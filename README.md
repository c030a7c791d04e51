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

## Results

Figures from one run of `.ci/run` on a clean clone of this revision with an empty HOME. "Schematic" means the xschem netlists with estimated wire loads, simulated by `signoff`. No block is drawn yet, so no figure is extracted, and the model of errors and noise is not built yet.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| conversion_typical: reading error, 256 cycles, untrimmed | ±5 C | −0.136 to +0.056 C | tt at −40, 27, 85 C | schematic, sensor bench |
| conversion_corners: reading error, 256 cycles, untrimmed | ±10 C | −0.603 to +0.288 C (worst ss, 85 C) | tt, ss, ff at −40 and 85 C | schematic, sensor bench |
| power | at most 23 uW | 14.87 uW | tt, 27 C, 1.8 V | schematic, sensor bench |
| comparator_resolve | at most 5000 ns | 2128 ns (worst ss, 85 C) | tt, ss, ff at −40 and 85 C | schematic (the row asks for extracted; the core is not drawn) |
| preamp_noise | at most 60 uV rms | 22.9 uV rms (.noise estimate) | ss, 85 C | schematic |
| startup | at most 50 us | 19.1 us (worst ss, −40 C) | tt, ss, ff at −40 and 85 C | schematic |
| trimmed_error, untrimmed_error, resolution | 2.5 C, 5 C, 0.15 C rms | not measured: the model is not built | | pending |
| model_agreement | 0.01 | not measured: the agreement bench is not built | | pending |
| logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_routed | | not measured: dt_decim and the flow are not built | | pending |

Every sensor run also reported six DEM states visited, no DEM fault, no select-line fault and a longest run of equal bits of 4 to 6. The planted fault (the bias start-up branch disconnected) failed the startup row, as it must. The run took about 10 minutes of wall time on 8 cores. Each 256-cycle whole-circuit transient took 267 to 306 CPU seconds there, with eight of them sharing the machine; the same deck run alone took 222 CPU seconds. The last line was SIGNOFF OPEN: everything that failed stands in `signoff/pending`.

## Quick start

On a machine with the kit in `$PDK_ROOT` (sky130A), ngspice 45 with d_cosim, xschem, Icarus Verilog, Python 3 with numpy and pytest, and `signoff`:

    make sensor    # one 256-cycle conversion at the typical corner (-40, 27 and 85 C); prints temp_read_c
    make test      # builds the netlists and the logic, runs the tests (the command .ci/run calls)

`signoff` is a required tool: it is the project's sign-off, and `.ci/run` runs `signoff run` on every configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every unmet figure and every part of the specification not built yet.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: dt_bias, dt_frontend, dt_loopfilter, dt_preamp, dt_latch, dt_clkgen |
| netlist/ | hand-written SPICE above the leaves: deltatherm, the logic's d_cosim wrapper with its drivers, estimated wire loads |
| rtl/ | dt_ctrl, the loop logic |
| benches/ | ngspice decks and command benches, with their post-processing |
| model/ | loop design (`make loop`), conversion constants (`make constants`, generated), plots in doc/img (`make plots`, generated; needs matplotlib) |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, the Icarus bench of dt_ctrl, planted faults, inputs |
| doc/ | datasheet, design review, design notes |
