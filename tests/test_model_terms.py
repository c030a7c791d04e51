import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
from loop_design import junction_voltages  # noqa: E402
from sensor_model import Blocks, Capacitors, SensorModel, chop_sequence, thermal_sigmas  # noqa: E402
from test_sensor_model import BLOCK_TEMPS, IDEAL, TEMPS, ideal_blocks  # noqa: E402


THERMAL_SPREAD = 8.64e-5


def silent_blocks(qa0=0.0, qa1=0.0, trip_pos=0.0, trip_neg=0.0):
    """Blocks whose bit packets are zero, so V2 follows the phase-A shares alone.

    The array leaks the share away each phase B, so a share of 1e-4 Cu V holds V2P - V2N near 13 uV."""
    blocks = ideal_blocks()
    blocks.junction["ve5"] = blocks.junction["ve1"].copy()
    zero = np.zeros(3)
    blocks.packets.update(q0=zero, q1=zero, qd=zero, qa0=np.full(3, qa0), qa1=np.full(3, qa1), qa=np.full(3, qa0),
                          ve5=blocks.packets["ve1"] + 0.04)
    blocks.trips.update(trip_pos=np.full(3, trip_pos), trip_neg=np.full(3, trip_neg))
    return blocks


def first_one(bits):
    return int(np.argmax(bits)) if np.any(bits) else None


def test_phase_a_share_charges_v2():
    bits = SensorModel(silent_blocks(qa0=1e-4, qa1=1e-4, trip_pos=5e-6, trip_neg=5e-6)).run([27.0], 64, dither=False)[0]
    assert first_one(bits) is not None
    none = SensorModel(silent_blocks(trip_pos=5e-6, trip_neg=5e-6)).run([27.0], 64, dither=False)[0]
    assert not np.any(none)


def test_recovery_sets_the_trip_point_after_each_bit():
    # V2 rises every cycle; after a bit 0 the trip point is trip_pos, after a bit 1 it is trip_neg
    reference = SensorModel(silent_blocks(qa0=1e-4, qa1=1e-4, trip_pos=5e-6, trip_neg=5e-6)).run([27.0], 64, dither=False)[0]
    start = first_one(reference)
    assert np.all(reference[start:] == 1)
    recovering = SensorModel(silent_blocks(qa0=1e-4, qa1=1e-4, trip_pos=5e-6, trip_neg=1.0)).run([27.0], 64, dither=False)[0]
    assert first_one(recovering) == start
    assert recovering[start:start + 6].tolist() == [1, 0, 1, 0, 1, 0]
    sticky = SensorModel(silent_blocks(qa0=1e-4, qa1=1e-4, trip_pos=1.0, trip_neg=5e-6)).run([27.0], 64, dither=False)[0]
    assert not np.any(sticky)


def test_phase_a_share_follows_the_previous_bit():
    # a share that only a previous bit 1 carries never starts the ramp
    bits = SensorModel(silent_blocks(qa0=0.0, qa1=1e-4, trip_pos=5e-6, trip_neg=5e-6)).run([27.0], 64, dither=False)[0]
    assert not np.any(bits)
    bits = SensorModel(silent_blocks(qa0=1e-4, qa1=0.0, trip_pos=5e-6, trip_neg=5e-6)).run([27.0], 64, dither=False)[0]
    assert first_one(bits) is not None


def balance_shift(**shares):
    """mu of the ideal loop with extra shares, less mu without them."""
    plain = ideal_blocks()
    extra = ideal_blocks()
    for name, value in shares.items():
        extra.packets[name] = np.full(3, value)
    base = SensorModel(plain, caps=IDEAL)
    moved = SensorModel(extra, caps=IDEAL)
    return moved.mu(moved.run(TEMPS, 2048)) - base.mu(base.run(TEMPS, 2048))


def test_phase_a_share_moves_mu_by_its_charge():
    vbe1, dvbe = junction_voltages(TEMPS)
    shift = balance_shift(qa=1e-3, qa0=1e-3, qa1=1e-3)
    assert shift == pytest.approx(1e-3 / (14 * dvbe + vbe1), rel=0.05)


