import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from spice import SimulationError, TemperatureSession  # noqa: E402

BENCH_DECK = ROOT / "benches" / "preamp_noise.sp"
SPECTRUM_FILE = "preamp_noise_spectrum.txt"
TEMPS = (-40, 27, 85)
START = 0.01
STOP = 100e6
PER_DECADE = 20
BAND = (50.0, 100e6)
BOLTZMANN = 1.380649e-23
LOAD_OHMS = 325 * 238.5 / 0.35

VALUE_LINE = re.compile(r"^\s*([a-z_][a-z_0-9]*)\s*=\s*(\S+)\s*$", re.I)


def circuit(source=BENCH_DECK):
    """The circuit of the preamp_noise deck: its lines after the title and before its control section."""
    source = Path(source)
    if not source.is_file():
        raise SimulationError(f"no deck {source}")
    lines = source.read_text().splitlines()[1:]
    for index, line in enumerate(lines):
        if line.strip().lower().startswith(".control"):
            return [text.replace("$ROOT", str(ROOT)) for text in lines[:index]]
    raise SimulationError(f"{source}: no control section")


def deck(header, netlist, source=BENCH_DECK):
    # KLU gives wrong .noise results, so the sparse solver is named
    lines = ["preamplifier noise spectrum with the loop filter at its inputs", f".include {header}",
             f".include {netlist}", *circuit(source), ".option sparse",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(lines, name):
    """The value that 'print name' gave."""
    for line in lines:
        match = VALUE_LINE.match(line)
        if match and match.group(1).lower() == name.lower():
            try:
                value = float(match.group(2))
            except ValueError:
                break
            if math.isfinite(value):
                return value
            break
    raise SimulationError(f"no value of {name} in the ngspice output")


def read_spectrum(path):
    """Frequency and one noise column of a wrdata file from a noise analysis."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no spectrum file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0] != ["frequency", "onoise_spectrum"]:
        raise SimulationError(f"{path}: not a frequency and one noise column")
    try:
        data = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != 2:
        raise SimulationError(f"{path}: rows do not have two columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1] <= 0):
        raise SimulationError(f"{path}: frequency does not increase or a density is not positive")
    return data[:, 0], data[:, 1]


def band_rms(frequency, density, low=BAND[0], high=BAND[1]):
    """rms of a density (per root hertz) from low to high, each interval taken as a power law as ngspice does."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9):
        raise SimulationError(f"band {low:g} to {high:g} Hz lies outside the spectrum")
    log_f, log_s = np.log(frequency), np.log(density**2)
    edges = np.log([low, min(high, frequency[-1])])
    inside = (log_f > edges[0]) & (log_f < edges[1])
    points_f = np.concatenate([[edges[0]], log_f[inside], [edges[1]]])
    points_s = np.interp(points_f, log_f, log_s)
    total = 0.0
    for f0, f1, s0, s1 in zip(points_f, points_f[1:], points_s, points_s[1:]):
        slope = (s1 - s0) / (f1 - f0)
        if abs(slope + 1) < 1e-9:
            total += math.exp(s0 + f0) * (f1 - f0)
        else:
            total += math.exp(s0 + f0) / (slope + 1) * (math.exp((slope + 1) * (f1 - f0)) - 1)
    return math.sqrt(total)


def analyse(session, folder, temp):
    """Operating point checks, low-frequency gain and input-referred density at one temperature."""
    session.command("destroy all")
    session.set_temperature(temp)
    mark = len(session.temperatures)

    # a latch between states or an input off VCM makes every figure wrong
    lines = session.command("op\nlet latch_split = abs(v(q) - v(qb))/v(vdd)\nprint latch_split\n"
                            "let input_error = abs(v(inp) - v(vcmp)) + abs(v(inn) - v(vcmn))\nprint input_error")
    if printed(lines, "latch_split") < 0.9:
        raise SimulationError(f"the operating point leaves the latch between states at {temp} C")
    if printed(lines, "input_error") > 1e-3:
        raise SimulationError(f"the inputs are not held at VCM at {temp} C")

    # low-frequency differential gain from the DC slope, as in the preamp_noise deck
    lines = session.command("dc vcmp 0.399 0.401 0.002\n"
                            "let gain = (v(outp)[1] - v(outn)[1] - v(outp)[0] + v(outn)[0])/(v(inp)[1] - v(inp)[0])\n"
                            "print gain")
    gain = printed(lines, "gain")
    if gain <= 0:
        raise SimulationError(f"gain {gain:g} at {temp} C")

    path = Path(folder) / "noise.txt"
    path.unlink(missing_ok=True)
    decades = math.log10(STOP / START)
    lines = session.command(f"noise v(outp,outn) vsigp dec {PER_DECADE} {START:g} {STOP:g}\n"
                            f"setplot noise1\nwrdata {path} onoise_spectrum")
    if not any("using sparse" in line.lower() for line in lines):
        raise SimulationError("the noise analysis did not report the sparse solver")
    frequency, output = read_spectrum(path)
    if len(frequency) != round(decades * PER_DECADE) + 1:
        raise SimulationError(f"{len(frequency)} noise points, not {round(decades * PER_DECADE) + 1}")

    # one load resistor alone against 4kTR, so a kit resistor that makes no noise is caught
    lines = session.command("destroy all\nnoise v(rcheck) vsigp lin 1 1k 1k\nsetplot noise1\n"
                            "let load_noise = onoise_spectrum\nprint load_noise")
    load = printed(lines, "load_noise")
    expected = math.sqrt(4 * BOLTZMANN * (temp + 273.15) * LOAD_OHMS)
    if not 0.5 * expected < load < 2 * expected:
        raise SimulationError(f"the load resistor gives {load:.3g} V/rtHz, not its thermal noise {expected:.3g}")
    session.check_temperature(mark)
    return frequency, output / gain, gain


def write_spectrum(path, frequency, density):
    temps = list(density)
    lines = ["frequency_hz " + " ".join(f"{temp:g}" for temp in temps)]
    for index, value in enumerate(frequency):
        lines.append(f"{value:.6e} " + " ".join(f"{density[temp][index]:.6e}" for temp in temps))
    Path(path).write_text("\n".join(lines) + "\n")


def read_spectrum_file(path):
    """Frequencies and input-referred density by temperature from a file written by write_spectrum."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no spectrum file {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or rows[0][0] != "frequency_hz" or len(rows[0]) < 2:
        raise SimulationError(f"{path}: the first line does not name the frequency and the temperatures")
    try:
        temps = [float(word) for word in rows[0][1:]]
        data = np.array([[float(word) for word in words] for words in rows[1:]])
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number") from None
    if len(set(temps)) != len(temps) or data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(temps) + 1:
        raise SimulationError(f"{path}: rows do not match the {len(temps)} temperatures named")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0) or np.any(data[:, 1:] <= 0):
        raise SimulationError(f"{path}: frequency does not increase or a density is not positive")
    return data[:, 0], {temp: data[:, index + 1] for index, temp in enumerate(temps)}


def preamp_noise_spectrum(header, netlist, folder, temps=TEMPS, source=BENCH_DECK):
    """Input-referred noise density of the preamplifier (V/rtHz) from 0.01 Hz to 100 MHz at each temperature.

    Returns {"frequency", "density": {temp}, "gain": {temp}, "band_rms": {temp}}, the last over the
    preamp_noise deck's band, and writes the densities to a text file."""
    if not temps or len(set(temps)) != len(temps):
        raise SimulationError(f"temperatures must be given once each: {temps}")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"no netlist {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "preamp_noise_spectrum.sp"
    deck_path.write_text(deck(header, netlist, source))
    session = TemperatureSession(deck_path, folder / "preamp_noise_spectrum.log")
    result = {"frequency": None, "density": {}, "gain": {}, "band_rms": {}}
    try:
        for temp in temps:
            frequency, density, gain = analyse(session, folder, temp)
            if result["frequency"] is not None and not np.allclose(frequency, result["frequency"], rtol=1e-9):
                raise SimulationError(f"the frequencies at {temp} C differ from the first temperature's")
            result["frequency"] = frequency
            result["density"][temp], result["gain"][temp] = density, gain
            result["band_rms"][temp] = band_rms(frequency, density)
    finally:
        session.close()
    write_spectrum(folder / SPECTRUM_FILE, result["frequency"], result["density"])
    return result


def label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def main():
    environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "TEMP")}
    missing = [name for name, value in environment.items() if not value]
    if missing:
        raise SimulationError("not set: " + " ".join(f"SIGNOFF_{name}" for name in missing))
    temps = sorted(set(TEMPS) | {float(environment["TEMP"])})
    result = preamp_noise_spectrum(environment["HEADER"], environment["NETLIST"], environment["DIR"], temps)
    frequency = result["frequency"]
    for temp in temps:
        density = result["density"][temp]
        print(f"vn_{label(temp)}_uv = {result['band_rms'][temp] * 1e6:.4f}")
        print(f"gain_{label(temp)} = {result['gain'][temp]:.4f}")
        for spot, name in ((0.1, "0p1hz"), (1e3, "1khz"), (1e6, "1meghz")):
            value = math.exp(np.interp(math.log(spot), np.log(frequency), np.log(density)))
            print(f"density_{label(temp)}_{name}_nv = {value * 1e9:.3f}")
    print(f"vn_uv = {result['band_rms'][float(environment['TEMP'])] * 1e6:.4f}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.stderr.write(f"preamplifier noise run failed: {error}\n")
        sys.exit(1)
