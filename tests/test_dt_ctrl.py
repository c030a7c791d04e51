import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from loop_design import lfsr  # noqa: E402
from sensor_model import chop_sequence  # noqa: E402
TOTALS = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)


def run_bench(folder, rtl=ROOT / "rtl/dt_ctrl.sv"):
    binary = folder / "dt_ctrl_tb"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/dt_ctrl_tb.sv"), str(rtl)],
        check=True, capture_output=True, text=True, timeout=120)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)


def test_dt_ctrl_bench(tmp_path):
    result = run_bench(tmp_path)
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    totals = TOTALS.findall(log)

    assert result.returncode == 0, log[-2000:]
    assert not errors, "\n".join(errors[:20])
    assert len(totals) == 1, "no pass and fail totals in the bench output"
    passed, failed = map(int, totals[0])
    assert failed == 0
    assert passed > 0


# select decodings that move while PB is high, or decode with the wrong cycle's state
SELECT_SLIPS = {
    "chop taken at the rise": ("(q ^ decode_chop)", "(q ^ chop)"),
    "frst taken at the rise": ("& decode_run;", "& ~frst;"),
    "frst of the next cycle": ("decode_run  <= ~frst;", "decode_run  <= ~frst_next;"),
    "chop inverted": ("decode_chop <= chop;", "decode_chop <= ~chop;"),
}


@pytest.mark.parametrize("slip", sorted(SELECT_SLIPS))
def test_bench_fails_on_select_slip(tmp_path, slip):
    old, new = SELECT_SLIPS[slip]
    source = (ROOT / "rtl/dt_ctrl.sv").read_text()
    assert old in source
    rtl = tmp_path / "dt_ctrl.sv"
    rtl.write_text(source.replace(old, new))
    result = run_bench(tmp_path, rtl)
    totals = TOTALS.findall(result.stdout)
    assert result.returncode != 0 or not totals or int(totals[0][1]) > 0


@pytest.fixture(scope="module")
def logic_sequences(tmp_path_factory):
    """Dither and chop levels of dt_ctrl's first 2048 cycles after FRST, from Icarus."""
    folder = tmp_path_factory.mktemp("sequence")
    binary = folder / "sequence_tb"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/dt_ctrl_sequence_tb.sv"), str(ROOT / "rtl/dt_ctrl.sv")],
        check=True, capture_output=True, text=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    found = {name: re.findall(rf"^{name} = ([01x]+)$", result.stdout, re.M) for name in ("dither", "chop")}
    assert result.returncode == 0 and all(len(levels) == 1 for levels in found.values()), result.stdout[-2000:]
    return {name: np.array([int(level) for level in levels[0]]) for name, levels in found.items()}


def test_model_dither_is_the_logic_dither(logic_sequences):
    logic = logic_sequences["dither"]
    assert logic.size == 2048
    assert list(logic) == list(lfsr(2048))


def test_model_chop_is_the_logic_chop(logic_sequences):
    logic = logic_sequences["chop"]
    assert logic.size == 2048
    assert np.array_equal(chop_sequence(2048), 1 - 2 * logic)
    assert np.array_equal(chop_sequence(256), 1 - 2 * logic[:256])
