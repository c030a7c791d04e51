import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "comparator.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import comparator  # noqa: E402
import comparator_run  # noqa: E402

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


# bracket search and worst case

def test_narrow_finds_a_threshold_to_the_resolution():
    for threshold in (1.234e-6, 3.91e-6):
        calls = []
        low, high = comparator.narrow(lambda x: calls.append(x) or x > threshold, 20e-9, 4.8e-6, 40e-9)
        assert low <= threshold <= high
        assert high - low <= 40e-9
        assert calls[:2] == [4.8e-6, 20e-9]
        assert len(calls) == 2 + 7


def test_narrow_from_a_guess_on_either_side_is_short():
    threshold = 2.017e-6
    for guess, most in ((1.95e-6, 4), (2.09e-6, 4), (1.2e-6, 10), (3.3e-6, 12)):
        calls = []
        low, high = comparator.narrow(lambda x: calls.append(x) or x > threshold, 20e-9, 4.8e-6, 40e-9, guess)
        assert low <= threshold <= high and high - low <= 40e-9
        assert min(calls) > 20e-9 and max(calls) < 4.8e-6
        assert len(calls) <= most


def test_narrow_checks_the_ends():
    with pytest.raises(BenchError, match="already true"):
        comparator.narrow(lambda x: True, 0.0, 1.0, 0.1)
    with pytest.raises(BenchError, match="still false"):
        comparator.narrow(lambda x: False, 0.0, 1.0, 0.1)
    with pytest.raises(BenchError, match="already true"):
        comparator.narrow(lambda x: True, 0.0, 1.0, 0.1, guess=0.5)
    with pytest.raises(BenchError, match="still false"):
        comparator.narrow(lambda x: False, 0.0, 1.0, 0.1, guess=0.5)


def test_worst_picks_the_larger_in_either_order():
    assert comparator.worst({"resolve_pos_ns": 1200.0, "resolve_neg_ns": 1900.0}) == ("resolve_neg_ns", 1900.0)
    assert comparator.worst({"resolve_pos_ns": 1900.0, "resolve_neg_ns": 1200.0}) == ("resolve_pos_ns", 1900.0)
    with pytest.raises(BenchError):
        comparator.worst({})


# command line

def test_missing_surrounding_netlist_exits_non_zero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="header.spice",
                       SIGNOFF_NETLIST="cells.spice", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, str(SCRIPT), "build/no_such_block.spice"], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no netlist" in done.stderr
    assert not (tmp_path / "comparator.sp").exists()


def test_unknown_option_exits_non_zero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="header.spice",
                       SIGNOFF_NETLIST="cells.spice", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, str(SCRIPT), "--chopped"], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "unknown option" in done.stderr


def test_missing_environment_exits_non_zero():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "resolve_ns" not in done.stdout


def test_deck_drives_the_chopper_through_a_kit_resistor():
    text = comparator.deck("header.spice", "cells.spice", "wireloads.spice", 1.8)
    assert "VCHOP chop_drive vss 0" in text
    assert "XRCHOP chop chop_drive vss sky130_fd_pr__res_high_po" in text
    assert "XCHOP vdd vss chop inp inn chopp chopn dt_chopper" in text


class Recorder:
    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)


def test_chop_state_is_set_by_the_source():
    bench = comparator.Comparator(Recorder(), ".", 1.62)
    bench.set_chop(True)
    assert bench.crossed and bench.session.commands[-1] == "alter vchop dc = 1.62"
    bench.set_chop(False)
    assert not bench.crossed and bench.session.commands[-1] == "alter vchop dc = 0"


# one transient read back

class Writer:
    """Stands in for ngspice: writes the given text where wrdata would."""

    def __init__(self, folder, text):
        self.folder, self.text = Path(folder), text

    def command(self, text):
        if text.startswith("destroy all") and self.text is not None:
            (self.folder / "waves.txt").write_text(self.text)


def wave_text(stop, columns=comparator.Comparator.probes):
    time = np.linspace(0.0, stop, 50)
    rows = [" ".join(["time", *columns])]
    rows += [" ".join(f"{value:.9e}" for value in [moment] + [0.0] * len(columns)) for moment in time]
    return "\n".join(rows) + "\n"


