import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from sensor_model import chop_sequence  # noqa: E402


def test_model_chop_is_the_logic_chop(tmp_path):
    binary = tmp_path / "chop_tb"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/dt_ctrl_chop_tb.sv"), str(ROOT / "rtl/dt_ctrl.sv")],
        check=True, capture_output=True, text=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    found = re.findall(r"^chop = ([01x]+)$", result.stdout, re.M)
    assert result.returncode == 0 and len(found) == 1, result.stdout[-2000:]
    logic = np.array([int(level) for level in found[0]])
    assert logic.size == 2048
    assert np.array_equal(chop_sequence(2048), 1 - 2 * logic)
    assert np.array_equal(chop_sequence(256), 1 - 2 * logic[:256])
