import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import sensor_post  # noqa: E402
from loopfilter import weighted_mean  # noqa: E402

PERIOD = 10e-6
VDD = 1.8


def synthetic(bits, reset_cycles=3, step_dem=True, double_step_at=None, turn=128):
    """Waveforms as the deck writes them: BS holds the previous cycle's bit, CHOP turns at cycle turn."""
    cycles = reset_cycles + len(bits) + 2
    points = 40
    time = np.arange((cycles + 1) * points) * PERIOD / points
    shifted = time - PERIOD / 4
    clk = np.where((shifted >= 0) & ((shifted % PERIOD) < PERIOD / 2), VDD, 0.0)
    table = {"time": time, "clk": clk}
    bs = np.zeros(cycles)
    frst = np.zeros(cycles)
    frst[:reset_cycles] = 1
    dem = np.zeros((cycles, 6))
    swap = np.zeros(cycles)
    position, swapped = 0, 0
    for n in range(cycles):
        if n > reset_cycles:
            bit = bits[n - reset_cycles - 1] if n - reset_cycles - 1 < len(bits) else 0
            bs[n] = bit
            if step_dem and bit == 0:
                position = (position + 1) % 6
                if position == 0:
                    swapped ^= 1
            if double_step_at is not None and n == double_step_at:
                position = (position + 1) % 6
        dem[n, position] = 1
        swap[n] = swapped
    cycle_of = np.clip(np.floor(shifted / PERIOD).astype(int), 0, cycles - 1)
    table["bs"] = bs[cycle_of] * VDD
    table["frst"] = frst[cycle_of] * VDD
    table["swap"] = swap[cycle_of] * VDD
    seln = np.zeros(cycles)
    seln[reset_cycles:reset_cycles + len(bits)] = bits
    selp = np.zeros(cycles)
    selp[reset_cycles:reset_cycles + len(bits)] = 1 - np.asarray(bits)
    chop = np.zeros(cycles)
    chop[reset_cycles + turn:] = 1
    table["seln"] = seln[cycle_of] * VDD
    table["selp"] = selp[cycle_of] * VDD
    table["chop"] = chop[cycle_of] * VDD
    table["q"] = (seln.astype(int) ^ chop.astype(int))[cycle_of] * VDD
    for i in range(6):
        table[f"dem{i}"] = dem[cycle_of, i] * VDD
    return table


def edges_table(cycles, moves=(), edge=2e-9):
    """Raw waveforms of CLK, PB, PBE, SELP and SELN around each clock edge.

    PB and PBE stay high 11 ns and 0.5 ns past each CLK rise and rise 60 ns and 50 ns after
    each fall; the select lines move 30 ns after the fall, and moves[(cycle, name, delay)]
    adds a step delay seconds after that cycle's CLK rise.
    """
    points = {name: [(0.0, 0.0)] for name in ("clk", "pb", "pbe", "selp", "seln")}
    level = {"selp": 0.0, "seln": 0.0}
    for n in range(cycles):
        rise = PERIOD / 4 + n * PERIOD
        fall = rise + PERIOD / 2
        points["clk"] += [(rise, 0.0), (rise + edge, VDD), (fall, VDD), (fall + edge, 0.0)]
        for name, late, early in (("pb", 11e-9, 60e-9), ("pbe", 0.5e-9, 50e-9)):
            if n > 0:
                points[name] += [(rise + late, VDD), (rise + late + edge, 0.0)]
            points[name] += [(fall + early, 0.0), (fall + early + edge, VDD)]
        for cycle, name, delay in moves:
            if cycle == n:
                points[name] += [(rise + delay, level[name]), (rise + delay + edge, VDD - level[name])]
                level[name] = VDD - level[name]
        for name in ("selp", "seln"):
            target = VDD * ((n + (name == "selp")) % 2)
            points[name] += [(fall + 30e-9, level[name]), (fall + 30e-9 + edge, target)]
            level[name] = target
    time = np.unique(np.concatenate([[t for t, _ in wave] for wave in points.values()]))
    table = {"time": time}
    for name, wave in points.items():
        wave = sorted(wave, key=lambda point: point[0])
        table[name] = np.interp(time, [t for t, _ in wave], [v for _, v in wave])
    return table


def write_table(path, table):
    names = list(table)
    rows = np.stack([table[name] for name in names], axis=1)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows)


def levels_for(table):
    return sensor_post.cycle_table(table, VDD, 2.5e-6)