def test_run_reads_its_waveforms(tmp_path):
    bench = comparator.Comparator(Writer(tmp_path, wave_text(11e-6)), tmp_path, 1.8)
    wave = bench.run(0.0, 0.0, 4.8e-6, 11e-6)
    assert sorted(wave) == sorted(("time",) + comparator.Comparator.probes)
    assert bench.runs == 1


@pytest.mark.parametrize("text", [
    None,
    (CASES / "comparator_waves.txt").read_text(),
    wave_text(11e-6).replace("0.000000000e+00\n", "x\n", 1),
    wave_text(8e-6),
])
def test_run_refuses_a_missing_garbled_or_short_waveform(tmp_path, text):
    bench = comparator.Comparator(Writer(tmp_path, text), tmp_path, 1.8)
    with pytest.raises(BenchError):
        bench.run(0.0, 0.0, 4.8e-6, 11e-6)


# the searches on a model comparator

TAU = 0.55e-9


class ModelComparator(comparator.Comparator):
    """Decides like a comparator with a trip point, a settling time and a regenerating latch.

    PAE rises 60 ns after the clock and STROBE 4 ns after it falls, as a clock generator would give them.
    Crossed, its input is the negated difference plus the chopper's own error; with straight_crossed the
    chopper's crossed outputs are wired straight."""

    def __init__(self, trip, settle, latch, forgetful=False, runt=0.0, hysteresis=0.0, chopper_error=0.0,
                 straight_crossed=False, settle_neg=None):
        super().__init__(session=None, folder=".", vdd=1.8)
        self.trip_point, self.settle, self.latch, self.forgetful = trip, settle, latch, forgetful
        self.runt, self.hysteresis, self.chopper_error = runt, hysteresis, chopper_error
        self.straight_crossed = straight_crossed
        self.settle_neg = settle if settle_neg is None else settle_neg

    def set_chop(self, crossed):
        self.crossed = crossed

    def seen(self, difference):
        if not self.crossed or self.straight_crossed:
            return difference
        return -difference + self.chopper_error

    def run(self, first, second, delta, stop):
        self.runs += 1
        edges = comparator.timing(delta)
        time = np.linspace(0.0, stop, 200001)

        def step_at(moment, high=True):
            return np.clip((time - moment) / 1e-9, 0.0, 1.0) * 1.8 if high else 1.8 - step_at(moment)

        step = edges["second_rise"] + 60e-9
        strobe_again = edges["second_fall"] + 4e-9
        first_bit = (self.seen(first) > self.trip_point) != self.forgetful
        q = np.full_like(time, 1.8 if first_bit else 0.0)
        split = np.zeros_like(time)
        if stop > strobe_again:
            threshold = self.trip_point + (self.hysteresis / 2 if first_bit else -self.hysteresis / 2)
            overdrive = self.seen(second) - threshold
            settle = self.settle if self.seen(second) > self.seen(first) else self.settle_neg
            settled = strobe_again - step >= settle or delta < self.runt
            second_bit = overdrive > 0 if settled else first_bit
            latch = self.latch - TAU * math.log(max(abs(overdrive), 1e-12) / 1e-3)
            split = step_at(strobe_again + latch) * (1 if second_bit else -1)
            if second_bit != first_bit:
                q = step_at(strobe_again + latch + 2e-9, second_bit)
        pae = step_at(step) if delta >= self.runt else np.minimum(step_at(step), 0.7)
        return {"time": time, "v(pae)": pae, "v(strobe)": step_at(strobe_again), "v(q)": q,
                "v(xlat.op)": np.maximum(split, 0.0), "v(xlat.on)": np.maximum(-split, 0.0)}


def characterise(model, temp=27, strict=False):
    trips, runs = comparator_run.search_temperatures(model, lambda temp: None, (temp,), (temp,),
                                                     comparator_run.BENCH_RESOLUTION, strict=strict)
    return trips[temp], runs[temp]


