import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from result_plots import figures, run_log, runs, temperature  # noqa: E402


def test_figures_takes_name_value_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("power_uw = 14.54\nnote: resolution_c is an estimate\nresolve_ns = 2.4e3\nresolve_ns = 2419.5\n")
    assert figures(log) == {"power_uw": 14.54, "resolve_ns": 2419.5}


def test_runs_needs_every_log(tmp_path):
    (tmp_path / "sensor" / "tt_temp_27").mkdir(parents=True)
    with pytest.raises(FileNotFoundError):
        list(runs(tmp_path, "sensor"))
    with pytest.raises(FileNotFoundError):
        list(runs(tmp_path, "model"))
    (tmp_path / "sensor" / "tt_temp_27" / "run.log").write_text("power_uw = 1\n")
    assert [(corner, name) for corner, name, _ in runs(tmp_path, "sensor")] == [("tt", "tt_temp_27")]


def test_temperature_of_a_run_folder():
    assert temperature("tt_temp_-40") == -40.0
    assert temperature("ss_temp_85.0_sample_2") == 85.0
    assert temperature("ff_temp_-40_sample_5") == -40.0
    assert temperature("tt") is None


def test_run_log_takes_a_deck_or_a_command(tmp_path):
    (tmp_path / "command.log").write_text("trip_uv = 1\n")
    assert run_log(tmp_path).name == "command.log"
    (tmp_path / "run.log").write_text("power_uw = 1\n")
    assert run_log(tmp_path).name == "run.log"
    with pytest.raises(FileNotFoundError):
        run_log(tmp_path / "absent")
