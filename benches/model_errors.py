import os
from copy import deepcopy
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from sensor_model import (ALPHA, Blocks, SensorModel, chop_sequence, errors, noise_record,  # noqa: E402
                          sweep_temperatures, through_points)
from spice import SimulationError  # noqa: E402

BLOCK_TEMPS = (-40.0, 27.0, 85.0)
RESOLVE_TEMPS = (-40.0, 85.0)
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


PACKET_KEYS = ("q0", "q1", "qd", "qa", "qa0", "qa1", "qz", "qz0", "qz1", "qz_v2", "qz_step", "ve1", "ve5")
SPREAD_KEYS = ("qa_error", "qz0_error", "qz1_error")


def resolve_times(table, temps):
    """{temp: resolve_ns} from a trip run's table; a temperature without a finite time fails."""
    try:
        times = {at: float(table[at]["resolve_ns"]) for at in temps}
    except (KeyError, TypeError, ValueError):
        raise SimulationError("the trip run gave no resolve time") from None
    if not all(np.isfinite(value) and value > 0 for value in times.values()):
        raise SimulationError("the trip run gave a resolve time that is not a positive number")
    return times


def block_runs(env, junction_temps, block_temps, noise_temps=(), resolve_temps=()):
    """Every parameter of the model, simulated at this corner and seed, with the packets and trip
    points of both chop states, and the comparator's resolve time at resolve_temps."""
    from comparator_run import comparator_trips
    from filter_run import charge_packets
    from frontend_run import junction_voltages
    from noise_run import preamp_noise_spectrum

    folder, header, netlist = Path(env["DIR"]), env["HEADER"], env["NETLIST"]
    junction = junction_voltages(header, netlist, folder, junction_temps)
    runs = charge_packets(header, netlist, folder, block_temps)
    packets = by_temperature(runs.get("straight"), PACKET_KEYS + SPREAD_KEYS)
    crossed = by_temperature(runs.get("crossed"), PACKET_KEYS + SPREAD_KEYS)
    if not np.array_equal(packets["temps"], crossed["temps"]):
        raise SimulationError("the packet runs of the two chop states are at different temperatures")
    packets.update({f"{key}_crossed": crossed[key] for key in PACKET_KEYS + SPREAD_KEYS})

    table = comparator_trips(header, netlist, folder, float(env["VDD"]), block_temps, resolve_temps)
    trips = by_temperature(table, ("trip_pos", "trip_neg", "trip_pos_crossed", "trip_neg_crossed"))
    resolve = resolve_times(table, resolve_temps)
    noise = None
    if noise_temps:
        spectrum = preamp_noise_spectrum(header, netlist, folder, noise_temps)
        noise = {"freq": spectrum["frequency"], "density": spectrum["density"][noise_temps[0]],
                 "band_rms": spectrum["band_rms"][noise_temps[0]]}
    return Blocks(junction, packets, trips, noise, resolve)


def resolution(model, temp, seed, folder):
    """Spread of back-to-back conversions at one temperature, with the comparator's noise drawn as one record."""
    rng = np.random.default_rng(20261220 + seed)
    record = noise_record(model.blocks.noise["freq"], model.blocks.noise["density"], CONVERSIONS * CYCLES, rng)
    bits = model.run(np.full(CONVERSIONS, temp), CYCLES, comparator_noise=record.reshape(CONVERSIONS, CYCLES), thermal=rng,
                     chop=chop_sequence(CYCLES))
    readings = model.reading(model.mu(bits))
    np.savetxt(Path(folder) / "resolution.txt", readings, fmt="%.6f", header=f"readings at {temp:g} C, conversions back to back")
    return float(np.std(readings, ddof=1)), float(np.std(record))


def trimmed_curve(blocks, temps, constants=None):
    model = SensorModel(blocks, constants=constants)
    readings = model.reading(model.mu(model.run(temps, CYCLES, chop=chop_sequence(CYCLES))))
    return errors(temps, readings, TRIM_AT)


