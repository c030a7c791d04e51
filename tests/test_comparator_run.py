import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import comparator_run as run  # noqa: E402
from spice import SimulationError, TemperatureSession  # noqa: E402

bench = run.bench
TAU = 0.55e-9


def latch_law(x, trip, offset=1.0e-9, tau=TAU):
    return offset - tau * math.log(abs(x - trip))


# latch time fit

def test_fit_recovers_a_known_law():
    trip = 153.2e-6
    points = [(x, int(x > trip), latch_law(x, trip)) for x in (0.0, 100e-6, 140e-6, 200e-6)]
    c, a, tau = run.fit(points, 140e-6, 200e-6)
    assert c == pytest.approx(trip, abs=0.05e-6)
    assert a == pytest.approx(1.0e-9, rel=1e-3)
    assert tau == pytest.approx(TAU, rel=1e-3)


def test_fit_with_two_points_uses_the_given_constant():
    trip = -2.31e-3
    points = [(x, int(x > trip), latch_law(x, trip, tau=1.1e-9)) for x in (-2.5e-3, 0.0)]
    c, _, _ = run.fit(points, -2.5e-3, 0.0, tau=1.1e-9)
    assert c == pytest.approx(trip, abs=0.1e-6)


def test_fit_from_one_point_and_a_prior_law():
    for x, trip in ((0.0, 0.7e-3), (0.0, -0.7e-3)):
        point = (x, int(x > trip), latch_law(x, trip))
        low, high = (x, math.inf) if trip > x else (-math.inf, x)
        c, _, _ = run.fit([point], low, high, tau=TAU, offset=1.0e-9)
        assert c == pytest.approx(trip, rel=1e-6)
    assert run.fit([(0.0, 0, 2e-9)], 0.0, math.inf) is None


def test_fit_refuses_a_latch_time_that_grows_with_overdrive():
    points = [(x, int(x > 0.0), 1e-9 + 1e-6 * abs(x)) for x in (-300e-6, -100e-6, 50e-6, 200e-6)]
    assert run.fit(points, -100e-6, 50e-6) is None


# search

def model_decide(trip):
    return lambda x: (int(x > trip), latch_law(x, trip))


@pytest.mark.parametrize("trip", [3.217e-3, -0.4123e-3, 17.9e-3, 1.0e-6])
def test_search_brackets_the_trip(trip):
    search = run.TripSearch(model_decide(trip))
    middle = search.find(0.0, run.FIRST_STEP)
    assert search.low < trip <= search.high
    assert search.high - search.low <= run.RESOLUTION
    assert middle == pytest.approx(trip, abs=run.RESOLUTION / 2)
    assert len(search.points) <= 10


def test_search_from_a_near_guess_is_short():
    search = run.TripSearch(model_decide(-1.2345e-3))
    search.find(-1.3e-3, run.TEMPERATURE_STEP, tau=TAU, offset=1.1e-9)
    assert len(search.points) <= 4


def test_search_without_latch_times_still_converges():
    trip = -7.3e-3
    search = run.TripSearch(lambda x: (int(x > trip), 5e-9))
    middle = search.find(0.0, run.FIRST_STEP)
    assert middle == pytest.approx(trip, abs=run.RESOLUTION / 2)


def test_search_fails_beyond_the_span_or_without_a_latch_time():
    with pytest.raises(SimulationError, match="within 20 mV"):
        run.TripSearch(model_decide(25e-3)).find(0.0, run.FIRST_STEP)
    with pytest.raises(SimulationError, match="within 20 mV"):
        run.TripSearch(model_decide(-25e-3)).find(0.0, run.FIRST_STEP)

    def never_latches(x):
        return int(x > 0.0), float("nan")
    with pytest.raises(SimulationError):
        run.TripSearch(never_latches).find(0.0, run.FIRST_STEP)


class TwoTemperatures:
    """Trip points known at -40 and 85 C, 40 uV apart after the two prior decisions, drifting 2.6 mV.

    Crossed, the comparator sees the negated difference plus 30 uV from the chopper; it settles in 1.6 us
    at -40 C and 2.2 us at 85 C."""

    trips = {-40: (-1.35e-3, -1.31e-3), 85: (1.25e-3, 1.29e-3)}
    settle = {-40: 1.6e-6, 85: 2.2e-6}
    chopper_error = 30e-6

    def __init__(self, sign=1):
        self.temp, self.runs, self.crossed, self.sign = None, 0, False, sign
        self.resolves = []

    def set_temperature(self, temp):
        self.temp = temp

    def set_chop(self, crossed):
        self.crossed = crossed

    def comparator_bit(self, prior, x):
        """Q and the trip it was decided against; prior and x as the loop sees them."""
        if self.crossed:
            prior, x = -self.sign * prior + self.chopper_error, -self.sign * x + self.chopper_error
        trip = self.trips[self.temp][0 if prior < 0 else 1]
        return int(x > trip), x - trip

    def decide(self, prior, x):
        self.runs += 1
        bit, overdrive = self.comparator_bit(prior, x)
        return bit ^ int(self.crossed), 1e-9 + 2e-12 * self.temp - TAU * math.log(abs(overdrive))

    def chop_sign(self):
        self.runs += 1
        low, _ = self.comparator_bit(-bench.PRIOR, -bench.PRIOR)
        high, _ = self.comparator_bit(bench.PRIOR, bench.PRIOR)
        return (high ^ int(self.crossed)) - (low ^ int(self.crossed))

    def resolve(self, trip, sign, guess=None):
        self.runs += 5 if guess else 9
        self.resolves.append((self.temp, trip, sign, guess))
        delta = self.settle[self.temp] * (1 if sign > 0 else 1.1)
        return delta + 3e-9, 3e-9, delta


