Design notes
============

Each entry is a design failure met while building the sensor, with its cause and the fix now in the design.

Loop filter and loop design
---------------------------

Dither far larger than the ripple
   Cause: the first dither capacitor was switched between VCM and VSS, so one unit moved the comparator node by about 20 mV, some 20 times the cycle ripple, and the reading scattered by several degrees. Fix: the dither unit's bottom plate moves between VE1 and VE5, so each step is one unit times ΔVBE (about 0.8 mV at V2P − V2N) and scales with temperature like the ripple.

Comparator node with no zero
   Cause: with CR2 sharing straight into the comparator node and nothing else on it, the filter had two real poles and no zero, and the loop ran in long limit cycles (runs of 13 equal bits and 70 mV at the comparator in the loop model). Fix: the comparator node C2 is kept apart from a memory capacitor CZ, which shares with C2 in phase B. The comparator then sees a weighted sum of V1 and the slow CZ state, the switched-capacitor form of the series RC zero in Sen's passive filter (Design of Sampling Mixer and A/D Converter for High IF Digitization, sections 4.2 and 4.4.1).

Transient step limited by the print step
   Cause: a transient given as ``tran 5n 90u`` limits ngspice's largest step to 5 ns, which gave 2000 time points a cycle and 0.7 s of CPU a cycle for the loop filter alone. Fix: every transient gives its largest step explicitly (200 ns to 500 ns); the source edges and the digital events set the break points, and the loop filter's sampled values moved by less than 0.01 %.

PMOS pins in label-style schematics
   Cause: the kit's pfet_01v8 symbol has its drain at the bottom pin and its source at the top, the reverse of nfet_01v8, so labels placed by the nfet's pin offsets swapped drain and source of every PMOS. Fix: PMOS labels follow the symbol's own pin offsets, and each netlist is read back after ``make netlist``.

Bias and front end
------------------

BSIM4 check on a long narrow PMOS
   Cause: pfet_01v8 with W = 0.42 um and L = 20 um fails the model's parameter check at ss (negative Pclm) and stops the run. Fix: the front end's cascode-bias diode is two stacked W = 1 um, L = 20 um devices.

Narrow mirrors off their ratio
   Cause: mirrors made narrower than the unit (W = 1 um and 0.5 um at L = 4 um) carried 0.32 uA and 0.25 uA in place of 0.2 uA and 0.1 uA, from the narrow-width threshold shift. Fix: fractional mirrors keep W = 2 um and lengthen to L = 8 um or 16 um.

Front-end unit near the edge of saturation
   Cause: with a single reference diode and a W = 2 um, L = 1 um cascode, the unit had only 0.05 V beyond saturation at ss, −40 C and 1.62 V. Fix: a stacked reference and a W = 4 um, L = 0.5 um cascode leave at least 0.12 V at every corner.

Bias current over budget
   Cause: a 1:1 beta multiplier plus the NBIAS reference and the VCM branch came to more than 1.2 uA. Fix: the left core branch runs at half current and the degenerated device has 16 fingers, so the current-density ratio stays 8 and the block draws 1.10 uA at tt, 27 C.

Slow VCM after a fast ramp
   Cause: the VCM node's 7 pF charged through 0.1 uA took 74 us after a 10 us supply ramp at ss, −40 C. Fix: a precharge device gated by the start-up node lifts VCM while the start-up circuit is active, which brings this to 15 us.

Save list lost across reset
   Cause: ngspice drops a ``save`` list given inside .control at ``reset``, so the second ramp of the startup bench read back a single value and its measure failed. Fix: the bench uses a ``.save`` card.
