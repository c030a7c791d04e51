import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from decimator import BITS, expected_code  # noqa: E402
from sensor_post import conversion_bits, read_table, rising_edges, sample  # noqa: E402

CODE_BITS = [f"code{i}" for i in range(21)]
LOGIC = ["bs", "frst", "busy", "done"] + CODE_BITS

# DONE rises this many clk rises after the first conversion cycle begins
DONE_AFTER = BITS + 1


def levels_after_rise(table, vdd, offset):
    """Logic levels of the registered outputs, offset after each clk rise."""
    for name in ["time", "clk"] + LOGIC:
        if name not in table:
            raise KeyError(f"signal {name} is missing")
    edges = rising_edges(table["time"], table["clk"], vdd / 2)
    at = edges + offset
    at = at[at < table["time"][-1]]
    if at.size < 4:
        raise ValueError("fewer than four clock edges")
    return {name: sample(table["time"], table[name], at, vdd / 2) for name in LOGIC}


def read_code(levels, first):
    """CODE at the one cycle with DONE high, which must be the cycle after the conversion's last bit."""
    pulses = np.flatnonzero(levels["done"] == 1)
    if pulses.size == 0:
        raise ValueError("DONE never rises")
    if pulses.size > 1:
        raise ValueError(f"DONE is high in {pulses.size} cycles")
    index = pulses[0]
    if index != first + DONE_AFTER:
        raise ValueError(f"DONE rises {index - first} cycles after the conversion began, not {DONE_AFTER}")
    if np.any(levels["busy"][first:index] != 1):
        raise ValueError("BUSY falls before DONE")
    if levels["busy"][index] != 0:
        raise ValueError("BUSY is high with DONE")
    weights = 1 << np.arange(21)
    code = int(sum(int(weights[i]) * int(levels[f"code{i}"][index]) for i in range(21)))
    before = int(sum(int(weights[i]) * int(levels[f"code{i}"][index - 1]) for i in range(21)))
    if before != 0:
        raise ValueError(f"CODE is {before} before the first DONE")
    return code


def record(bits, code, corner, temp, vdd):
    lines = [f"# whole circuit on transistors: {corner}, {temp:g} C, {vdd:g} V; conversion from reset",
             f"# code = {code}"]
    lines += ["".join(str(int(bit)) for bit in bits[n:n + 64]) for n in range(0, bits.size, 64)]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    table = read_table(folder / "streams.dat")
    levels = levels_after_rise(table, vdd, 2.5e-6)
    first, bits = conversion_bits(levels, BITS)
    code = read_code(levels, first)
    expected = expected_code(bits)
    (folder / "stream.txt").write_text(record(bits, code, corner, temp, vdd))
    print(f"mu = {expected / (1 << 20):.6f}")
    print(f"code = {code}")
    print(f"code_model = {expected}")
    print(f"code_error = {code - expected}")


if __name__ == "__main__":
    main()