def test_bits_and_mean_known_answer():
    rng = np.random.default_rng(3)
    bits = (rng.random(256) < 0.3).astype(int)
    first, got = sensor_post.conversion_bits(levels_for(synthetic(bits)))
    assert first == 3
    assert np.array_equal(got, bits)
    assert abs(weighted_mean(got) - weighted_mean(bits)) < 1e-12
    assert 0.2 < weighted_mean(got) < 0.4


def test_rising_edges_known_times():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    wave = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    assert np.allclose(sensor_post.rising_edges(time, wave, 0.9), [1.5])
    assert np.allclose(sensor_post.rising_edges(time, 1.8 - wave, 0.9), [3.5])


def test_short_run_fails():
    table = synthetic(np.zeros(100, dtype=int))
    with pytest.raises(ValueError):
        sensor_post.conversion_bits(levels_for(table))


def test_dem_clean_and_double_step():
    bits = np.tile([0, 1], 128)
    levels = levels_for(synthetic(bits))
    first, got = sensor_post.conversion_bits(levels)
    faults, states = sensor_post.dem_check(levels, first, got)
    assert faults == 0 and states == 6
    levels = levels_for(synthetic(bits, double_step_at=50))
    first, got = sensor_post.conversion_bits(levels)
    faults, _ = sensor_post.dem_check(levels, first, got)
    assert faults >= 1


def test_dem_frozen_is_caught():
    bits = np.zeros(256, dtype=int)
    levels = levels_for(synthetic(bits, step_dem=False))
    first, got = sensor_post.conversion_bits(levels)
    faults, states = sensor_post.dem_check(levels, first, got)
    assert faults == 256 and states == 1


def test_reading_sign_and_scale():
    constants = {"a0": -270.0, "a1": 600.0, "a2": 0.0}
    assert sensor_post.reading(0.5, constants) == pytest.approx(30.0)
    assert sensor_post.reading(0.6, constants) > sensor_post.reading(0.5, constants)


def test_reading_with_the_fitted_constants():
    constants = sensor_post.load_constants(ROOT / "model" / "constants.json")
    residual = constants["fit_residual_c"]
    assert 0 < residual < 0.5
    for temp, mu in zip(constants["temps_c"], constants["mu"]):
        assert sensor_post.reading(mu, constants) == pytest.approx(temp, abs=residual + 1e-3)
    # the square term is worth several degrees over the range, so a2 * mu in its place shows
    mu = 0.45
    linear = constants["a0"] + constants["a1"] * mu + constants["a2"] * mu
    assert abs(sensor_post.reading(mu, constants) - linear) > 5.0


