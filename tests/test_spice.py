import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402
from spice import SimulationError  # noqa: E402


# ngspice output

def test_waveform_file_is_read_by_name():
    wave = spice.read_waveforms(CASES / "comparator_waves.txt")
    assert sorted(wave) == ["time", "v(pae)", "v(q)", "v(strobe)"]
    assert wave["time"][3] == pytest.approx(3e-9)
    assert wave["v(strobe)"][:4] == pytest.approx([0.0, 0.0, 1.8, 1.8])
    assert wave["v(q)"][2:4] == pytest.approx([0.0, 1.8])


@pytest.mark.parametrize("text", [
    "",
    "0 0 0 0\n1e-9 0.0 0.0 0.0\n2e-9 1.8 1.8 1.8\n3e-9 1.8 1.8 1.8\n4e-9 1.8 1.8 1.8\n",
    "time v(pae) v(strobe) v(q)\n0 0 0 0\n1e-9 1.8 x 0\n2e-9 1.8 1.8 1.8\n",
    "time v(pae) v(strobe) v(q)\n0 0 0 0\n1e-9 1.8 1.8\n2e-9 1.8 1.8 1.8\n",
    "time v(pae) v(strobe) v(q)\n0 0 0 0\n2e-9 1.8 1.8 0\n1e-9 1.8 1.8 1.8\n",
])
def test_garbled_waveform_file_fails(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        spice.read_waveforms(path)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.read_waveforms(tmp_path / "absent.txt")


@pytest.mark.parametrize("line", [
    "Error: measure  tq  trig(TRIG) : bad syntax",
    "doAnalyses: TRAN:  Timestep too small; time = 5.6e-06",
    "bogus: no such command available in ngspice",
    "Warning from checkvalid: vector q is not available or has zero length.",
])
def test_ngspice_failures_are_caught(line):
    spice.check_output(["Doing analysis at TEMP = 27.000000", "No. of Data Rows : 1"])
    with pytest.raises(SimulationError):
        spice.check_output(["No. of Data Rows : 1", line])
