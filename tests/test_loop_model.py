import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from loop_design import lfsr  # noqa: E402
from loopfilter import LoopFilter, ideal_mu, longest_run, triangular_weights, weighted_mean  # noqa: E402


def test_triangular_weights_shape():
    weights = triangular_weights(8)
    assert weights.sum() == pytest.approx(1.0)
    assert np.allclose(weights * 16, [1, 2, 3, 4, 3, 2, 1, 0])
    with pytest.raises(ValueError):
        triangular_weights(7)


def test_weighted_mean_known_answers():
    assert weighted_mean(np.ones(256)) == pytest.approx(1.0)
    assert weighted_mean(np.zeros(256)) == 0.0
    assert weighted_mean(np.tile([0, 1], 128)) == pytest.approx(0.5, abs=1e-3)
    early = np.r_[np.ones(128), np.zeros(128)]
    assert weighted_mean(early) == pytest.approx(0.5, abs=0.01)
    # the middle counts most: ones in the middle quarter read more than a quarter
    middle = np.zeros(256)
    middle[96:160] = 1
    assert weighted_mean(middle) > 0.4


def test_longest_run_both_orders():
    assert longest_run([0, 0, 0, 1, 1, 0]) == 3
    assert longest_run([1, 1, 0, 0, 0, 1]) == 3
    assert longest_run([1]) == 1
    with pytest.raises(ValueError):
        longest_run([])


def test_lfsr_matches_the_logic():
    bits = lfsr(65536)
    # the reload value 0xACE1 leaves bit 15 first
    assert list(bits[:16]) == [int(b) for b in f"{0xACE1:016b}"]
    assert bits[65535] == bits[0]
    assert abs(bits[:65535].mean() - 0.5) < 1e-4


def test_first_packet_known_answer():
    filt = LoopFilter()
    bits, seen = filt.run(0.65, 0.042, 1, offset=-1e-3)
    assert bits[0] == 0 and seen[0] == 0.0
    v1 = filt.state[0]
    expected = 14 * 50e-15 * 0.042 / ((100 + 6 + 15) * 50e-15)
    assert v1 == pytest.approx(expected, rel=1e-9)


def test_loop_tracks_mu_and_sign():
    filt = LoopFilter()
    for mu in (0.38, 0.47, 0.55):
        vbe1 = 0.65
        dvbe = mu * vbe1 / (14 * (1 - mu))
        bits, _ = filt.run(vbe1, dvbe, 4096)
        assert np.mean(bits[256:]) == pytest.approx(mu, abs=0.01)
    assert ideal_mu(0.65, 0.05) > ideal_mu(0.65, 0.04)


def test_offset_moves_mu_by_its_charge():
    filt = LoopFilter()
    vbe1, dvbe = 0.65, 0.042
    base = np.mean(filt.run(vbe1, dvbe, 8192)[0][512:])
    shifted = np.mean(filt.run(vbe1, dvbe, 8192, offset=2e-3)[0][512:])
    # a positive offset reads as a higher V2, so more ones; (alpha + 1) Vos over the full scale
    expected = 15 * 1e-3 / (14 * dvbe + vbe1)
    assert shifted - base == pytest.approx(expected, rel=0.3)