def with_ideal(blocks, sources):
    """A copy of the block tables with the named error sources set to their ideal values."""
    junction, packets, trips = deepcopy(blocks.junction), deepcopy(blocks.packets), deepcopy(blocks.trips)
    suffixes = ("", "_crossed")
    if "offset" in sources or "recovery" in sources:
        if "trip_pos_crossed" not in trips:
            trips["trip_pos_crossed"], trips["trip_neg_crossed"] = -trips["trip_neg"], -trips["trip_pos"]
        for suffix in suffixes:
            pos, neg = trips["trip_pos" + suffix], trips["trip_neg" + suffix]
            offset, recovery = (pos + neg) / 2, (neg - pos) / 2
            offset = 0 * offset if "offset" in sources else offset
            recovery = 0 * recovery if "recovery" in sources else recovery
            trips["trip_pos" + suffix], trips["trip_neg" + suffix] = offset - recovery, offset + recovery
    if "packet_ratio" in sources:
        for suffix in suffixes:
            ve1, ve5 = packets["ve1" + suffix], packets["ve5" + suffix]
            packets["q0" + suffix], packets["q1" + suffix] = ALPHA * (ve5 - ve1), -ve1
            packets["qd" + suffix] = ve5 - ve1
    if "junction" in sources:
        for key in ("ve1", "ve5"):
            table = np.asarray(junction[key], dtype=float)
            junction[key] = np.tile(table.mean(axis=0), (table.shape[0], 1))
    for name, keys in (("qa", ("qa", "qa0", "qa1")), ("qz", ("qz", "qz0", "qz1", "qz_v2", "qz_step"))):
        if name in sources:
            for key in keys:
                for suffix in suffixes:
                    if key + suffix in packets:
                        packets[key + suffix] = 0 * packets[key + suffix]
    return Blocks(junction, packets, trips, blocks.noise)


SOURCES = ("offset", "recovery", "packet_ratio", "junction", "qa", "qz")


def systematic(temps, change, degree=3):
    """Worst of a cubic in temperature fitted to a change of the trimmed error.

    A change of a few microvolts alters the bit pattern of single conversions and moves single
    points by up to about 0.2 C either way, so only the smooth part is kept."""
    return float(np.max(np.abs(np.polyval(np.polyfit(temps, change, degree), temps))))


def breakdown(blocks, temps, trimmed):
    """Change of the trimmed error when each source alone is made ideal, and what remains with
    every source ideal: the fitted constants' curvature at this corner."""
    result = {}
    for source in SOURCES:
        result[source] = systematic(temps, trimmed - trimmed_curve(with_ideal(blocks, (source,)), temps)[1])
    result["curvature"] = systematic(temps, trimmed_curve(with_ideal(blocks, SOURCES), temps)[1])
    return result


def standard_error(model, temps, trimmed, mu):
    """Standard error of the trimmed error at its worst temperature, from the packet run's scatter.

    A charge q added every cycle moves mu by q / (q0 - q1), and qz0 and qz1 enter with the shares
    1 - mu and mu of the cycles. Each chop state holds half of the conversion's weight. The values
    at the block temperatures are independent, and the trim subtracts the error at 27 C."""
    worst = int(np.argmax(np.abs(trimmed)))
    at = np.array([temps[worst], TRIM_AT])
    packets = model.blocks.packets
    points = packets["temps"]
    lagrange = np.array([through_points(points, np.eye(points.size)[index], at) for index in range(points.size)])
    weight = lagrange[:, 0] - lagrange[:, 1]
    share = mu[worst]
    variance = 0.0
    for suffix in ("", "_crossed"):
        terms = (packets["qa_error" + suffix] ** 2 + ((1 - share) * packets["qz0_error" + suffix]) ** 2 +
                 (share * packets["qz1_error" + suffix]) ** 2)
        variance += 0.25 * np.sum(weight ** 2 * terms)
    span = model.packets(at[:1])
    gain = float(np.mean(span["q0"] - span["q1"]))
    slope = model.constants["a1"] + 2 * model.constants["a2"] * share
    return float(abs(slope) * np.sqrt(variance) / gain)


def label(temp):
    return f"m{-temp:.0f}" if temp < 0 else f"{temp:.0f}"


