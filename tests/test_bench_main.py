import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import agreement  # noqa: E402
import model_errors  # noqa: E402
from loopfilter import triangular_weights  # noqa: E402
from sensor_model import Blocks, SensorModel, chop_sequence, errors, sweep_temperatures  # noqa: E402
from test_sensor_model import ideal_blocks  # noqa: E402

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.M)

# resolution of the fake blocks below over 64 conversions at 85 C, recorded from this seeded run
RESOLUTION = 0.0821


def fake_blocks():
    """Ideal junctions and packets with a 1 mV offset that reverses with the chop, 30 uV of
    recovery, shares in both chop states, and white comparator noise of 20 uV rms to 100 MHz."""
    blocks = ideal_blocks()
    temps = blocks.packets["temps"]
    blocks.trips.update(trip_pos=np.full(3, 0.97e-3), trip_neg=np.full(3, 1.03e-3),
                        trip_pos_crossed=np.full(3, -1.03e-3), trip_neg_crossed=np.full(3, -0.97e-3))
    for name in ("q0", "q1", "qd", "ve1", "ve5"):
        blocks.packets[name + "_crossed"] = blocks.packets[name].copy()
    blocks.packets.update(qa=np.full(3, 2e-4), qa0=np.full(3, 2e-4), qa1=np.full(3, 1e-4), qz=np.zeros(3),
                          qz0=np.full(3, 4e-4), qz1=np.full(3, -1e-3), qa_crossed=np.full(3, -3e-4),
                          qa0_crossed=np.full(3, -3e-4), qa1_crossed=np.full(3, -4e-4), qz_crossed=np.zeros(3),
                          qz0_crossed=np.full(3, 9e-4), qz1_crossed=np.full(3, -5e-4), qz_v2=np.full(3, 1.1),
                          qz_v2_crossed=np.full(3, 1.1), qz_step=np.full(3, -4e-4), qz_step_crossed=np.full(3, -4e-4))
    for suffix in ("", "_crossed"):
        for name in ("qa_error", "qz0_error", "qz1_error"):
            blocks.packets[name + suffix] = np.full(temps.size, 2e-6)
    freq = np.logspace(1, 8, 50)
    blocks.noise = {"freq": freq, "density": np.full(freq.size, 20e-6 / np.sqrt(1e8)), "band_rms": 20e-6}
    return blocks