@pytest.mark.parametrize("temps", [(-40, 85), (85, -40)])
def test_trips_at_two_temperatures_in_either_order(temps):
    model = TwoTemperatures()
    trips, runs = run.search_temperatures(model, model.set_temperature, temps)
    assert list(trips) == list(temps)
    half = run.RESOLUTION / 2
    for temp in temps:
        pos, neg = model.trips[temp]
        assert trips[temp]["trip_pos"] == pytest.approx(pos, abs=half)
        assert trips[temp]["trip_neg"] == pytest.approx(neg, abs=half)
        # crossed, as the loop sees it: the comparator's trips negated, in the other order, moved by the chopper
        assert trips[temp]["trip_pos_crossed"] == pytest.approx(model.chopper_error - neg, abs=half)
        assert trips[temp]["trip_neg_crossed"] == pytest.approx(model.chopper_error - pos, abs=half)
        assert trips[temp]["chop_sign"] == 1
        assert "resolve_ns" not in trips[temp]
    assert sum(runs.values()) == model.runs
    assert runs[temps[1]] <= 18
    assert not model.crossed


def test_resolve_at_the_temperatures_asked_for():
    model = TwoTemperatures()
    trips, runs = run.search_temperatures(model, model.set_temperature, (-40, 27, 85)[::2], (85,))
    assert "resolve_ns" not in trips[-40]
    assert trips[85]["resolve_ns"] == pytest.approx(2.2e-6 * 1.1 * 1e9 + 3, rel=1e-9)
    assert trips[85]["resolve_neg_ns"] > trips[85]["resolve_pos_ns"]
    assert [(temp, sign) for temp, _, sign, _ in model.resolves] == [(85, 1), (85, -1)]
    assert model.resolves[0][1] == trips[85]["trip_pos"] and model.resolves[1][1] == trips[85]["trip_neg"]
    assert model.resolves[1][3] == pytest.approx(2.2e-6)
    with pytest.raises(SimulationError):
        run.search_temperatures(TwoTemperatures(), model.set_temperature, (-40,), (85,))


def test_resolve_figures_keep_their_scale_and_worst():
    model = TwoTemperatures()
    model.settle = {-40: 2.4e-6, 85: 1.3e-6}
    trips, _ = run.search_temperatures(model, model.set_temperature, (-40, 85), (-40, 85))
    assert trips[-40]["resolve_ns"] == pytest.approx(2640 + 3)
    assert trips[85]["resolve_ns"] == pytest.approx(1430 + 3)
    assert trips[-40]["latch_ns"] == pytest.approx(3.0)


def test_a_chopper_that_does_not_cross_fails_the_model_search():
    model = TwoTemperatures(sign=-1)
    with pytest.raises(SimulationError, match="chop sign -1"):
        run.search_temperatures(model, model.set_temperature, (-40, 85))
    model = TwoTemperatures(sign=-1)
    trips, _ = run.search_temperatures(model, model.set_temperature, (85,), strict=False)
    assert trips[85]["chop_sign"] == -1 and "trip_pos_crossed" not in trips[85]


def test_repeated_or_missing_temperatures_fail():
    model = TwoTemperatures()
    with pytest.raises(SimulationError):
        run.search_temperatures(model, model.set_temperature, (85, 85))
    with pytest.raises(SimulationError):
        run.search_temperatures(model, model.set_temperature, ())


# one transient

def trip_waves(prior_bit, bit, latch, vdd=1.8):
    """PAE rising at 6.06 us, STROBE at 10.81 us, the latch split reaching half VDD after latch."""
    time = np.linspace(0.0, 11.2e-6, 22401)

    def rise(moment):
        return np.clip((time - moment) / 1e-9, 0.0, 1.0) * vdd

    strobe_at = 10.81e-6
    split = rise(strobe_at + latch) if bit else -rise(strobe_at + latch)
    q = np.full_like(time, vdd * prior_bit)
    if bit != prior_bit:
        q = rise(strobe_at + latch + 2e-9) if bit else vdd - rise(strobe_at + latch + 2e-9)
    return {"time": time, "v(pae)": rise(6.06e-6), "v(strobe)": rise(strobe_at),
            "v(q)": q, "v(xlat.op)": np.maximum(split, 0.0), "v(xlat.on)": np.maximum(-split, 0.0)}


