import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import frontend_run  # noqa: E402
from spice import SimulationError  # noqa: E402

VDD = 1.8


def sweep_text(temps, levels, ve1=None, ve5=None):
    ve1 = 0.655 - 0.0018 * (temps - 27) if ve1 is None else ve1
    ve5 = ve1 + 0.0421 * (temps + 273.15) / 300.15 if ve5 is None else ve5
    names = ["temp-sweep", "v(ve1)", "v(ve5)"] + [f"v({name})" for name in levels]
    lines = [" ".join(names)]
    for temp, low, high in zip(temps, ve1, ve5):
        values = [temp, low, high] + [VDD * level for level in levels.values()]
        lines.append(" ".join(f"{value:.8e}" for value in values))
    return "\n".join(lines) + "\n"


def table(temps=np.arange(-40.0, 86.0, 5.0)):
    ve1 = np.array([0.655 - 0.0018 * (temps - 27) + 1e-4 * state for state in range(frontend_run.STATES)])
    ve5 = ve1 + 0.0421 * (temps + 273.15) / 300.15
    return {"temps": temps, "ve1": ve1, "ve5": ve5}


def test_state_index_is_six_times_swap_plus_bit():
    assert frontend_run.state_levels(0) == {"dem0": 1, "dem1": 0, "dem2": 0, "dem3": 0, "dem4": 0, "dem5": 0,
                                            "swap": 0}
    levels = frontend_run.state_levels(7)
    assert levels["swap"] == 1 and levels["dem1"] == 1
    assert sum(levels[f"dem{k}"] for k in range(6)) == 1
    assert frontend_run.state_levels(11)["dem5"] == 1
    for state in (-1, 12):
        with pytest.raises(ValueError):
            frontend_run.state_levels(state)


def test_sweep_grid_spans_the_request_in_short_steps():
    grid = frontend_run.sweep_grid(np.arange(-40.0, 85.5, 1.0))
    assert grid[0] == -40.0 and grid[-1] == 85.0
    assert len(grid) == 26
    assert np.diff(grid) == pytest.approx(5.0)
    assert len(frontend_run.sweep_grid([20.0, 30.0])) == frontend_run.MIN_INTERVALS + 1
    for temps in ([27.0], [85.0, -40.0], [-40.0, np.nan, 85.0], [[0.0, 1.0]]):
        with pytest.raises(ValueError):
            frontend_run.sweep_grid(temps)


def test_sweep_file_is_read_and_checked(tmp_path):
    temps = np.linspace(-40.0, 85.0, 26)
    levels = frontend_run.state_levels(8)
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text(temps, levels))
    ve1, ve5 = frontend_run.read_sweep(path, temps, levels, VDD)
    assert ve1[0] == pytest.approx(0.655 + 0.0018 * 67)
    assert ve5[-1] - ve1[-1] == pytest.approx(0.0421 * 358.15 / 300.15)


def test_sweep_in_another_state_or_over_other_temperatures_fails(tmp_path):
    temps = np.linspace(-40.0, 85.0, 26)
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text(temps, frontend_run.state_levels(8)))
    with pytest.raises(SimulationError):
        frontend_run.read_sweep(path, temps, frontend_run.state_levels(2), VDD)
    with pytest.raises(SimulationError):
        frontend_run.read_sweep(path, temps + 1.0, frontend_run.state_levels(8), VDD)
    with pytest.raises(SimulationError):
        frontend_run.read_sweep(path, temps[:-1], frontend_run.state_levels(8), VDD)


def test_missing_or_garbled_sweep_fails(tmp_path):
    temps = np.linspace(-40.0, 85.0, 26)
    levels = frontend_run.state_levels(0)
    with pytest.raises(SimulationError):
        frontend_run.read_sweep(tmp_path / "absent.txt", temps, levels, VDD)
    good = sweep_text(temps, levels)
    lines = good.split("\n")
    garbled = [
        "",
        good.replace("v(ve5)", "v(ve4)"),
        good.replace(lines[3].split()[1], "nan", 1),
        good.replace(lines[3].split()[1], "x", 1),
        "\n".join(lines[:3] + [lines[3].rsplit(" ", 1)[0]] + lines[4:]),
    ]
    path = tmp_path / "sweep.txt"
    for text in garbled:
        path.write_text(text)
        with pytest.raises(SimulationError):
            frontend_run.read_sweep(path, temps, levels, VDD)


def test_table_round_trip_keeps_states_in_order(tmp_path):
    path = tmp_path / frontend_run.TABLE_NAME
    frontend_run.write_table(path, table())
    back = frontend_run.read_table(path)
    assert back["ve1"].shape == (12, 26)
    assert back["temps"][[0, -1]].tolist() == [-40.0, 85.0]
    assert back["ve1"][7, 0] - back["ve1"][0, 0] == pytest.approx(7e-4)
    assert back["ve5"] - back["ve1"] == pytest.approx(table()["ve5"] - table()["ve1"], abs=2e-9)


def test_wrong_shape_or_physics_fails():
    good = table()
    for name in ("ve1", "ve5"):
        with pytest.raises(SimulationError):
            frontend_run.check_table(dict(good, **{name: good[name][:11]}))
        with pytest.raises(SimulationError):
            frontend_run.check_table(dict(good, **{name: good[name].T}))

    # VE1 and VE5 swapped, or VE1 rising with temperature
    with pytest.raises(SimulationError):
        frontend_run.check_table(dict(good, ve1=good["ve5"], ve5=good["ve1"]))
    with pytest.raises(SimulationError):
        frontend_run.check_table(dict(good, ve1=good["ve1"][:, ::-1], ve5=good["ve1"][:, ::-1] + 0.04))


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        frontend_run.read_table(tmp_path / "absent.txt")
    path = tmp_path / frontend_run.TABLE_NAME
    frontend_run.write_table(path, table())
    good = path.read_text()
    lines = good.split("\n")
    garbled = [
        "",
        good.replace("ve5_11", ""),
        "\n".join(lines[:3] + [lines[3].rsplit(" ", 1)[0]] + lines[4:]),
        "\n".join(lines[:3] + [lines[3].replace(lines[3].split()[2], "x", 1)] + lines[4:]),
    ]
    for text in garbled:
        path.write_text(text)
        with pytest.raises(SimulationError):
            frontend_run.read_table(path)


def test_supply_is_read_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp 27\n.param vdd=1.62\n")
    assert frontend_run.supply(header) == pytest.approx(1.62)
    for text in (".temp 27\n", ".param vdd=1.8\n.param vdd=1.62\n", ".param vdd=18\n"):
        header.write_text(text)
        with pytest.raises(SimulationError):
            frontend_run.supply(header)
    with pytest.raises(SimulationError):
        frontend_run.supply(tmp_path / "absent.spice")


def test_drivers_invert_their_inputs():
    text = frontend_run.drivers(["swap"])
    pmos, nmos = text.split("\n")
    assert pmos.split()[1:5] == ["swap", "swap_b", "vdd", "vdd"]
    assert nmos.split()[1:5] == ["swap", "swap_b", "vss", "vss"]
    assert "pfet" in pmos and "nfet" in nmos


def test_ngspice_failure_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    with pytest.raises(SimulationError):
        frontend_run.junction_voltages(header, netlist, tmp_path / "run", np.arange(-40.0, 85.5, 1.0))