def test_c2_cz_share_enters_by_the_bit_that_carries_it():
    # qz0 rides on the bit-0 cycles, a share 1 - mu of them, and qz1 on the bit-1 cycles
    vbe1, dvbe = junction_voltages(TEMPS)
    mu = 14 * dvbe / (14 * dvbe + vbe1)
    shift = balance_shift(qz=0.0, qz0=2e-3, qz1=0.0)
    assert shift == pytest.approx(2e-3 * (1 - mu) / (14 * dvbe + vbe1), rel=0.05)
    shift = balance_shift(qz=0.0, qz0=0.0, qz1=2e-3)
    assert shift == pytest.approx(2e-3 * mu / (14 * dvbe + vbe1), rel=0.05)


def test_crossed_packets_are_used_in_crossed_cycles():
    blocks = ideal_blocks()
    for name in ("q0", "q1", "qd", "qa", "qz", "ve1", "ve5"):
        blocks.packets[name + "_crossed"] = blocks.packets[name].copy()
    blocks.packets["qa_crossed"] = np.full(3, 2e-3)
    model = SensorModel(blocks, caps=IDEAL)
    straight = model.mu(model.run(TEMPS, 2048))
    crossed = model.mu(model.run(TEMPS, 2048, chop=-np.ones(2048)))
    vbe1, dvbe = junction_voltages(TEMPS)
    assert crossed - straight == pytest.approx(2e-3 / (14 * dvbe + vbe1), rel=0.05)
    chopped = model.mu(model.run(TEMPS, 2048, chop=chop_sequence(2048)))
    assert chopped - straight == pytest.approx(1e-3 / (14 * dvbe + vbe1), rel=0.1)


def test_crossed_trips_as_the_loop_sees_them():
    # a crossed trip point 1 mV above the straight one moves mu as a 1 mV offset in half the cycles
    blocks = ideal_blocks()
    blocks.trips.update(trip_pos_crossed=np.full(3, 1e-3), trip_neg_crossed=np.full(3, 1e-3))
    model = SensorModel(blocks, caps=IDEAL)
    shift = model.mu(model.run(TEMPS, 2048, chop=chop_sequence(2048))) - model.mu(model.run(TEMPS, 2048))
    vbe1, dvbe = junction_voltages(TEMPS)
    assert shift == pytest.approx(-15 * 1e-3 / 2 / 2 / (14 * dvbe + vbe1), rel=0.1)
    with pytest.raises(ValueError):
        blocks.trips.pop("trip_neg_crossed")
        SensorModel(blocks)


def test_kt_over_c_charges_known_values():
    caps = Capacitors()
    sigma = thermal_sigmas(np.array([26.85]), caps)
    unit_kt = 1.380649e-23 * 300.0 / 50e-15 / 2
    assert sigma["reset"][0] ** 2 == pytest.approx(unit_kt * 15, rel=1e-4)
    assert sigma["array"][0] ** 2 == pytest.approx(unit_kt * 15 * 106 / 121, rel=1e-4)
    assert sigma["c1_cr2"][0] ** 2 == pytest.approx(unit_kt * 600 / 106, rel=1e-4)
    assert sigma["cr2_c2"][0] ** 2 == pytest.approx(unit_kt * 6 * 101 / 107, rel=1e-4)
    assert sigma["c2_cz"][0] ** 2 == pytest.approx(unit_kt * 101 * 40 / 141, rel=1e-4)


def test_kt_over_c_spread_of_conversions():
    # thermal noise alone at 85 C over 256 conversions, recorded from this seeded run with the
    # charge variances of the test above; four times the variance gives 1.5 times the spread
    model = SensorModel(ideal_blocks(), caps=Capacitors())
    bits = model.run(np.full(256, 85.0), 2048, thermal=np.random.default_rng(5), chop=chop_sequence(2048))
    spread = float(np.std(model.mu(bits), ddof=1))
    assert spread == pytest.approx(THERMAL_SPREAD, rel=0.25)
    assert np.all(model.run(np.full(4, 85.0), 2048, chop=chop_sequence(2048)) ==
                  model.run(np.full(4, 85.0), 2048, chop=chop_sequence(2048))[:1])


