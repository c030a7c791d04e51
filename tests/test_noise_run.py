import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOY = CASES / "noise_toy.sp"
sys.path.insert(0, str(ROOT / "model"))
import noise_run as run  # noqa: E402
from spice import SimulationError  # noqa: E402


def thermal(ohms, temp):
    return math.sqrt(4 * run.BOLTZMANN * (temp + 273.15) * ohms)


# band integration

def test_band_rms_of_white_noise():
    frequency = np.logspace(-2, 8, 201)
    density = np.full_like(frequency, 20e-9)
    assert run.band_rms(frequency, density) == pytest.approx(20e-9 * math.sqrt(100e6 - 50), rel=1e-9)
    assert run.band_rms(frequency, density, 1e3, 1e4) == pytest.approx(20e-9 * math.sqrt(9e3), rel=1e-9)


def test_band_rms_of_flicker_noise():
    # density squared = K / f gives K ln(f2 / f1); a step of 20 per decade is exact for a power law
    frequency = np.logspace(-2, 8, 201)
    density = np.sqrt(1e-12 / frequency)
    assert run.band_rms(frequency, density) == pytest.approx(math.sqrt(1e-12 * math.log(2e6)), rel=1e-9)
    assert run.band_rms(frequency, density, 0.01, 1.0) == pytest.approx(math.sqrt(1e-12 * math.log(100)), rel=1e-9)


def test_band_rms_weights_the_band_not_the_points():
    frequency = np.array([1.0, 10.0, 100.0, 1000.0])
    low_end = np.array([1e-6, 1e-6, 1e-9, 1e-9])
    high_end = low_end[::-1].copy()
    assert run.band_rms(frequency, high_end, 10.0, 1000.0) > 10 * run.band_rms(frequency, low_end, 10.0, 1000.0)
    with pytest.raises(SimulationError):
        run.band_rms(frequency, low_end, 0.1, 100.0)
    with pytest.raises(SimulationError):
        run.band_rms(frequency, low_end, 10.0, 1e4)


# files

def test_spectrum_file_round_trip(tmp_path):
    frequency = np.array([0.01, 0.1, 1.0])
    density = {85: np.array([3e-6, 1e-6, 3e-7]), -40: np.array([2e-6, 7e-7, 2e-7])}
    run.write_spectrum(tmp_path / "spectrum.txt", frequency, density)
    back_frequency, back = run.read_spectrum_file(tmp_path / "spectrum.txt")
    assert back_frequency == pytest.approx(frequency)
    assert list(back) == [85, -40]
    assert back[-40] == pytest.approx(density[-40])


@pytest.mark.parametrize("text", [
    "",
    "frequency_hz\n0.01\n0.1\n",
    "frequency 27\n0.01 1e-6\n0.1 1e-7\n",
    "frequency_hz 27 85\n0.01 1e-6\n0.1 1e-7\n",
    "frequency_hz 27\n0.01 1e-6\n0.1 x\n",
    "frequency_hz 27\n0.1 1e-6\n0.01 1e-7\n",
    "frequency_hz 27\n0.01 1e-6\n0.1 -1e-7\n",
    "frequency_hz 27 27\n0.01 1e-6 1e-6\n0.1 1e-7 1e-7\n",
])
def test_garbled_spectrum_file_fails(tmp_path, text):
    (tmp_path / "spectrum.txt").write_text(text)
    with pytest.raises(SimulationError):
        run.read_spectrum_file(tmp_path / "spectrum.txt")


@pytest.mark.parametrize("text", [
    "frequency onoise_spectrum\n1 1e-9\n",
    "time v(q)\n1 1e-9\n2 1e-9\n3 1e-9\n",
    "frequency onoise_spectrum\n1 1e-9\n2 nan\n3 1e-9\n",
])
def test_garbled_ngspice_spectrum_fails(tmp_path, text):
    (tmp_path / "noise.txt").write_text(text)
    with pytest.raises(SimulationError):
        run.read_spectrum(tmp_path / "noise.txt")
    with pytest.raises(SimulationError):
        run.read_spectrum(tmp_path / "absent.txt")


