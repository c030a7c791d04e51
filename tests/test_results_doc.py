import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
from results import read_values, summary, worst  # noqa: E402

ROW = {"name": "power", "max": 23.0, "unit": "uW"}
BAND = {"name": "conversion", "min": -5.0, "max": 5.0, "unit": "C"}


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_nearest_the_bound_in_either_order(order):
    entries = [("tt temp=27", 14.5, "uW", "extracted"), ("ff temp=85", 21.0, "uW", "extracted")][::order]
    assert worst(ROW, entries)[1] == 21.0
    band = [("a", -4.0, "C", "x"), ("b", 3.0, "C", "x")][::order]
    assert worst(BAND, band)[1] == -4.0
    assert worst({"min": 20.0}, [("a", 59.0, "", ""), ("b", 81.0, "", "")][::order])[1] == 59.0


def test_summary_counts_misses_and_names_the_worst(tmp_path):
    values = read_values(write(tmp_path / "v.csv", ["power,tt temp=27,14.5,uW,extracted",
                                                     "power,tt temp=-40,24.0,uW,extracted"]))
    line = summary("power", ROW, values["power"], "extracted")
    assert line["missed"] == 1
    assert line["result"].startswith("24 uW at tt temp=-40")
    assert line["source"] == "extracted"
    assert line["limit"] == "at most 23 uW"


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_values(tmp_path / "none.csv")
    with pytest.raises(ValueError):
        read_values(write(tmp_path / "bad.csv", ["power,tt temp=27,fourteen,uW,extracted"]))
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        read_values(tmp_path / "other.csv")


def test_run_labels_name_corner_temperature_and_seed():
    from results import run_label
    assert run_label("tt_temp_-40_sample_2") == "tt, -40 C, seed 2"
    assert run_label("ss") == "ss, 85 C, nominal"
    assert run_label("ff_sample_3") == "ff, -40 C, seed 3"
    with pytest.raises(ValueError):
        run_label("tt_volt_2")


def test_run_figures_take_the_first_value_and_the_analysis_time(tmp_path):
    from results import run_figures
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 338.9\npower_uw = 14.5\n")
    (tmp_path / "post.log").write_text("mu = 0.371277\nresolve_ns = 1803.25\nresolve_ns = 1945.8\nnote: x = y\n")
    figures = run_figures(tmp_path)
    assert figures == {"analysis_s": 338.9, "power_uw": 14.5, "mu": 0.371277, "resolve_ns": 1803.25}


def test_every_row_has_a_known_source():
    from results import rows_of, source_of
    for config in ("deltatherm", "core"):
        for row in rows_of(config).values():
            assert source_of(config, row)
    with pytest.raises(ValueError):
        source_of("deltatherm", {"figure": "nobench.value"})