def printed(result, capsys):
    comparator.print_results(result)
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_trips_in_both_chop_states_on_a_model(capsys):
    # a comparator at 250 uV with 40 uV of hysteresis, and a chopper that adds 80 uV in the crossed state
    model = ModelComparator(250e-6, 1.3e-6, 5e-9, hysteresis=40e-6, chopper_error=80e-6)
    result, runs = characterise(model)
    tolerance = comparator_run.BENCH_RESOLUTION / 2
    assert result["trip_pos"] == pytest.approx(230e-6, abs=tolerance)
    assert result["trip_neg"] == pytest.approx(270e-6, abs=tolerance)
    assert result["trip_pos_crossed"] == pytest.approx(-190e-6, abs=tolerance)
    assert result["trip_neg_crossed"] == pytest.approx(-150e-6, abs=tolerance)
    figures = printed(result, capsys)
    assert figures["chop_sign"] == 1
    assert figures["trip_pos_crossed_uv"] == pytest.approx(-190, abs=tolerance * 1e6)
    assert figures["chop_residual_uv"] == pytest.approx(40, abs=tolerance * 1e6)
    assert figures["hysteresis_uv"] == pytest.approx(40, abs=2 * tolerance * 1e6)
    assert runs == model.runs and runs < 53


def test_residual_follows_the_sign_of_the_chopper_error():
    model = ModelComparator(-3.1e-3, 1.3e-6, 5e-9, chopper_error=-200e-6)
    result, _ = characterise(model)
    assert comparator.chop_residual(result) == pytest.approx(-100e-6, abs=comparator_run.BENCH_RESOLUTION / 2)


def test_chop_sign_of_a_straight_wired_chopper_is_printed_not_raised(capsys):
    model = ModelComparator(120e-6, 1.3e-6, 5e-9, straight_crossed=True)
    model.set_chop(True)
    assert model.chop_sign() == -1
    model.set_chop(False)
    assert model.chop_sign() == 1

    result, _ = characterise(model)
    figures = printed(result, capsys)
    assert figures["chop_sign"] == -1
    assert "chop_residual_uv" not in figures and "trip_pos_crossed_uv" not in figures
    assert figures["resolve_ns"] == pytest.approx(1305, abs=50)
    with pytest.raises(BenchError, match="chop sign -1"):
        characterise(ModelComparator(120e-6, 1.3e-6, 5e-9, straight_crossed=True), strict=True)


def test_resolve_known_answer_is_printed_whole(capsys):
    model = ModelComparator(-410e-6, 1.3e-6, 5e-9)
    result, _ = characterise(model)
    figures = printed(result, capsys)
    latch = 5e-9 - TAU * math.log(0.3) + 2e-9
    assert figures["latch_ns"] == pytest.approx(latch * 1e9, abs=0.1)
    assert 1300 + latch * 1e9 - 1 <= figures["resolve_ns"] <= 1300 + latch * 1e9 + 41


@pytest.mark.parametrize("settle, settle_neg, name", [(1.3e-6, 2.1e-6, "resolve_neg_ns"),
                                                      (2.1e-6, 1.3e-6, "resolve_pos_ns")])
def test_resolve_takes_the_slower_sign_in_either_order(settle, settle_neg, name):
    result, _ = characterise(ModelComparator(50e-6, settle, 5e-9, settle_neg=settle_neg))
    assert result["resolve_ns"] == result[name]
    assert result["resolve_ns"] == pytest.approx(2100 + 9, abs=45)
    assert min(result["resolve_pos_ns"], result["resolve_neg_ns"]) == pytest.approx(1300 + 9, abs=45)


def test_resolve_in_the_crossed_state_reads_the_falling_q():
    model = ModelComparator(0.0, 1.3e-6, 5e-9)
    straight = model.resolve(0.0, 1)
    model.set_chop(True)
    crossed = model.resolve(0.0, 1)
    assert crossed[0] == pytest.approx(straight[0], abs=41e-9)
    assert crossed[1] == pytest.approx(straight[1], abs=0.1e-9)


def test_resolve_ignores_a_runt_phase():
    # a clock pulse under 100 ns gives PAE no full edge, although the latch happens to decide right
    model = ModelComparator(0.0, 1.3e-6, 5e-9, runt=100e-9)
    total, latch, _ = model.resolve(0.0, 1)
    assert total == pytest.approx(1.3e-6 + latch, abs=41e-9)


def test_searches_refuse_a_wrong_prior_decision():
    model = ModelComparator(0.0, 1.3e-6, 5e-9, forgetful=True)
    with pytest.raises(BenchError, match="decision before the trip test"):
        model.decide(-comparator.PRIOR, 1e-3)
    with pytest.raises(BenchError, match="decision before the step"):
        model.resolve(0.0, 1)
