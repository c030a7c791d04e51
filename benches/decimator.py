import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from loop_design import inputs_for_mu, lfsr  # noqa: E402
from loopfilter import LoopFilter, weighted_mean  # noqa: E402

BITS = 2048
FULL_SCALE = 1 << 20
RTL = [ROOT / "rtl" / name for name in ("dt_logic.sv", "dt_ctrl.sv", "dt_decim.sv")]
STREAMS = sorted((ROOT / "tests" / "cases").glob("stream_*.txt"))

# start modes, as numbered in the testbench: kind in bits 3:0, a short pulse in 7:4, START while busy in 11:8
AFTER_RESET, PULSE, HELD, TOGGLED, FOLLOWING, RESET_START = range(6)
WIDTHS_NS = (100, 1000, 9000)
DELAYS_NS = (100, 2600, 5100, 9950)
BUSY_PULSE, BUSY_HELD, BUSY_LATE, BUSY_LAST = 1, 2, 3, 4


def short_pulse(width_ns, delay_ns):
    """Mode of a conversion started by one START pulse of width_ns, delay_ns after a clk rise."""
    return PULSE | (1 + 4 * WIDTHS_NS.index(width_ns) + DELAYS_NS.index(delay_ns)) << 4


def while_busy(mode, during):
    return mode | during << 8

CONVERSION = re.compile(r"^conversion (\d+) mode (\d+) code (\d+) expected (\d+) cycles (\d+)$", re.M)


def expected_code(bits):
    """The model's triangular-weighted mean of 2048 bits, in units of 2^-20."""
    bits = np.asarray(bits)
    if bits.shape != (BITS,) or not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"a conversion takes {BITS} bits of 0 or 1")
    scaled = weighted_mean(bits) * FULL_SCALE
    code = int(round(scaled))
    if abs(scaled - code) > 1e-6:
        raise ValueError(f"weighted mean {scaled} is not a whole number of codes")
    return code


def read_stream(path):
    """A recorded stream: comment lines, then 2048 digits 0 or 1; '# code = N' gives the whole circuit's CODE."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    digits = []
    circuit_code = None
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.startswith("#"):
            found = re.match(r"#\s*code\s*=\s*(\d+)\s*$", line)
            if found:
                circuit_code = int(found.group(1))
            continue
        if not re.fullmatch(r"[01]*", line):
            raise ValueError(f"{path}: unreadable line {line!r}")
        digits.extend(int(c) for c in line)
    if len(digits) != BITS:
        raise ValueError(f"{path} holds {len(digits)} bits, not {BITS}")
    return np.array(digits, dtype=np.int8), circuit_code


def lfsr_stream(seed, density_taps=1):
    """Bits from the dither LFSR: one output bit, or the AND of several in a row for a lower density."""
    raw = lfsr(BITS * density_taps, seed=seed).reshape(BITS, density_taps)
    return np.all(raw == 1, axis=1).astype(np.int8)


def model_stream(mu):
    """The loop model's bits at mu, dithered as dt_ctrl dithers, from reset."""
    bits, _ = LoopFilter().run(*inputs_for_mu(mu), BITS, dither=lfsr(BITS))
    return bits.astype(np.int8)


def impulse(index):
    bits = np.zeros(BITS, dtype=np.int8)
    bits[index] = 1
    return bits


def plan(streams=STREAMS):
    """Conversions in order: (name, start mode, bits, CODE recorded by the whole circuit or None)."""
    if not streams:
        raise FileNotFoundError("no recorded streams in tests/cases")
    recorded = [(Path(path).stem,) + read_stream(path) for path in streams]
    name, bits, circuit = recorded[0]
    rows = [(name, while_busy(AFTER_RESET, BUSY_PULSE), bits, circuit)]
    rows += [(name, PULSE, bits, circuit) for name, bits, circuit in recorded[1:]]
    rows += [
        ("all_ones", PULSE, np.ones(BITS, dtype=np.int8), None),
        ("all_zeros", PULSE, np.zeros(BITS, dtype=np.int8), None),
        ("alternating_10", PULSE, (np.arange(BITS) % 2 == 0).astype(np.int8), None),
        ("alternating_01", PULSE, (np.arange(BITS) % 2 == 1).astype(np.int8), None),
        ("first_bit", PULSE, impulse(0), None),
        ("peak_bit", PULSE, impulse(1023), None),
        ("second_last_bit", PULSE, impulse(BITS - 2), None),
        ("last_bit", PULSE, impulse(BITS - 1), None),
        ("lfsr_ace1", PULSE, lfsr_stream(0xACE1), None),
        ("lfsr_1d0f_quarter", HELD, lfsr_stream(0x1D0F, 2), None),
        ("model_mu_0.36", TOGGLED, model_stream(0.36), None),
        ("model_mu_0.54", FOLLOWING, model_stream(0.54), None),
        ("all_ones_again", PULSE, np.ones(BITS, dtype=np.int8), None),
    ]
    seeds = iter(range(0x1001, 0x2000, 0x111))
    rows += [(f"start_{width}ns_{delay}ns", short_pulse(width, delay), lfsr_stream(next(seeds)), None)
             for width in WIDTHS_NS for delay in DELAYS_NS]
    rows += [
        ("start_in_reset", RESET_START, lfsr_stream(0x2468), None),
        ("start_held_over_done", while_busy(PULSE, BUSY_HELD), lfsr_stream(0x1357), None),
        ("start_late_in_busy", while_busy(short_pulse(100, 2600), BUSY_LATE), lfsr_stream(0x0F0F), None),
        ("start_after_late", short_pulse(100, 100), lfsr_stream(0xF00D), None),
        ("start_before_done", while_busy(short_pulse(1000, 5100), BUSY_LAST), lfsr_stream(0xBEEF), None),
        ("start_at_done", FOLLOWING, lfsr_stream(0xCAFE), None),
        ("start_after_done", short_pulse(100, 9950), lfsr_stream(0x7777), None),
    ]
    return rows


