import argparse
import io
import re
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "img"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
COLOURS = {"tt": "C0", "ss": "C3", "ff": "C2"}


def figures(log):
    """Every 'name = number' line of a run's log, the last value of each name."""
    values = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            values[match[1]] = float(match[2])
    return values


def run_log(folder):
    """A deck's run.log, or a command bench's command.log."""
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    raise FileNotFoundError(f"{folder} holds neither run.log nor command.log")


def runs(spec, bench):
    """(corner, conditions, folder) of each run of a bench, skipping none: a run without its log fails."""
    folders = sorted(path for path in (Path(spec) / bench).glob("*") if path.is_dir())
    if not folders:
        raise FileNotFoundError(f"no runs of {bench} under {spec}")
    for folder in folders:
        run_log(folder)
        yield folder.name.split("_")[0], folder.name, folder


def temperature(name):
    """Temperature of a run folder such as tt_temp_-40 or tt_temp_-40_sample_2, or None."""
    match = re.search(r"temp[=_](-?\d+(?:\.\d+)?)", name)
    return float(match[1]) if match else None


def save(figure, name):
    """The figure as a 128-colour PNG, which keeps the many-line plots small."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(OUT / name, optimize=True)


def error_plot(spec):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3), dpi=100, sharex=True)
    seen = set()
    for corner, name, folder in runs(spec, "model"):
        sweep = np.loadtxt(folder / "sweep.txt")
        label = corner if corner not in seen else None
        seen.add(corner)
        left.plot(sweep[:, 0], sweep[:, 3], color=COLOURS.get(corner, "k"), lw=0.8, label=label)
        right.plot(sweep[:, 0], sweep[:, 2], color=COLOURS.get(corner, "k"), lw=0.8)
    for axes, title, bound in ((left, "after a one-point trim at 27 C", 2.5), (right, "untrimmed", 5.0)):
        axes.axhline(bound, color="grey", ls="--", lw=0.8)
        axes.axhline(-bound, color="grey", ls="--", lw=0.8)
        axes.set_title(f"model error, {title}", fontsize=9)
        axes.set_xlabel("temperature (C)")
        axes.grid(alpha=0.3)
    left.set_ylabel("reading error (C)")
    left.legend(fontsize=8)
    figure.tight_layout()
    save(figure, "model_error.png")


def resolution_plot(spec):
    chosen = [folder for corner, name, folder in runs(spec, "model") if name == "ss" and (folder / "resolution.txt").is_file()]
    if not chosen:
        raise FileNotFoundError("no model run at ss without mismatch, which the resolution row uses")
    readings = np.loadtxt(chosen[0] / "resolution.txt")
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.hist(readings - readings.mean(), bins=40, color="C3")
    axes.set_xlabel("reading minus mean (C)")
    axes.set_ylabel("conversions")
    axes.set_title(f"model, ss, 85 C: {readings.size} conversions, {readings.std(ddof=1):.3f} C rms (.noise estimate)",
                   fontsize=9)
    figure.tight_layout()
    save(figure, "model_resolution.png")


def power_plot(spec):
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    points = {}
    for corner, name, folder in runs(spec, "sensor"):
        values = figures(run_log(folder))
        temp = temperature(name)
        if "power_uw" in values and temp is not None:
            points.setdefault(corner, []).append((temp, values["power_uw"]))
    if not points:
        raise ValueError("no sensor run printed power_uw with its temperature")
    for corner, pairs in sorted(points.items()):
        pairs.sort()
        axes.plot(*zip(*pairs), "o-", color=COLOURS.get(corner, "k"), label=corner)
    axes.axhline(23.0, color="grey", ls="--", lw=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("supply power (uW)")
    axes.set_title("whole circuit, extracted core, 256 cycles", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, "power.png")


def resolve_plot(spec):
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    plotted = 0
    for corner, name, folder in runs(spec, "comparator"):
        values = figures(run_log(folder))
        temp = temperature(name)
        if "resolve_ns" in values and temp is not None:
            marker = "x" if "sample" in name else "o"
            axes.plot(temp, values["resolve_ns"], marker, color=COLOURS.get(corner, "k"))
            plotted += 1
    # the mismatch seeds are timed inside the model bench's trip run of each seed
    for corner, name, folder in runs(spec, "model"):
        values = figures(run_log(folder))
        for temp, key in ((-40.0, "resolve_m40c_ns"), (85.0, "resolve_85c_ns")):
            if key in values:
                axes.plot(temp, values[key], "x", color=COLOURS.get(corner, "k"))
                plotted += 1
    if not plotted:
        raise ValueError("no comparator or model run printed a resolve time with its temperature")
    for corner, colour in COLOURS.items():
        axes.plot([], [], "o", color=colour, label=corner)
    axes.plot([], [], "x", color="k", label="mismatch seeds")
    axes.axhline(5000.0, color="grey", ls="--", lw=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("resolve time (ns)")
    axes.set_title("comparator, extracted, 300 uV after a 50 mV opposite decision", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, "comparator_resolve.png")


def main():
    parser = argparse.ArgumentParser(description="plots of a signoff run's figures")
    parser.add_argument("--spec", default=str(ROOT / "build" / "signoff" / "deltatherm" / "spec"))
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    error_plot(args.spec)
    resolution_plot(args.spec)
    power_plot(args.spec)
    resolve_plot(args.spec)


if __name__ == "__main__":
    main()
