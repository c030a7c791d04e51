import argparse
import json
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from loop_design import lfsr
from loopfilter import LoopFilter, weighted_mean

ROOT = Path(__file__).resolve().parent.parent
TEMPS = np.arange(-50.0, 100.1, 5.0)
CYCLES = 2048
SETTLE = 0

DECK = """junction voltages for the conversion constants
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {root}/build/dt_bias.spice
.include {root}/build/dt_frontend.spice
.param vdd=1.8
vdd vdd 0 1.8
vdem5 dem5 0 0
vdem4 dem4 0 0
vdem3 dem3 0 0
vdem2 dem2 0 0
vdem1 dem1 0 0
vdem0 dem0 0 1.8
vswap swap 0 0
xbias vdd 0 pbias vcm dt_bias
xfrontend vdd 0 pbias dem5 dem4 dem3 dem2 dem1 dem0 swap ve1 ve5 dt_frontend
.control
set num_threads=1
dc temp {start} {stop} {step}
set wr_singlescale
set wr_vecnames
let ve1 = v(ve1)
let ve5 = v(ve5)
wrdata {out} ve1 ve5
.endc
.end
"""


def junction_table(workdir):
    out = Path(workdir) / "junction.dat"
    deck = Path(workdir) / "junction.sp"
    deck.write_text(DECK.format(pdk=os.environ["PDK_ROOT"], root=ROOT, out=out,
                                start=TEMPS[0], stop=TEMPS[-1], step=TEMPS[1] - TEMPS[0]))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    if run.returncode != 0 or not out.is_file():
        raise RuntimeError("ngspice failed:\n" + run.stdout[-2000:] + run.stderr[-2000:])
    rows = np.loadtxt(out, skiprows=1)
    if rows.shape != (TEMPS.size, 3):
        raise RuntimeError(f"expected {TEMPS.size} temperatures, got {rows.shape}")
    return rows[:, 1], rows[:, 2]


def model_mu(vbe1, dvbe):
    filt, dither = LoopFilter(), lfsr(CYCLES)
    return np.array([weighted_mean(filt.run(v, d, CYCLES, dither=dither)[0]) for v, d in zip(vbe1, dvbe)])


def main():
    parser = argparse.ArgumentParser(description="fit the nominal conversion constants at tt")
    parser.add_argument("--out", default=str(ROOT / "model" / "constants.json"))
    args = parser.parse_args()

    with tempfile.TemporaryDirectory() as workdir:
        ve1, ve5 = junction_table(workdir)
    mu = model_mu(ve1, ve5 - ve1)
    a2, a1, a0 = np.polyfit(mu, TEMPS, 2)
    residual = TEMPS - (a0 + a1 * mu + a2 * mu * mu)
    inside = (TEMPS >= -40) & (TEMPS <= 85)
    result = {
        "generated_by": "model/fit_constants.py (make constants); do not edit",
        "corner": "tt, 1.8 V, dt_bias and dt_frontend schematics, DEM state 0, SWAP 0",
        "a0": round(float(a0), 6), "a1": round(float(a1), 6), "a2": round(float(a2), 6),
        "fit_residual_c": round(float(np.max(np.abs(residual[inside]))), 4),
        "temps_c": TEMPS.tolist(),
        "ve1_v": np.round(ve1, 6).tolist(),
        "ve5_v": np.round(ve5, 6).tolist(),
        "mu": np.round(mu, 6).tolist(),
    }
    Path(args.out).write_text(json.dumps(result, indent=1) + "\n")
    print(f"a0 = {a0:.4f}  a1 = {a1:.4f}  a2 = {a2:.4f}  worst fit residual {result['fit_residual_c']} C")


if __name__ == "__main__":
    main()