def test_decision_reads_the_bit_and_the_latch_time():
    for prior, prior_bit in ((-bench.PRIOR, 0), (bench.PRIOR, 1)):
        for bit in (0, 1):
            found, latch = bench.decision(trip_waves(prior_bit, bit, 7.3e-9), prior, 1.8)
            assert found == bit
            assert latch == pytest.approx(7.3e-9, abs=0.05e-9)


def test_decision_refuses_a_wrong_prior_or_a_split_against_q():
    with pytest.raises(SimulationError, match="decision before the trip test"):
        bench.decision(trip_waves(1, 1, 7e-9), -bench.PRIOR, 1.8)
    wave = trip_waves(0, 1, 7e-9)
    wave["v(xlat.op)"], wave["v(xlat.on)"] = wave["v(xlat.on)"], wave["v(xlat.op)"]
    with pytest.raises(SimulationError):
        bench.decision(wave, -bench.PRIOR, 1.8)


# trip file

def test_trip_file_round_trip(tmp_path):
    trips = {85: {"trip_pos": 128.8e-6, "trip_neg": 144.9e-6, "trip_pos_crossed": -150.1e-6,
                  "trip_neg_crossed": -131.0e-6, "resolve_ns": 2431.5},
             -40: {"trip_pos": -196.3e-6, "trip_neg": 242.3e-6, "trip_pos_crossed": 201.7e-6,
                   "trip_neg_crossed": 240.2e-6}}
    run.write_trips(tmp_path / "trips.txt", trips, {85: 8, -40: 9})
    back = run.read_trips(tmp_path / "trips.txt")
    assert list(back) == [-40, 85]
    assert back[-40]["trip_pos"] == pytest.approx(-196.3e-6)
    assert back[85]["trip_neg"] == pytest.approx(144.9e-6)
    assert back[85]["trip_pos_crossed"] == pytest.approx(-150.1e-6)
    assert back[-40]["trip_neg_crossed"] == pytest.approx(240.2e-6)
    assert back[85]["resolve_ns"] == pytest.approx(2431.5) and "resolve_ns" not in back[-40]


HEADER = "temp_c trip_pos_v trip_neg_v trip_pos_crossed_v trip_neg_crossed_v resolve_ns runs\n"


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    "temp_c trip_pos_v trip_neg_v runs\n-40 1e-4 2e-4 9\n",
    HEADER + "-40 1e-4 x 1e-4 2e-4 - 9\n",
    HEADER + "-40 1e-4 2e-4 1e-4 2e-4 9\n",
    HEADER + "-40 1e-4 2e-4 1e-4 - - 9\n",
    HEADER + "-40 1e-4 2e-4 1e-4 2e-4 - 9\n-40 1e-4 2e-4 1e-4 2e-4 - 9\n",
    HEADER + "-40 nan 2e-4 1e-4 2e-4 - 9\n",
    HEADER + "-40 1e-4 2e-4 1e-4 2e-4 inf 9\n",
])
def test_garbled_trip_file_fails(tmp_path, text):
    (tmp_path / "trips.txt").write_text(text)
    with pytest.raises(SimulationError):
        run.read_trips(tmp_path / "trips.txt")


def test_missing_trip_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        run.read_trips(tmp_path / "absent.txt")


# session and command line

def test_session_follows_the_temperature(tmp_path):
    deck = tmp_path / "toy.sp"
    deck.write_text((CASES / "noise_toy.sp").read_text())
    session = TemperatureSession(deck, tmp_path / "toy.log")
    try:
        for temp in (85, -40):
            session.set_temperature(temp)
            mark = len(session.temperatures)
            session.command("op")
            session.check_temperature(mark)
            assert session.temperatures[-1] == temp
        session.temperature = 27
        with pytest.raises(SimulationError):
            session.check_temperature(mark)
        with pytest.raises(SimulationError):
            session.check_temperature(len(session.temperatures))
    finally:
        session.close()


def test_missing_netlist_fails_before_ngspice(tmp_path):
    with pytest.raises(SimulationError, match="no netlist"):
        run.comparator_trips(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8)
    assert not (tmp_path / "comparator_trips.sp").exists()


def test_command_line_without_environment_exits_non_zero():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "comparator_run.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "trip_pos" not in done.stdout


def test_command_line_refuses_an_unknown_argument(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="header.spice",
                       SIGNOFF_NETLIST="cells.spice", SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, str(ROOT / "model" / "comparator_run.py"), "--resolved"],
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "unknown argument" in done.stderr
