import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from sensor_model import Blocks, SensorModel, chop_sequence, errors, noise_record, sweep_temperatures  # noqa: E402
from spice import SimulationError  # noqa: E402

BLOCK_TEMPS = (-40.0, 27.0, 85.0)
JUNCTION_TEMPS = np.arange(-42.0, 88.0, 1.0)
CYCLES = 2048
CONVERSIONS = 4096
TRIM_AT = 27.0


def environment():
    names = ("DIR", "HEADER", "NETLIST", "VDD", "TEMP")
    values = {name: os.environ.get(f"SIGNOFF_{name}") for name in names}
    missing = [f"SIGNOFF_{name}" for name, value in values.items() if not value]
    if missing:
        raise SimulationError("not set: " + " ".join(missing))
    values["SEED"] = int(os.environ.get("SIGNOFF_SEED") or 0)
    return values


def by_temperature(table, keys):
    """A block run's {temp: {key: value}} as {'temps': array, key: array}."""
    if not table:
        raise SimulationError("a block run returned nothing")
    temps = sorted(table)
    result = {"temps": np.array(temps, dtype=float)}
    for key in keys:
        try:
            result[key] = np.array([float(table[temp][key]) for temp in temps])
        except (KeyError, TypeError, ValueError):
            raise SimulationError(f"a block run gave no value {key}") from None
        if not np.all(np.isfinite(result[key])):
            raise SimulationError(f"a block run gave a value {key} that is not finite")
    return result


def block_runs(env, junction_temps, block_temps, noise_temps=()):
    """Every parameter of the model, simulated at this corner and seed."""
    from comparator_run import comparator_trips
    from filter_run import charge_packets
    from frontend_run import junction_voltages
    from noise_run import preamp_noise_spectrum

    folder, header, netlist = Path(env["DIR"]), env["HEADER"], env["NETLIST"]
    junction = junction_voltages(header, netlist, folder, junction_temps)
    packets = by_temperature(charge_packets(header, netlist, folder, block_temps),
                             ("q0", "q1", "qd", "qa", "qz", "qz0", "qz1", "ve1", "ve5"))
    trips = by_temperature(comparator_trips(header, netlist, folder, float(env["VDD"]), block_temps),
                           ("trip_pos", "trip_neg"))
    noise = None
    if noise_temps:
        spectrum = preamp_noise_spectrum(header, netlist, folder, noise_temps)
        noise = {"freq": spectrum["frequency"], "density": spectrum["density"][noise_temps[0]],
                 "band_rms": spectrum["band_rms"][noise_temps[0]]}
    return Blocks(junction, packets, trips, noise)


def resolution(model, temp, seed, folder):
    """Spread of back-to-back conversions at one temperature, with the comparator's noise drawn as one record."""
    rng = np.random.default_rng(20261220 + seed)
    record = noise_record(model.blocks.noise["freq"], model.blocks.noise["density"], CONVERSIONS * CYCLES, rng)
    bits = model.run(np.full(CONVERSIONS, temp), CYCLES, comparator_noise=record.reshape(CONVERSIONS, CYCLES), thermal=rng,
                     chop=chop_sequence(CYCLES))
    readings = model.reading(model.mu(bits))
    np.savetxt(Path(folder) / "resolution.txt", readings, fmt="%.6f", header=f"readings at {temp:g} C, conversions back to back")
    return float(np.std(readings, ddof=1)), float(np.std(record))


def main():
    env = environment()
    temp = float(env["TEMP"])
    model = SensorModel(block_runs(env, JUNCTION_TEMPS, BLOCK_TEMPS, (temp,)))

    temps = sweep_temperatures(model.constants)
    readings = model.reading(model.mu(model.run(temps, CYCLES, chop=chop_sequence(CYCLES))))
    untrimmed, trimmed = errors(temps, readings, TRIM_AT)
    _, unchopped = errors(temps, model.reading(model.mu(model.run(temps, CYCLES))), TRIM_AT)
    np.savetxt(Path(env["DIR"]) / "sweep.txt", np.column_stack([temps, readings, untrimmed, trimmed]),
               header="temp_c reading_c untrimmed_c trimmed_c", fmt="%.6f")
    spread, noise_rms = resolution(model, temp, env["SEED"], env["DIR"])

    trips = model.blocks.trips
    offsets = (trips["trip_pos"] + trips["trip_neg"]) / 2
    for at, offset, pos, neg in zip(trips["temps"], offsets, trips["trip_pos"], trips["trip_neg"]):
        label = f"m{-at:.0f}" if at < 0 else f"{at:.0f}"
        print(f"offset_{label}c_uv = {offset * 1e6:.2f}")
        print(f"recovery_{label}c_uv = {(neg - pos) * 1e6:.2f}")
    print(f"offset_drift_uv = {np.ptp(offsets) * 1e6:.2f}")
    print(f"trimmed_error_unchopped_c = {np.max(np.abs(unchopped)):.4f}")
    print(f"worst_trimmed_at_c = {temps[np.argmax(np.abs(trimmed))]:.2f}")
    print(f"trimmed_error_c = {np.max(np.abs(trimmed)):.4f}")
    print(f"untrimmed_error_c = {np.max(np.abs(untrimmed)):.4f}")
    print(f"preamp_band_noise_uv = {model.blocks.noise['band_rms'] * 1e6:.2f}")
    print(f"comparator_noise_uv = {noise_rms * 1e6:.2f}")
    print("note: resolution_c is an estimate, the comparator's noise taken from .noise")
    print(f"resolution_c = {spread:.4f}")
    usage = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_s = {usage:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, FileNotFoundError) as error:
        sys.stderr.write(f"model bench failed: {error}\n")
        sys.exit(1)
