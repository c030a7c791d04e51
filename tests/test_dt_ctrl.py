import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from loop_design import lfsr  # noqa: E402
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


def test_model_dither_is_the_logic_dither(tmp_path):
    binary = tmp_path / "dither_tb"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/dt_ctrl_dither_tb.sv"), str(ROOT / "rtl/dt_ctrl.sv")],
        check=True, capture_output=True, text=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    found = re.findall(r"^dither = ([01x]+)$", result.stdout, re.M)
    assert result.returncode == 0 and len(found) == 1, result.stdout[-2000:]
    logic = [int(level) for level in found[0]]
    assert len(logic) == 200
    assert logic == list(lfsr(200))