def print_blocks(blocks):
    trips, packets = blocks.trips, blocks.packets
    states = [("straight", "")] + [("crossed", "_crossed")]
    for name, suffix in states:
        pos, neg = trips["trip_pos" + suffix], trips["trip_neg" + suffix]
        for at, low, high in zip(trips["temps"], pos, neg):
            print(f"offset_{name}_{label(at)}c_uv = {(low + high) / 2 * 1e6:.2f}")
            print(f"recovery_{name}_{label(at)}c_uv = {(high - low) * 1e6:.2f}")
    for name, suffix in states:
        for index, at in enumerate(packets["temps"]):
            for key in ("q0", "q1", "qd", "qa0", "qa1", "qz0", "qz1", "qz_v2", "qz_step"):
                print(f"{key}_{name}_{label(at)}c = {packets[key + suffix][index]:+.6f}")
            print(f"q1_ratio_{name}_{label(at)}c = {-packets['q1' + suffix][index] / packets['ve1' + suffix][index]:.5f}")
    offsets = (trips["trip_pos"] + trips["trip_neg"]) / 2
    print(f"offset_drift_uv = {np.ptp(offsets) * 1e6:.2f}")
    for at, value in sorted(blocks.resolve.items()):
        print(f"resolve_{label(at)}c_ns = {value:.2f}")
        print(f"resolve_ns = {value:.2f}")
    print(f"ctat_ratio = {ctat_ratio(packets):.5f}")


def ctat_ratio(packets):
    """The bit-1 packet against Cu times VE1 at the packet temperature nearest the trim, straight."""
    nearest = int(np.argmin(np.abs(packets["temps"] - TRIM_AT)))
    ratio = -packets["q1"][nearest] / packets["ve1"][nearest]
    if not np.isfinite(ratio) or ratio <= 0:
        raise SimulationError("the packet run gave no positive bit-1 packet")
    return float(ratio)


def ctat_only(env):
    """ctat_ratio from one packet run at the trim temperature, chopper straight."""
    from filter_run import charge_packets

    runs = charge_packets(env["HEADER"], env["NETLIST"], Path(env["DIR"]), (TRIM_AT,), states=("straight",))
    print(f"ctat_ratio = {ctat_ratio(by_temperature(runs.get('straight'), ('q1', 've1'))):.5f}")


def main():
    env = environment()
    if "--ctat" in sys.argv[1:]:
        ctat_only(env)
        return
    temp = float(env["TEMP"])

    # The resolve search costs about 70 s, so it runs only with a mismatch seed, where
    # comparator_resolve_mismatch takes its figure; the nominal corners have the comparator bench.
    resolve_temps = RESOLVE_TEMPS if env["SEED"] else ()
    blocks = block_runs(env, JUNCTION_TEMPS, BLOCK_TEMPS, (temp,), resolve_temps)
    model = SensorModel(blocks)
    print_blocks(blocks)

    temps = sweep_temperatures(model.constants)
    mu = model.mu(model.run(temps, CYCLES, chop=chop_sequence(CYCLES)))
    readings = model.reading(mu)
    untrimmed, trimmed = errors(temps, readings, TRIM_AT)
    _, unchopped = errors(temps, model.reading(model.mu(model.run(temps, CYCLES))), TRIM_AT)
    np.savetxt(Path(env["DIR"]) / "sweep.txt", np.column_stack([temps, readings, untrimmed, trimmed]),
               header="temp_c reading_c untrimmed_c trimmed_c", fmt="%.6f")
    spread, noise_rms = resolution(model, temp, env["SEED"], env["DIR"])

    for source, change in breakdown(blocks, temps, trimmed).items():
        print(f"trimmed_{source}_c = {change:.4f}")
    print(f"trimmed_error_unchopped_c = {np.max(np.abs(unchopped)):.4f}")
    print(f"worst_trimmed_at_c = {temps[np.argmax(np.abs(trimmed))]:.2f}")
    print(f"trimmed_error_se_c = {standard_error(model, temps, trimmed, mu):.4f}")
    print(f"trimmed_error_c = {np.max(np.abs(trimmed)):.4f}")
    print(f"untrimmed_error_c = {np.max(np.abs(untrimmed)):.4f}")
    print(f"preamp_band_noise_uv = {blocks.noise['band_rms'] * 1e6:.2f}")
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
