import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from loopfilter import longest_run, weighted_mean  # noqa: E402

CYCLES = 256
DEM_BITS = [f"dem{i}" for i in range(6)]


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds no data")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as err:
        raise ValueError(f"{path}: unreadable row ({err})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the header")
    return {name: data[:, i] for i, name in enumerate(names)}


def rising_edges(time, wave, threshold):
    """Times at which wave crosses threshold going up, interpolated."""
    above = wave > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossings(time, wave, threshold):
    """Times at which wave crosses threshold either way, interpolated."""
    above = wave > threshold
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, wave, at, threshold):
    return (np.interp(at, time, wave) > threshold).astype(int)


def cycle_table(table, vdd, offset):
    """Logic levels of every registered signal, sampled offset after each CLK rise."""
    for name in ["time", "clk", "bs", "frst", "swap", "chop"] + DEM_BITS:
        if name not in table:
            raise KeyError(f"signal {name} is missing")
    edges = rising_edges(table["time"], table["clk"], vdd / 2)
    if edges.size < 4:
        raise ValueError("fewer than four clock edges")
    at = edges + offset
    at = at[at < table["time"][-1]]
    levels = {name: sample(table["time"], table[name], at, vdd / 2)
              for name in ["bs", "frst", "swap", "chop"] + DEM_BITS}
    levels["dem"] = np.stack([levels[name] for name in DEM_BITS], axis=1)
    levels["edges"] = edges[:at.size]
    return levels


def conversion_bits(levels, cycles=CYCLES):
    """Bits of the first conversion cycles after FRST.

    bs at rise n+1 holds the decision of cycle n, so the bit of the first
    cycle with FRST low is read one rise later.
    """
    running = np.flatnonzero(levels["frst"] == 0)
    if running.size == 0:
        raise ValueError("FRST never falls")
    first = running[0]
    if np.any(levels["frst"][first:] == 1):
        raise ValueError("FRST rises again during the conversion")
    bits = levels["bs"][first + 1:first + 1 + cycles]
    if bits.size < cycles:
        raise ValueError(f"only {bits.size} of {cycles} cycles were simulated")
    return first, bits


def dem_check(levels, first, bits):
    """Count DEM faults: not one-hot, a move after a bit-1 cycle, or not one place after a bit 0."""
    dem = levels["dem"][first:first + bits.size + 1]
    faults = int(np.sum(dem.sum(axis=1) != 1))
    position = np.argmax(dem, axis=1)
    for n, bit in enumerate(bits):
        expected = (position[n] + (1 if bit == 0 else 0)) % 6
        if position[n + 1] != expected:
            faults += 1
    return faults, int(np.unique(position).size)


def phase_b(table, levels, vdd):
    """Levels of SELP, SELN and Q in the middle of each cycle's phase B."""
    for name in ("selp", "seln", "q"):
        if name not in table:
            raise KeyError(f"signal {name} is missing")
    at = levels["edges"] + 7.5e-6
    return {name: sample(table["time"], table[name], at, vdd / 2) for name in ("selp", "seln", "q")}


def select_faults(selects, first, bits, decisions=None):
    """Phase-B cycles whose select lines do not carry that cycle's own decision.

    The decision is the bit that BS reports and, where decisions is given, Q decoded
    through that cycle's chop; SELP must be the complement of SELN.
    """
    seln = selects["seln"][first:first + bits.size]
    selp = selects["selp"][first:first + bits.size]
    if seln.size != bits.size or selp.size != bits.size:
        raise ValueError("select line ends before the conversion")
    wrong = (seln != bits) | (selp == seln)
    if decisions is not None:
        decisions = decisions[first:first + bits.size]
        if decisions.size != bits.size:
            raise ValueError("decisions end before the conversion")
        wrong |= seln != decisions
    return int(np.sum(wrong))


def select_moves(table, vdd):
    """Cycles in which SELP or SELN crosses VDD/2 while PB or PBE is above it."""
    for name in ("time", "clk", "pb", "pbe", "selp", "seln"):
        if name not in table:
            raise KeyError(f"signal {name} is missing")
    time = table["time"]
    edges = rising_edges(time, table["clk"], vdd / 2)
    if edges.size < 4:
        raise ValueError("fewer than four clock edges")
    cycles = set()
    for name in ("selp", "seln"):
        for at in crossings(time, table[name], vdd / 2):
            if np.interp(at, time, table["pb"]) > vdd / 2 or np.interp(at, time, table["pbe"]) > vdd / 2:
                cycles.add(int(np.searchsorted(edges, at)))
    return len(cycles)


def chop_turns(levels, first, cycles=CYCLES):
    chop = levels["chop"][first:first + cycles]
    if chop.size < cycles:
        raise ValueError("chop ends before the conversion")
    return int(np.sum(np.diff(chop) != 0))


def reading(mu, constants):
    return constants["a0"] + constants["a1"] * mu + constants["a2"] * mu * mu


def load_constants(path):
    values = json.loads(Path(path).read_text())
    missing = [key for key in ("a0", "a1", "a2") if key not in values]
    if missing:
        raise KeyError(f"{path} lacks {', '.join(missing)}")
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    table = read_table(folder / "sensor.dat")
    levels = cycle_table(table, vdd, 2.5e-6)
    first, bits = conversion_bits(levels)
    selects = phase_b(table, levels, vdd)
    decisions = selects["q"] ^ levels["chop"]
    moves = select_moves(read_table(folder / "select.dat"), vdd)
    mu = weighted_mean(bits)
    temp_read = reading(mu, load_constants(ROOT / "model" / "constants.json"))
    dem_faults, dem_states = dem_check(levels, first, bits)
    np.savetxt(folder / "bits.txt", bits, fmt="%d")
    print(f"mu = {mu:.6f}")
    print(f"mu_plain = {bits.mean():.6f}")
    print(f"temp_read_c = {temp_read:.3f}")
    print(f"temp_error_c = {temp_read - temp:.3f}")
    print(f"longest_run = {longest_run(bits)}")
    print(f"dem_states = {dem_states}")
    print(f"dem_faults = {dem_faults}")
    print(f"select_faults = {select_faults(selects, first, bits, decisions)}")
    print(f"select_moves = {moves}")
    print(f"chop_turns = {chop_turns(levels, first)}")
    print(f"swap_changes = {int(np.sum(np.diff(levels['swap'][first:first + bits.size]) != 0))}")


if __name__ == "__main__":
    main()
