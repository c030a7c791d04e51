import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "comparator.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("comparator", SCRIPT)
comparator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(comparator)
BenchError = comparator.BenchError


# crossings and levels

def test_crossing_of_a_ramp():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    values = np.array([0.0, 0.0, 1.8, 1.8])
    assert comparator.crossing(time, values, 0.9, True) == pytest.approx(1.5e-6, rel=1e-9)
    assert comparator.crossing(time, values, 0.45, True) == pytest.approx(1.25e-6, rel=1e-9)


def test_crossing_tells_edges_apart():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6])
    values = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert comparator.crossing(time, values, 0.9, True) == pytest.approx(0.5e-6)
    assert comparator.crossing(time, values, 0.9, False) == pytest.approx(2.5e-6)
    with pytest.raises(BenchError):
        comparator.crossing(time, values, 0.9, True, after=1e-6)


def test_level_at_refuses_a_middle_value():
    time = np.array([0.0, 1e-6])
    values = np.array([0.0, 1.8])
    assert comparator.level_at(time, values, 0.0, 1.8) == 0
    assert comparator.level_at(time, values, 1e-6, 1.8) == 1
    with pytest.raises(BenchError):
        comparator.level_at(time, values, 0.5e-6, 1.8)
    assert comparator.level_at(time, values, 0.5e-6, 1.8, allow_middle=True) is None
    with pytest.raises(BenchError):
        comparator.level_at(time, values, 2e-6, 1.8, allow_middle=True)


# sources

def test_pwl_points_known_answer():
    assert comparator.pwl([1.8, 0.0], [1e-6], 5e-9) == pytest.approx([0.0, 1.8, 1e-6, 1.8, 1.005e-6, 0.0])


def test_sources_put_the_edges_and_signs_in_place():
    points = comparator.sources(1.8, 50e-3, -300e-6, 2e-6)
    clock = points["vclk"]
    assert clock[:2] == [0.0, 1.8]
    falls = [clock[k] for k in range(2, len(clock), 4)]
    assert falls == pytest.approx([comparator.FIRST_FALL, comparator.FIRST_FALL + 5e-6, comparator.FIRST_FALL + 7e-6])
    assert clock[3::4] == [1.8, 0.0, 1.8] and clock[5::4] == [0.0, 1.8, 0.0]
    vcm = comparator.VCM
    assert points["vsrcp"][1] == pytest.approx(vcm + 25e-3) and points["vsrcp"][-1] == pytest.approx(vcm - 150e-6)
    assert points["vsrcn"][1] == pytest.approx(vcm - 25e-3) and points["vsrcn"][-1] == pytest.approx(vcm + 150e-6)
    assert points["vsrcp"][2] == pytest.approx(comparator.FIRST_FALL + 2.5e-6)


# search and worst case

def test_bisect_finds_a_positive_and_a_negative_threshold():
    for threshold in (0.1234, -0.1234):
        low, high = comparator.bisect(lambda x: x > threshold, -1.0, 1.0, 14)
        assert low <= threshold <= high
        assert high - low == pytest.approx(2.0 / 2**14)


def test_bisect_uses_a_fixed_count_and_checks_its_ends():
    calls = []
    comparator.bisect(lambda x: calls.append(x) or x > 0.3, 0.0, 1.0, 12)
    assert len(calls) == 14
    with pytest.raises(BenchError):
        comparator.bisect(lambda x: True, 0.0, 1.0, 12)
    with pytest.raises(BenchError):
        comparator.bisect(lambda x: False, 0.0, 1.0, 12)


def test_worst_picks_the_larger_in_either_order():
    assert comparator.worst({"resolve_pos_ns": 1200.0, "resolve_neg_ns": 1900.0}) == ("resolve_neg_ns", 1900.0)
    assert comparator.worst({"resolve_pos_ns": 1900.0, "resolve_neg_ns": 1200.0}) == ("resolve_pos_ns", 1900.0)
    with pytest.raises(BenchError):
        comparator.worst({})


def test_missing_surrounding_netlist_exits_non_zero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="header.spice",
                       SIGNOFF_NETLIST="cells.spice", SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, str(SCRIPT), "build/no_such_block.spice"], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no netlist" in done.stderr
    assert not (tmp_path / "comparator.sp").exists()


def test_missing_environment_exits_non_zero():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "resolve_ns" not in done.stdout


