import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import decimator  # noqa: E402
import record_streams  # noqa: E402
import streams_post  # noqa: E402

BITS = decimator.BITS


def impulse(index):
    bits = np.zeros(BITS, dtype=int)
    bits[index] = 1
    return bits


# expected codes

def test_full_scale_and_zero():
    assert decimator.expected_code(np.ones(BITS, dtype=int)) == 1 << 20
    assert decimator.expected_code(np.zeros(BITS, dtype=int)) == 0


def test_triangle_weights_at_the_ends_and_the_peak():
    assert decimator.expected_code(impulse(0)) == 1
    assert decimator.expected_code(impulse(1)) == 2
    assert decimator.expected_code(impulse(1023)) == 1024
    assert decimator.expected_code(impulse(1024)) == 1023
    assert decimator.expected_code(impulse(BITS - 2)) == 1
    assert decimator.expected_code(impulse(BITS - 1)) == 0


def test_alternating_streams_are_half_scale():
    even = (np.arange(BITS) % 2 == 0).astype(int)
    assert decimator.expected_code(even) == 1 << 19
    assert decimator.expected_code(1 - even) == 1 << 19


def test_bad_streams_are_refused():
    with pytest.raises(ValueError):
        decimator.expected_code(np.ones(BITS - 1, dtype=int))
    with pytest.raises(ValueError):
        decimator.expected_code(np.full(BITS, 2))


def test_lfsr_stream_density():
    assert abs(decimator.lfsr_stream(0xACE1).mean() - 0.5) < 0.03
    assert abs(decimator.lfsr_stream(0x1D0F, 2).mean() - 0.25) < 0.03


# recorded streams

def write_record(path, bits, code):
    path.write_text(streams_post.record(np.asarray(bits), code, "tt", -40.0, 1.8))


def test_record_reads_back(tmp_path):
    bits = decimator.lfsr_stream(0xACE1)
    write_record(tmp_path / "stream.txt", bits, 1234)
    read, code = decimator.read_stream(tmp_path / "stream.txt")
    assert np.array_equal(read, bits)
    assert code == 1234


def test_missing_short_or_garbled_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        decimator.read_stream(tmp_path / "none.txt")
    path = tmp_path / "short.txt"
    write_record(path, np.ones(BITS, dtype=int), 0)
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(ValueError):
        decimator.read_stream(path)
    path = tmp_path / "garbled.txt"
    write_record(path, np.ones(BITS, dtype=int), 0)
    path.write_text(path.read_text().replace("1111", "11x1", 1))
    with pytest.raises(ValueError):
        decimator.read_stream(path)


def test_whole_circuit_code_is_checked():
    bits = impulse(1023)
    assert decimator.circuit_failures([("a", 1, bits, 1024)]) == 0
    assert decimator.circuit_failures([("a", 1, bits, 1023)]) == 1
    assert decimator.circuit_failures([("a", 1, bits, None)]) == 0


def test_case_names():
    assert record_streams.case_name(Path("tt_temp_-40.0")) == "stream_tt_m40c.txt"
    assert record_streams.case_name(Path("tt_temp_85.0")) == "stream_tt_85c.txt"
    assert record_streams.case_name(Path("tt_temp_85")) == "stream_tt_85c.txt"
    assert record_streams.case_name(Path("tt")) == "stream_tt_27c.txt"


# testbench log

ROWS = [("ones", decimator.PULSE, np.ones(BITS, dtype=int), None),
        ("peak", decimator.HELD, impulse(1023), None)]


def log(lines, failures=0):
    return "\n".join(lines + ["checks = 100", f"failures = {failures}"]) + "\n"


GOOD = ["conversion 0 mode 1 code 1048576 expected 1048576 cycles 2051",
        "conversion 1 mode 2 code 1024 expected 1024 cycles 2051"]


def test_clean_log_has_no_failures():
    assert decimator.bench_failures(log(GOOD), ROWS) == 0


def test_own_failures_and_missing_conversions_count():
    assert decimator.bench_failures(log(GOOD, failures=3), ROWS) == 3
    assert decimator.bench_failures(log(GOOD[:1]), ROWS) == 1
    assert decimator.bench_failures(log(GOOD[1:]), ROWS) == 1


def test_wrong_code_counts_even_if_the_bench_missed_it():
    wrong = ["conversion 0 mode 1 code 0 expected 1048576 cycles 2051", GOOD[1]]
    assert decimator.bench_failures(log(wrong), ROWS) == 1
    assert decimator.bench_failures(log(wrong, failures=1), ROWS) == 1


def test_bench_that_ran_other_inputs_fails():
    swapped = ["conversion 0 mode 1 code 1024 expected 1024 cycles 2051",
               "conversion 1 mode 2 code 1048576 expected 1048576 cycles 2051"]
    assert decimator.bench_failures(log(swapped), ROWS) == 2


def test_log_without_total_is_refused():
    with pytest.raises(ValueError):
        decimator.bench_failures("\n".join(GOOD), ROWS)
    with pytest.raises(ValueError):
        decimator.bench_failures("", ROWS)


# reset test

def test_output_width():
    assert decimator.output_width() == 36