def write_inputs(folder, rows):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "modes.mem").write_text("".join(f"{mode:x}\n" for _, mode, _, _ in rows))
    (folder / "expected.mem").write_text("".join(f"{expected_code(bits):06x}\n" for _, _, bits, _ in rows))
    (folder / "stream.mem").write_text("".join(f"{bit}\n" for _, _, bits, _ in rows for bit in bits))


def bench_failures(log, rows):
    """Failures of a testbench run: its own count, conversions not reported, codes unlike the model's."""
    totals = re.findall(r"^failures = (\d+)$", log, re.M)
    if len(totals) != 1:
        raise ValueError("the testbench printed no failure count")
    failures = int(totals[0])
    uncounted = 0
    reported = {int(found[0]): tuple(int(x) for x in found[1:]) for found in CONVERSION.findall(log)}
    for index, (name, mode, bits, _) in enumerate(rows):
        if index not in reported:
            print(f"missing: conversion {index} ({name})")
            failures += 1
            continue
        got_mode, code, expected, _ = reported[index]
        if got_mode != mode or expected != expected_code(bits):
            print(f"mismatch: conversion {index} ({name}) ran mode {got_mode} against {expected}")
            failures += 1
        elif code != expected:
            print(f"wrong code: conversion {index} ({name}) gave {code}, the model {expected}")
            uncounted += 1

    # a wrong code that the testbench did not count means its own comparison is broken
    if int(totals[0]) == 0:
        failures += uncounted
    extra = set(reported) - set(range(len(rows)))
    return failures + len(extra)


def circuit_failures(rows):
    """Recorded streams whose whole-circuit CODE differs from the model's code of the same bits."""
    failures = 0
    for name, _, bits, circuit in rows:
        if circuit is None:
            continue
        if circuit != expected_code(bits):
            print(f"whole circuit: {name} gave CODE {circuit}, the model {expected_code(bits)}")
            failures += 1
    return failures


def output_width(path=ROOT / "rtl" / "dt_logic.sv"):
    """Total width of a module's output ports."""
    text = Path(path).read_text()
    width = 0
    for msb, lsb in re.findall(r"^\s*output\s+logic\s*(?:\[(\d+):(\d+)\])?\s*\w+\s*,?\s*$", text, re.M):
        width += abs(int(msb) - int(lsb)) + 1 if msb else 1
    if width == 0:
        raise ValueError(f"{path} declares no outputs")
    return width


def reset_unknowns(log, width):
    """X or Z output bits reported by the reset test, which must have looked at all of them."""
    bits = re.findall(r"^output_bits = (\d+)$", log, re.M)
    samples = re.findall(r"^samples = (\d+)$", log, re.M)
    unknown = re.findall(r"^unknown_outputs = (\d+)$", log, re.M)
    if len(bits) != 1 or len(samples) != 1 or len(unknown) != 1:
        raise ValueError("the reset test printed no complete summary")
    if int(bits[0]) != width:
        raise ValueError(f"the reset test watched {bits[0]} output bits of {width}")
    if int(samples[0]) < 2:
        raise ValueError("the reset test took fewer than two samples")
    return int(unknown[0])


def run(command, folder, timeout):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (Path(folder) / (Path(command[0]).name + ".log")).write_text(log)
    if result.returncode != 0:
        print(log[-3000:])
        raise RuntimeError(f"{' '.join(map(str, command[:2]))} exited with {result.returncode}")
    return log


def model_bench(folder, rtl=RTL, streams=STREAMS):
    """Build and run the Verilator bench; return its failures, the whole circuit's codes included."""
    rows = plan(streams)
    write_inputs(folder, rows)
    objects = folder / "obj_dir"
    shutil.rmtree(objects, ignore_errors=True)
    run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "--top-module", "decimator_tb",
         f"-GCONVERSIONS={len(rows)}", "--Mdir", str(objects), str(ROOT / "benches" / "decimator_tb.sv")]
        + [str(path) for path in rtl], folder, 600)
    log = run([str(objects / "Vdecimator_tb")], folder, 300)
    for line in log.splitlines():
        if line.startswith(("conversion", "miss", "checks")):
            print(line)
    print(f"conversions = {len(rows)}")
    return bench_failures(log, rows) + circuit_failures(rows)


def reset_test(folder, rtl=RTL):
    """Run the Icarus reset test; return the output bits left unknown."""
    binary = folder / "decimator_reset"
    run(["iverilog", "-g2012", "-s", "decimator_reset_tb", "-o", str(binary),
         str(ROOT / "benches" / "decimator_reset_tb.sv")] + [str(path) for path in rtl], folder, 120)
    return reset_unknowns(run(["vvp", "-n", str(binary)], folder, 120), output_width())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "decimator")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    failures = model_bench(folder)
    unknown = reset_test(folder)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