# the searches on a model comparator

class ModelComparator(comparator.Comparator):
    """Decides like a comparator with a trip point, a settling time and a fixed latch delay.

    PAE rises 60 ns after the clock and STROBE 4 ns after it falls, as a clock generator would give them."""

    def __init__(self, trip, settle, latch, forgetful=False, runt=0.0, hysteresis=0.0):
        super().__init__(session=None, folder=".", vdd=1.8)
        self.trip_point, self.settle, self.latch, self.forgetful = trip, settle, latch, forgetful
        self.runt, self.hysteresis = runt, hysteresis

    def run(self, first, second, delta, stop):
        self.runs += 1
        edges = comparator.timing(delta)
        time = np.linspace(0.0, stop, 200001)

        def step_at(moment, high=True):
            return np.clip((time - moment) / 1e-9, 0.0, 1.0) * 1.8 if high else 1.8 - step_at(moment)

        step = edges["second_rise"] + 60e-9
        strobe_again = edges["second_fall"] + 4e-9
        first_bit = (first > self.trip_point) != self.forgetful
        q = np.full_like(time, 1.8 if first_bit else 0.0)
        if stop > strobe_again:
            settled = strobe_again - step >= self.settle or delta < self.runt
            threshold = self.trip_point + (self.hysteresis / 2 if first_bit else -self.hysteresis / 2)
            second_bit = second > threshold if settled else first_bit
            if second_bit != first_bit:
                q = step_at(strobe_again + self.latch, second_bit)
        pae = step_at(step) if delta >= self.runt else np.minimum(step_at(step), 0.7)
        strobe = step_at(strobe_again)
        return {"time": time, "v(pae)": pae, "v(strobe)": strobe, "v(q)": q}


def test_trip_search_on_a_model():
    for trip in (37e-6, -410e-6):
        model = ModelComparator(trip, 1e-6, 5e-9)
        assert model.trip(1) == pytest.approx(trip, abs=3e-6)
        assert model.trip(-1) == pytest.approx(trip, abs=3e-6)


def test_trip_follows_the_prior_decision():
    # the threshold sits 40 uV lower after a 0 than after a 1, in either order of the searches
    model = ModelComparator(250e-6, 1e-6, 5e-9, hysteresis=40e-6)
    assert model.trip(1) == pytest.approx(230e-6, abs=3e-6)
    assert model.trip(-1) == pytest.approx(270e-6, abs=3e-6)
    model = ModelComparator(250e-6, 1e-6, 5e-9, hysteresis=-40e-6)
    assert model.trip(-1) == pytest.approx(230e-6, abs=3e-6)
    assert model.trip(1) == pytest.approx(270e-6, abs=3e-6)


def test_second_trip_search_stays_near_the_first():
    model = ModelComparator(-3.1e-3, 1e-6, 5e-9, hysteresis=60e-6)
    first = model.trip(1)
    runs = model.runs
    assert model.trip(-1, first) == pytest.approx(-3.07e-3, abs=4e-6)
    assert model.runs - runs == comparator.HYSTERESIS_STEPS + 2
    with pytest.raises(BenchError):
        model.trip(-1, first + 5e-3)


def test_trip_refuses_a_wrong_prior_decision():
    model = ModelComparator(0.0, 1e-6, 5e-9, forgetful=True)
    with pytest.raises(BenchError, match="decision before the trip test"):
        model.trip(1)


def test_resolve_search_on_a_model():
    model = ModelComparator(0.0, 1.3e-6, 5e-9)
    for sign in (1, -1):
        total, latch = model.resolve(0.0, sign)
        assert latch == pytest.approx(5e-9, abs=0.1e-9)
        assert total == pytest.approx(1.3e-6 + 5e-9, abs=3e-9)


def test_resolve_ignores_a_runt_phase():
    # a clock pulse under 100 ns gives PAE no full edge, although the latch happens to decide right
    model = ModelComparator(0.0, 1.3e-6, 5e-9, runt=100e-9)
    total, _ = model.resolve(0.0, 1)
    assert total == pytest.approx(1.3e-6 + 5e-9, abs=3e-9)


def test_resolve_refuses_a_wrong_prior_decision():
    model = ModelComparator(0.0, 1.3e-6, 5e-9, forgetful=True)
    with pytest.raises(BenchError, match="decision before the step"):
        model.resolve(0.0, 1)