def test_main_on_a_synthetic_record(tmp_path, monkeypatch, capsys):
    bits = np.tile([0, 1, 1, 0, 1, 0, 0], 40)[:256]
    write_table(tmp_path / "sensor.dat", synthetic(bits))
    write_table(tmp_path / "select.dat", edges_table(20, [(4, "seln", 3e-9), (9, "selp", 5e-9)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    sensor_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    constants = sensor_post.load_constants(ROOT / "model" / "constants.json")
    mu = weighted_mean(bits)
    assert float(printed["mu"]) == pytest.approx(mu, abs=1e-6)
    assert float(printed["mu_plain"]) == pytest.approx(bits.mean(), abs=1e-6)
    assert float(printed["temp_error_c"]) == pytest.approx(sensor_post.reading(mu, constants) - 27, abs=2e-3)
    assert int(printed["longest_run"]) == 3
    assert int(printed["dem_states"]) == 6
    assert int(printed["dem_faults"]) == 0
    assert int(printed["select_faults"]) == 0
    assert int(printed["select_moves"]) == 2
    assert int(printed["chop_turns"]) == 1
    assert int(printed["swap_changes"]) >= 1
    assert np.array_equal(np.loadtxt(tmp_path / "bits.txt", dtype=int), bits)


def test_main_sees_a_decoding_without_the_chop(tmp_path, monkeypatch, capsys):
    bits = np.tile([0, 1, 1, 0, 1, 0, 0], 40)[:256]
    table = synthetic(bits)
    table["q"] = table["seln"]
    write_table(tmp_path / "sensor.dat", table)
    write_table(tmp_path / "select.dat", edges_table(20))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    sensor_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["select_faults"]) == 128
    assert int(printed["select_moves"]) == 0


@pytest.mark.parametrize("missing", ["select.dat", "chop", "pb"])
def test_main_without_the_select_record_fails(tmp_path, monkeypatch, missing):
    bits = np.tile([0, 1, 1, 0, 1, 0, 0], 40)[:256]
    table = synthetic(bits)
    edges = edges_table(20)
    table.pop(missing, None)
    edges.pop(missing, None)
    write_table(tmp_path / "sensor.dat", table)
    if missing != "select.dat":
        write_table(tmp_path / "select.dat", edges)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises((FileNotFoundError, KeyError)):
        sensor_post.main()


def test_main_without_a_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(FileNotFoundError):
        sensor_post.main()


def test_file_round_trip(tmp_path):
    bits = (np.arange(256) % 3 == 0).astype(int)
    write_table(tmp_path / "sensor.dat", synthetic(bits))
    table = sensor_post.read_table(tmp_path / "sensor.dat")
    _, got = sensor_post.conversion_bits(levels_for(table))
    assert np.array_equal(got, bits)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sensor_post.read_table(tmp_path / "sensor.dat")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "sensor.dat").write_text("time clk bs\n0 0 0\n1e-6 x 0\n2e-6 0 0\n")
    with pytest.raises(ValueError):
        sensor_post.read_table(tmp_path / "sensor.dat")


def test_missing_signal_fails():
    table = synthetic(np.zeros(256, dtype=int))
    del table["frst"]
    with pytest.raises(KeyError):
        levels_for(table)


def test_missing_constant_fails(tmp_path):
    (tmp_path / "constants.json").write_text('{"a0": 1.0, "a1": 2.0}')
    with pytest.raises(KeyError):
        sensor_post.load_constants(tmp_path / "constants.json")


def lines(seln):
    seln = np.asarray(seln)
    return {"seln": seln, "selp": 1 - seln}


def test_select_faults_own_cycle_and_late_by_one():
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    own = np.concatenate(([0, 0], bits, [0]))
    assert sensor_post.select_faults(lines(own), 2, bits) == 0
    late = np.concatenate(([0, 0, 0], bits))
    assert sensor_post.select_faults(lines(late), 2, bits) == 5
    with pytest.raises(ValueError):
        sensor_post.select_faults(lines(own[:6]), 2, bits)


def test_select_faults_both_lines_and_the_decoded_decision():
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    own = np.concatenate(([0, 0], bits, [0]))
    same = {"seln": own, "selp": own}
    assert sensor_post.select_faults(same, 2, bits) == 8
    chop = np.array([0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1])
    q = own ^ chop
    assert sensor_post.select_faults(lines(own), 2, bits, q ^ chop) == 0
    assert sensor_post.select_faults(lines(own), 2, bits, q) == 4
    assert sensor_post.select_faults(lines(own), 2, bits, q ^ 1 - chop) == 8
    with pytest.raises(ValueError):
        sensor_post.select_faults(lines(own), 2, bits, q[:5])


def test_select_moves_inside_pb_only():
    assert sensor_post.select_moves(edges_table(12), VDD) == 0
    # a rise and a fall of a select line while PB is high, each counted once per cycle
    moves = [(3, "seln", 3e-9), (3, "selp", 4e-9), (5, "selp", 8e-9), (7, "seln", 0.2e-9)]
    assert sensor_post.select_moves(edges_table(12, moves), VDD) == 3
    # PB has fallen 11 ns after the rise
    assert sensor_post.select_moves(edges_table(12, [(5, "selp", 20e-9)]), VDD) == 0
    # PBE alone: a move just before the rise while PB is still high counts
    assert sensor_post.select_moves(edges_table(12, [(6, "seln", -40e-9)]), VDD) == 1


def test_select_moves_counts_both_directions_in_every_cycle():
    moves = [(n, "seln", 3e-9) for n in range(2, 10)]
    assert sensor_post.select_moves(edges_table(12, moves), VDD) == 8


def test_select_moves_missing_signal_fails():
    table = edges_table(12)
    del table["pbe"]
    with pytest.raises(KeyError):
        sensor_post.select_moves(table, VDD)


def test_chop_turns_known_answer():
    bits = np.zeros(256, dtype=int)
    levels = levels_for(synthetic(bits))
    first, _ = sensor_post.conversion_bits(levels)
    assert sensor_post.chop_turns(levels, first) == 1
    levels = levels_for(synthetic(bits, turn=300))
    assert sensor_post.chop_turns(levels, first) == 0
    levels["chop"][first + 200] ^= 1
    assert sensor_post.chop_turns(levels, first) == 2
    with pytest.raises(ValueError):
        sensor_post.chop_turns(levels, first, cycles=10000)