def environment(monkeypatch, folder, temp=85.0):
    for name, value in (("DIR", str(folder)), ("HEADER", "header.spice"), ("NETLIST", "cells.spice"), ("VDD", "1.62"),
                        ("TEMP", f"{temp:g}"), ("SEED", "1")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


@pytest.fixture(scope="module")
def model_bench(tmp_path_factory):
    patch = pytest.MonkeyPatch()
    folder = tmp_path_factory.mktemp("model")
    environment(patch, folder)
    patch.setattr(model_errors, "block_runs", lambda *args, **kwargs: fake_blocks())
    patch.setattr(model_errors, "CONVERSIONS", 64)
    from io import StringIO
    out = StringIO()
    patch.setattr(sys, "stdout", out)
    try:
        model_errors.main()
    finally:
        patch.undo()
    return folder, figures(out.getvalue()), out.getvalue()


def test_model_bench_prints_the_trimmed_error_of_its_sweep(model_bench):
    folder, printed, _ = model_bench
    model = SensorModel(fake_blocks())
    temps = sweep_temperatures(model.constants)
    untrimmed, trimmed = errors(temps, model.reading(model.mu(model.run(temps, 2048, chop=chop_sequence(2048)))))
    assert printed["trimmed_error_c"] == pytest.approx(np.max(np.abs(trimmed)), abs=1e-4)
    assert printed["untrimmed_error_c"] == pytest.approx(np.max(np.abs(untrimmed)), abs=1e-4)
    assert printed["trimmed_error_c"] > 0.05
    sweep = np.loadtxt(folder / "sweep.txt")
    assert np.max(np.abs(sweep[:, 3])) == pytest.approx(printed["trimmed_error_c"], abs=1e-4)


def test_model_bench_prints_the_spread_of_its_conversions(model_bench):
    folder, printed, _ = model_bench
    readings = np.loadtxt(folder / "resolution.txt")
    assert readings.size == 64
    assert printed["resolution_c"] == pytest.approx(np.std(readings, ddof=1), abs=1e-4)
    assert printed["resolution_c"] == pytest.approx(RESOLUTION, rel=0.25)
    assert printed["comparator_noise_uv"] == pytest.approx(20.0, rel=0.05)


def test_model_bench_prints_both_chop_states_and_every_source(model_bench):
    _, printed, _ = model_bench
    assert printed["offset_straight_27c_uv"] == pytest.approx(1000.0)
    assert printed["offset_crossed_27c_uv"] == pytest.approx(-1000.0)
    assert printed["recovery_straight_27c_uv"] == pytest.approx(60.0)
    assert printed["recovery_crossed_27c_uv"] == pytest.approx(60.0)
    assert printed["qa1_crossed_m40c"] == pytest.approx(-4e-4)
    assert printed["qz0_straight_85c"] == pytest.approx(4e-4)
    for source in model_errors.SOURCES + ("curvature",):
        assert f"trimmed_{source}_c" in printed
    assert 0 < printed["trimmed_error_se_c"] < 0.05


def test_error_by_source_sees_each_source_alone():
    blocks = fake_blocks()
    model = SensorModel(blocks)
    temps = np.arange(-40.0, 86.0, 1.0)
    _, trimmed = errors(temps, model.reading(model.mu(model.run(temps, 2048, chop=chop_sequence(2048)))))
    parts = model_errors.breakdown(blocks, temps, trimmed)
    # the ideal blocks have no packet-ratio and no junction error, so those sources change nothing
    assert parts["packet_ratio"] < 0.02 and parts["junction"] < 0.02
    assert parts["qz"] > 0.05


def test_standard_error_grows_with_the_scatter():
    blocks = fake_blocks()
    model = SensorModel(blocks)
    temps = np.arange(-40.0, 86.0, 1.0)
    mu = model.mu(model.run(temps, 2048, chop=chop_sequence(2048)))
    _, trimmed = errors(temps, model.reading(mu))
    small = model_errors.standard_error(model, temps, trimmed, mu)
    for suffix in ("", "_crossed"):
        for name in ("qa_error", "qz0_error", "qz1_error"):
            blocks.packets[name + suffix] = 10 * blocks.packets[name + suffix]
    assert model_errors.standard_error(SensorModel(blocks), temps, trimmed, mu) == pytest.approx(10 * small, rel=1e-6)
    # 2 uV on every share at -40 and 85 C against 27 C: about 2e-6 * 1.5 / 1.2 of mu, 1e-3 C
    assert 3e-4 < small < 3e-3


class FinishedRun:
    def __init__(self, *args, **kwargs):
        pass

    def wait(self):
        return 0

    def kill(self):
        pass


def run_agreement(monkeypatch, folder, measured, blocks=None):
    environment(monkeypatch, folder, temp=27.0)
    (folder / "whole.log").write_text("")
    monkeypatch.setattr(agreement.subprocess, "Popen", FinishedRun)
    monkeypatch.setattr(agreement, "block_runs", lambda *args, **kwargs: blocks or fake_blocks())
    monkeypatch.setattr(agreement, "transistor_bits", lambda *args: measured)
    from io import StringIO
    out = StringIO()
    monkeypatch.setattr(sys, "stdout", out)
    agreement.main()
    monkeypatch.undo()
    return figures(out.getvalue())


def test_agreement_prints_the_difference_of_the_weighted_means(monkeypatch, tmp_path):
    model = SensorModel(fake_blocks())
    bits = model.run([27.0], 256, chop=chop_sequence(256))[0]
    measured = bits.copy()
    measured[100] = 1 - measured[100]
    printed = run_agreement(monkeypatch, tmp_path, measured)
    assert printed["mu_difference"] == pytest.approx(triangular_weights(256)[100], rel=1e-3)
    assert printed["bits_differing"] == 1
    assert printed["mu_model"] == pytest.approx(model.mu(bits), abs=1e-6)


def test_agreement_resolves_a_model_error_of_half_a_degree(monkeypatch, tmp_path):
    blocks = fake_blocks()
    model = SensorModel(blocks)
    shifts, _, readings = agreement.ensemble(model, 27.0)
    slope = abs(np.polyfit(shifts, readings, 1)[0])

    # another die: trip points 4 uV away and 20 uV rms of comparator noise
    noise = 20e-6 * np.random.default_rng(7).standard_normal((1, 256))
    measured = model.run([27.0], 256, chop=chop_sequence(256), shift=4e-6, comparator_noise=noise)[0]
    plain = run_agreement(monkeypatch, tmp_path, measured, blocks)
    assert plain["model_error_c"] < 0.3

    # the model's trip points 0.5 C of reading away from the die's
    wrong = fake_blocks()
    for name in ("trip_pos", "trip_neg", "trip_pos_crossed", "trip_neg_crossed"):
        wrong.trips[name] = wrong.trips[name] + 0.5 / slope
    planted = run_agreement(monkeypatch, tmp_path, measured, wrong)
    assert planted["model_error_c"] > 0.3
    assert abs(planted["nearest_shift_uv"] + 0.5 / slope * 1e6) < 0.2 / slope * 1e6


def test_agreement_follows_the_chop_turn(monkeypatch, tmp_path):
    # bits of an unchopped model are not the model's bits
    model = SensorModel(fake_blocks())
    unchopped = model.run([27.0], 256)[0]
    printed = run_agreement(monkeypatch, tmp_path, unchopped)
    assert printed["bits_differing"] > 0


@pytest.mark.parametrize("seed, asked", [("3", (-40.0, 85.0)), ("0", ())])
def test_model_bench_prints_each_resolve_time_of_a_seeded_run(tmp_path, monkeypatch, capsys, seed, asked):
    environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    requests = []

    def runs(env, junction_temps, block_temps, noise_temps=(), resolve_temps=()):
        requests.append(tuple(resolve_temps))
        blocks = fake_blocks()
        blocks.resolve = {at: {-40.0: 1800.0, 85.0: 2450.0}[at] for at in resolve_temps}
        return blocks

    monkeypatch.setattr(model_errors, "block_runs", runs)
    monkeypatch.setattr(model_errors, "CONVERSIONS", 8)
    model_errors.main()
    out = capsys.readouterr().out
    assert requests == [asked]
    printed = sorted(float(value) for value in re.findall(r"^resolve_ns = (\S+)$", out, re.M))
    assert printed == ([1800.0, 2450.0] if asked else [])
    if asked:
        assert "resolve_m40c_ns = 1800.00" in out and "resolve_85c_ns = 2450.00" in out


def test_resolve_times_need_a_positive_time_at_every_temperature():
    table = {-40.0: {"resolve_ns": 1800.0}, 85.0: {"resolve_ns": 2450.0}}
    assert model_errors.resolve_times(table, (85.0, -40.0)) == {85.0: 2450.0, -40.0: 1800.0}
    with pytest.raises(model_errors.SimulationError):
        model_errors.resolve_times({-40.0: {"resolve_ns": 1800.0}}, (-40.0, 85.0))
    with pytest.raises(model_errors.SimulationError):
        model_errors.resolve_times({-40.0: {"resolve_ns": "nan"}}, (-40.0,))
    with pytest.raises(model_errors.SimulationError):
        model_errors.resolve_times({-40.0: {"resolve_ns": -5.0}}, (-40.0,))


def test_ctat_ratio_is_the_bit_one_packet_over_ve1_at_the_trim():
    packets = {"temps": np.array([-40.0, 27.0, 85.0]), "q1": np.array([-0.5, -0.6305, -0.4]),
               "ve1": np.array([0.8, 0.65, 0.5])}
    assert model_errors.ctat_ratio(packets) == pytest.approx(0.97, rel=1e-12)
    for bad in (np.array([-0.5, 0.6305, -0.4]), np.array([-0.5, np.nan, -0.4])):
        with pytest.raises(model_errors.SimulationError):
            model_errors.ctat_ratio(dict(packets, q1=bad))


def test_ctat_bench_runs_one_straight_packet_run_at_the_trim(monkeypatch, tmp_path, capsys):
    import filter_run
    environment(monkeypatch, tmp_path)
    monkeypatch.setattr(sys, "argv", ["model_errors.py", "--ctat"])
    asked = []

    def packets(header, netlist, folder, temps, states):
        asked.append((tuple(temps), tuple(states)))
        return {"straight": {27.0: {"q1": -0.6305, "ve1": 0.65}}}

    monkeypatch.setattr(filter_run, "charge_packets", packets)
    model_errors.main()
    assert asked == [((27.0,), ("straight",))]
    assert figures(capsys.readouterr().out) == {"ctat_ratio": 0.97}

    monkeypatch.setattr(filter_run, "charge_packets", lambda *args, **kwargs: {"straight": {}})
    with pytest.raises(model_errors.SimulationError):
        model_errors.main()
