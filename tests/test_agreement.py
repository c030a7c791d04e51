import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import agreement  # noqa: E402


def test_deck_has_the_sensor_circuit_with_paths_written_out(tmp_path):
    text = agreement.whole_circuit_deck("/corner/header.spice", "/corner/cells.spice", tmp_path)
    lines = text.splitlines()
    assert lines[1] == ".include /corner/header.spice" and lines[2] == ".include /corner/cells.spice"
    assert "$ROOT" not in text
    assert f".include {ROOT}/netlist/deltatherm.spice" in lines
    assert 'sim_args=["./logic_cosim"]' in text
    assert (tmp_path / "logic_cosim").resolve() == (ROOT / "build" / "dt_logic").resolve()
    assert "tran " in text and text.rstrip().endswith(".end")


def test_missing_environment_exits_non_zero():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "agreement.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
