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

Figures from the CI run of `.ci/run` described below; "schematic" means the xschem netlists with estimated wire loads, simulated by `signoff`. No block is drawn yet, so no figure is extracted, and the model of errors and noise is not built yet.

RESULTS_TABLE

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
| model/ | loop design (`make loop`), conversion constants (`make constants`, generated), plots (`make plots`, generated) |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, the Icarus bench of dt_ctrl, planted faults, inputs |
| doc/ | datasheet, design review, design notes |
