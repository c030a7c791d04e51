import json
from pathlib import Path

import matplotlib
import numpy as np

from loop_design import dead_zone_sweep, lfsr, stability_sweep, temperature_for_mu
from loopfilter import LoopFilter

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "img"


def dead_zone_plot(filt, dither):
    centre = float(temperature_for_mu(0.5))
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    for label, sequence in (("dither on", dither), ("dither off", None)):
        temps, readings = dead_zone_sweep(filt, 0.5, sequence)
        axes.plot(temps - centre, readings - temps - np.mean(readings - temps), ".-", label=label)
    axes.set_xlabel("temperature from the mu = 1/2 point (C)")
    axes.set_ylabel("reading error, mean removed (C)")
    axes.set_title("loop model, 2048 cycles, 0.05 C steps", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "loop_dead_zone.png")


def stability_plot(filt, dither):
    rows = np.array(stability_sweep(filt, dither))
    figure, left = plt.subplots(figsize=(5, 3), dpi=100)
    left.plot(rows[:, 0], rows[:, 1], "o-", color="C0")
    left.set_xlabel("mu")
    left.set_ylabel("longest run of equal bits", color="C0")
    right = left.twinx()
    right.plot(rows[:, 0], rows[:, 2] * 1e3, "s-", color="C1")
    right.set_ylabel("peak |V2P - V2N| (mV)", color="C1")
    left.set_title("loop model, dither on", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "loop_stability.png")


def junction_plot():
    data = json.loads((ROOT / "model" / "constants.json").read_text())
    temps = np.array(data["temps_c"])
    ve1, ve5 = np.array(data["ve1_v"]), np.array(data["ve5_v"])
    figure, left = plt.subplots(figsize=(5, 3), dpi=100)
    left.plot(temps, ve1, color="C0")
    left.set_xlabel("temperature (C)")
    left.set_ylabel("VE1 (V)", color="C0")
    right = left.twinx()
    right.plot(temps, (ve5 - ve1) * 1e3, color="C1")
    right.set_ylabel("VE5 - VE1 (mV)", color="C1")
    left.set_title("front end at tt, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "junction_voltages.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    filt, dither = LoopFilter(), lfsr(6144)
    dead_zone_plot(filt, dither)
    stability_plot(filt, dither)
    junction_plot()


if __name__ == "__main__":
    main()
