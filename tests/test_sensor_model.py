import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from loop_design import junction_voltages  # noqa: E402
from loopfilter import ideal_mu  # noqa: E402
from model_errors import by_temperature  # noqa: E402
from sensor_model import (Blocks, Capacitors, SensorModel, chop_sequence, errors, noise_record,  # noqa: E402
                          sweep_temperatures, through_points)
from spice import SimulationError  # noqa: E402

BLOCK_TEMPS = np.array([-40.0, 27.0, 85.0])
TEMPS = np.array([-40.0, -10.0, 27.0, 60.0, 85.0])

# filter capacitors a hundred times the design's: an integrator with almost no ripple
IDEAL = Capacitors(c1=1e4, cr2=600, c2=1e4, cz=4e3, cd=1)


def ideal_blocks(trip=0.0, scale=None):
    """Packets and junction voltages of an ideal front end and filter; scale multiplies each state's VE5 - VE1."""
    grid = np.arange(-50.0, 101.0, 1.0)
    vbe1, dvbe = junction_voltages(grid)
    scale = np.ones(12) if scale is None else np.asarray(scale)
    junction = {"temps": grid, "ve1": np.tile(vbe1, (12, 1)), "ve5": vbe1 + scale[:, None] * dvbe}
    run1, rund = junction_voltages(BLOCK_TEMPS)
    packets = {"temps": BLOCK_TEMPS, "q0": 14 * rund, "q1": -run1, "qd": rund, "qa": 0 * run1, "qz": 0 * run1,
               "ve1": run1, "ve5": run1 + rund}
    trips = {"temps": BLOCK_TEMPS, "trip_pos": np.full(3, trip), "trip_neg": np.full(3, trip)}
    return Blocks(junction, packets, trips)


def model_mu(blocks, temps=TEMPS, caps=IDEAL, cycles=2048):
    model = SensorModel(blocks, caps=caps)
    return model.mu(model.run(temps, cycles))


def test_ideal_loop_gives_the_ideal_mu():
    assert model_mu(ideal_blocks()) == pytest.approx(ideal_mu(*junction_voltages(TEMPS)), abs=1e-4)


def test_design_filter_ripple_bias_is_bounded():
    # the passive filter's ripple leaves a bias that the fitted constants absorb; it stays near 1e-3
    bias = model_mu(ideal_blocks(), caps=Capacitors()) - ideal_mu(*junction_voltages(TEMPS))
    assert np.all(np.abs(bias) < 2.5e-3)


@pytest.mark.parametrize("trip", [1e-3, -1e-3])
def test_offset_moves_mu_by_the_charge_it_takes(trip):
    # the loop holds V2P - V2N at the trip point, so the array takes cs * trip / 2 each cycle
    vbe1, dvbe = junction_voltages(TEMPS)
    shift = model_mu(ideal_blocks(trip)) - model_mu(ideal_blocks())
    expected = -15 * trip / 2 / (14 * dvbe + vbe1)
    assert shift == pytest.approx(expected, rel=0.03)


def test_dem_and_swap_average_the_units():
    # one unit 5 % strong and one 5 % weak, and the swapped states 2 % apart from the others
    scale = np.r_[1.05, 0.95, 1, 1, 1, 1, 1.02, 0.97, 1.02, 1.02, 1.02, 0.97]
    scale = scale / scale.mean()
    mu = model_mu(ideal_blocks(scale=scale))
    assert mu == pytest.approx(ideal_mu(*junction_voltages(TEMPS)), abs=3e-4)
    stuck = model_mu(ideal_blocks(scale=np.full(12, 1.05)))
    assert np.all(np.abs(stuck - mu) > 3e-3)


def test_trim_removes_a_pure_offset_exactly():
    temps = np.arange(-40.0, 86.0, 1.0)
    untrimmed, trimmed = errors(temps, temps + 3.25)
    assert np.all(untrimmed == pytest.approx(3.25))
    assert np.all(trimmed == 0.0)


def test_trim_keeps_a_slope_and_needs_its_point():
    temps = np.arange(-40.0, 86.0, 1.0)
    _, trimmed = errors(temps, temps + 0.01 * (temps - 27.0))
    assert trimmed[0] == pytest.approx(-0.67)
    assert trimmed[-1] == pytest.approx(0.58)
    with pytest.raises(ValueError):
        errors(temps[temps != 27.0], temps[temps != 27.0])


def test_sweep_has_fine_steps_at_the_rational_points():
    constants = {"a0": -291.603, "a1": 700.802, "a2": -60.281}
    temps = sweep_temperatures(constants)
    assert temps[0] == -40.0 and temps[-1] == 85.0 and 27.0 in temps
    centre = constants["a0"] + constants["a1"] * 0.5 + constants["a2"] * 0.25
    near = temps[np.abs(temps - centre) < 1.0]
    assert np.max(np.diff(near)) == pytest.approx(0.05, abs=1e-6)