def test_reset_summary():
    text = "output_bits = 35\nsamples = 16\nunknown_outputs = 2\n"
    assert decimator.reset_unknowns(text, 35) == 2
    with pytest.raises(ValueError):
        decimator.reset_unknowns(text, 36)
    with pytest.raises(ValueError):
        decimator.reset_unknowns("output_bits = 35\nsamples = 16\n", 35)
    with pytest.raises(ValueError):
        decimator.reset_unknowns("", 35)


def mutated_rtl(folder, pattern, replacement):
    """The logic with one change in dt_decim, in folder."""
    source = (ROOT / "rtl" / "dt_decim.sv").read_text()
    changed, count = re.subn(pattern, replacement, source, count=1, flags=re.M)
    assert count == 1
    (folder / "dt_decim.sv").write_text(changed)
    return [path for path in decimator.RTL if path.name != "dt_decim.sv"] + [folder / "dt_decim.sv"]


def test_reset_test_passes_the_design(tmp_path):
    assert decimator.reset_test(tmp_path) == 0


def test_reset_test_sees_a_register_left_out_of_reset(tmp_path):
    rtl = mutated_rtl(tmp_path, r"^\s*code\s*<=\s*'0;\n", "")
    assert decimator.reset_test(tmp_path, rtl) == 21


# the bench against a decimator that reads one cycle early, on a model stream

def test_bench_sees_a_bit_slip(tmp_path):
    stream = tmp_path / "stream_model.txt"
    write_record(stream, decimator.model_stream(0.45), 0)
    stream.write_text(stream.read_text().replace("# code = 0\n", ""))
    assert decimator.model_bench(tmp_path, streams=[stream]) == 0
    rtl = mutated_rtl(tmp_path, r"LEAD = 2'd3;", "LEAD = 2'd2;")
    assert decimator.model_bench(tmp_path, rtl, [stream]) >= 10


# whole-circuit stream reading

PERIOD = 10e-6
VDD = 1.8


def circuit_table(bits, code, lead=3, done_at=None, extra_done=None, tail=6):
    """Waveforms as the streams deck writes them: one sample row every PERIOD / 8."""
    cycles = lead + BITS + 2 + tail
    done_at = lead + BITS + 1 if done_at is None else done_at
    levels = {name: np.zeros(cycles) for name in streams_post.LOGIC}
    levels["frst"][:lead] = 1
    levels["bs"][lead + 1:lead + 1 + BITS] = bits
    levels["busy"][:done_at] = 1
    levels["done"][done_at] = 1
    if extra_done is not None:
        levels["done"][extra_done] = 1
    for i in range(21):
        levels[f"code{i}"][done_at:] = (code >> i) & 1
    points = 8
    time = np.arange(cycles * points + 1) * PERIOD / points
    shifted = time - PERIOD / 4
    clk = np.where((shifted >= 0) & ((shifted % PERIOD) < PERIOD / 2), VDD, 0.0)
    cycle_of = np.clip(np.floor(shifted / PERIOD).astype(int), 0, cycles - 1)
    table = {"time": time, "clk": clk}
    for name, values in levels.items():
        table[name] = values[cycle_of] * VDD
    return table


def read_circuit(table):
    levels = streams_post.levels_after_rise(table, VDD, PERIOD / 4)
    first, bits = streams_post.conversion_bits(levels, BITS)
    return bits, streams_post.read_code(levels, first)


def test_circuit_bits_and_code():
    bits = decimator.lfsr_stream(0xACE1)
    read, code = read_circuit(circuit_table(bits, 654321))
    assert np.array_equal(read, bits)
    assert code == 654321


def test_done_in_the_wrong_cycle_or_twice_fails():
    bits = decimator.lfsr_stream(0xACE1)
    with pytest.raises(ValueError):
        read_circuit(circuit_table(bits, 5, done_at=3 + BITS + 2))
    with pytest.raises(ValueError):
        read_circuit(circuit_table(bits, 5, extra_done=3 + BITS + 4))


def test_missing_signal_fails():
    table = circuit_table(np.ones(BITS, dtype=int), 1 << 20)
    del table["code7"]
    with pytest.raises(KeyError):
        streams_post.levels_after_rise(table, VDD, PERIOD / 4)


# START handling: a pulse that only a level sampler would see, and a catch cleared only when idle

def test_bench_sees_a_start_sampled_at_the_rise(tmp_path):
    rtl = mutated_rtl(tmp_path, r"\{start_sync\[0\], start_caught\}", "{start_sync[0], start}")
    assert decimator.model_bench(tmp_path, rtl) > 0


def test_bench_sees_a_catch_left_set_by_a_start_while_busy(tmp_path):
    rtl = mutated_rtl(tmp_path, r"start_taken <= start_edge;", "start_taken <= start_edge & ~busy;")
    assert decimator.model_bench(tmp_path, rtl) > 0


def test_short_pulse_modes():
    assert decimator.short_pulse(100, 100) == decimator.PULSE | 1 << 4
    assert decimator.short_pulse(9000, 9950) == decimator.PULSE | 12 << 4
    assert decimator.short_pulse(1000, 2600) != decimator.short_pulse(100, 9950)
    with pytest.raises(ValueError):
        decimator.short_pulse(200, 100)


def test_bench_sees_a_start_lost_at_done(tmp_path):
    rtl = mutated_rtl(tmp_path, r"done <= 1'b1;\n(\s+)if \(start_edge\) begin", r"done <= 1'b1;\n\1if (1'b0) begin")
    assert decimator.model_bench(tmp_path, rtl) > 0