def test_printed_value():
    lines = ["ngspice 3 -> print gain", "gain = 8.170700e+00", "other = 1"]
    assert run.printed(lines, "gain") == pytest.approx(8.1707)
    with pytest.raises(SimulationError):
        run.printed(lines, "vn_uv")
    with pytest.raises(SimulationError):
        run.printed(["gain = nan"], "gain")


# the deck

def test_deck_takes_the_bench_circuit_without_its_control_section():
    text = run.deck("/h/header.spice", "/h/cells.spice")
    assert text.startswith("preamplifier noise spectrum")
    assert "XPRE vddpre vss pbias chopp chopn equalise outp outn dt_preamp" in text
    assert f".include {ROOT}/netlist/wireloads.spice" in text
    assert "$ROOT" not in text and "onoise_total" not in text and "\nop\n" not in text
    assert text.count(".control") == 1 and ".option sparse" in text


def test_deck_without_a_control_section_fails(tmp_path):
    (tmp_path / "bad.sp").write_text("title\nR1 a 0 1k\n.end\n")
    with pytest.raises(SimulationError, match="no control section"):
        run.circuit(tmp_path / "bad.sp")
    with pytest.raises(SimulationError):
        run.circuit(tmp_path / "absent.sp")


# runs of the toy circuit in ngspice

@pytest.fixture
def netlists(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* nothing\n")
    return tmp_path / "header.spice", tmp_path / "cells.spice"


@pytest.mark.parametrize("temps", [(85, -40), (-40, 85)])
def test_toy_densities_at_two_temperatures_in_either_order(tmp_path, netlists, temps):
    result = run.preamp_noise_spectrum(*netlists, tmp_path / "run", temps, source=TOY)
    frequency = result["frequency"]
    assert frequency[0] == pytest.approx(0.01) and frequency[-1] == pytest.approx(100e6)
    assert len(frequency) == 201
    for temp in temps:
        assert result["gain"][temp] == pytest.approx(1.0, rel=1e-3)
        assert result["density"][temp] == pytest.approx(thermal(8e3, temp), rel=1e-3)
        assert result["band_rms"][temp] == pytest.approx(thermal(8e3, temp) * math.sqrt(100e6 - 50), rel=1e-3)
    back_frequency, back = run.read_spectrum_file(tmp_path / "run" / run.SPECTRUM_FILE)
    assert back[temps[0]] == pytest.approx(result["density"][temps[0]], rel=1e-5)
    log = (tmp_path / "run" / "preamp_noise_spectrum.log").read_text()
    assert "Doing analysis at TEMP = 85.000000" in log and "Doing analysis at TEMP = -40.000000" in log


@pytest.mark.parametrize("change, message", [
    (("VSIGP botp", "VSIGX botp"), "aborted"),
    (("RQB vdd qb", "RQB 0 qb"), "latch"),
    (("RCHECK rcheck 0 221464.2857", "RCHECK rcheck 0 22146"), "load resistor"),
])
def test_toy_faults_raise(tmp_path, netlists, change, message):
    source = tmp_path / "toy.sp"
    source.write_text(TOY.read_text().replace(*change))
    with pytest.raises(SimulationError, match=message):
        run.preamp_noise_spectrum(*netlists, tmp_path / "run", (27,), source=source)


def test_missing_netlist_or_repeated_temperature_fails(tmp_path, netlists):
    with pytest.raises(SimulationError, match="no netlist"):
        run.preamp_noise_spectrum(tmp_path / "absent.spice", netlists[1], tmp_path / "run", (27,), source=TOY)
    with pytest.raises(SimulationError):
        run.preamp_noise_spectrum(*netlists, tmp_path / "run", (27, 27), source=TOY)


def test_command_line_without_environment_exits_non_zero():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "noise_run.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "vn_uv" not in done.stdout