def test_through_points_known_answers():
    assert through_points([-40, 27, 85], [1.0, 2.0, 4.0], [27.0]) == pytest.approx([2.0])
    assert through_points([0, 10, 20], [0.0, 100.0, 400.0], [5.0]) == pytest.approx([25.0])
    assert through_points([27], [3.0], [-40.0, 85.0]) == pytest.approx([3.0, 3.0])
    with pytest.raises(ValueError):
        through_points([-40, 27], [1.0, 2.0, 3.0], [0.0])
    with pytest.raises(ValueError):
        through_points([-40, 27, 85], [1.0, np.nan, 3.0], [0.0])


def test_garbled_blocks_fail():
    blocks = ideal_blocks()
    blocks.junction["ve1"] = blocks.junction["ve1"][:6]
    with pytest.raises(ValueError):
        SensorModel(blocks)
    blocks = ideal_blocks()
    del blocks.packets["qz"]
    with pytest.raises(KeyError):
        SensorModel(blocks)
    with pytest.raises(ValueError):
        SensorModel(ideal_blocks()).run([120.0], 16)


def test_block_run_table_by_temperature():
    table = {85.0: {"trip_pos": 2e-3, "trip_neg": 3e-3}, -40.0: {"trip_pos": -1e-3, "trip_neg": 0.0}}
    result = by_temperature(table, ("trip_pos", "trip_neg"))
    assert list(result["temps"]) == [-40.0, 85.0]
    assert list(result["trip_pos"]) == [-1e-3, 2e-3]
    with pytest.raises(SimulationError):
        by_temperature({27.0: {"trip_pos": 1e-3}}, ("trip_pos", "trip_neg"))
    with pytest.raises(SimulationError):
        by_temperature({27.0: {"trip_pos": "nan", "trip_neg": 0.0}}, ("trip_pos", "trip_neg"))
    with pytest.raises(SimulationError):
        by_temperature({}, ("trip_pos",))


def test_noise_record_white_and_folded_power():
    rng = np.random.default_rng(1)
    freq = np.logspace(-2, 8, 201)
    below = np.where(freq < 5e4, 1e-7, 0.0)
    record = noise_record(freq, below, 1 << 18, rng)
    assert np.std(record) == pytest.approx(1e-7 * np.sqrt(5e4), rel=0.03)
    flat = np.full(freq.size, 1e-8)
    record = noise_record(freq, flat, 1 << 18, rng)
    assert np.std(record) == pytest.approx(1e-8 * np.sqrt(1e8), rel=0.03)


def test_noise_record_keeps_flicker_slow():
    rng = np.random.default_rng(2)
    freq = np.logspace(-2, 8, 201)
    flicker = 1e-6 / np.sqrt(freq)
    record = noise_record(freq, np.where(freq < 5e4, flicker, 0.0), 1 << 20, rng)
    blocks = record.reshape(-1, 2048).mean(axis=1)
    # block means of flicker noise spread far more than those of white noise of the same power
    assert np.std(blocks) > 5 * np.std(record) / np.sqrt(2048)


def test_chop_sequence_turns_at_the_logic_cycles():
    chop = chop_sequence(2048)
    assert np.all(chop[:128] == 1) and np.all(chop[128:640] == -1)
    assert np.all(chop[640:1152] == 1) and np.all(chop[1152:1664] == -1) and np.all(chop[1664:] == 1)
    weights = np.where(np.arange(2048) < 1024, np.arange(2048) + 1, 2047 - np.arange(2048))
    assert chop @ weights == 0
    assert np.any(chop_sequence(256) == -1)


@pytest.mark.parametrize("trip", [3e-3, -3e-3])
def test_chopping_cancels_an_offset_in_the_design_filter(trip):
    # unchopped, 3 mV moves the reading by about 13 C; chopped by quarters, by a few hundredths of that
    caps = Capacitors()
    plain = SensorModel(ideal_blocks(0.0), caps=caps)
    shifted = SensorModel(ideal_blocks(trip), caps=caps)
    chop = chop_sequence(2048)
    base = plain.mu(plain.run(TEMPS, 2048, chop=chop))
    assert np.all(np.abs(shifted.mu(shifted.run(TEMPS, 2048)) - base) > 0.015)
    assert np.all(np.abs(shifted.mu(shifted.run(TEMPS, 2048, chop=chop)) - base) < 5e-4)


def test_chop_residue_is_small_and_the_plain_offset_is_not():
    sys.path.insert(0, str(ROOT / "model"))
    from chop_residue import residue
    temps = np.array([-40.0, 27.0, 85.0])
    assert residue((0.0, 0.0), temps) == (0.0, 0.0)
    chopped = residue((3e-3, 3e-3), temps)
    plain = residue((3e-3, 3e-3), temps, chop=False)
    assert chopped[0] < 0.5 and plain[0] > 10.0
