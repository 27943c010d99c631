import math

import numpy as np
import pytest

from casetools import CASES, run_ngspice
from quotabias import noise
from quotabias.spiceio import MeasureError

GHZ = 1e9
L_PAD = 4.0  # 6.02 dB in power


def pad_nf(deck: str, tmp_path) -> tuple[np.ndarray, np.ndarray]:
    run_ngspice(CASES / deck, tmp_path)
    return noise.read_inoise(tmp_path / "noise.txt")


def test_pad_at_290k(tmp_path):
    # All at 290 K: F = L = 4, 6.0206 dB.
    f, inoise = pad_nf("pad_noise_290k.cir", tmp_path)
    assert f[0] == 2.1 * GHZ and f[-1] == 2.2 * GHZ
    np.testing.assert_allclose(noise.nf_db(inoise), 10 * math.log10(L_PAD), atol=0.02)
    assert noise.nf_max_db(f, inoise).value == pytest.approx(6.02, abs=0.02)


def test_pad_at_85c(tmp_path):
    # Pad at 358.15 K, source still at 290 K: F = 1 + (L - 1) T / 290 K
    # = 1 + 3 * 358.15 / 290 = 4.705, 6.726 dB.
    f, inoise = pad_nf("pad_noise_85c.cir", tmp_path)
    want = 10 * math.log10(1 + (L_PAD - 1) * 358.15 / 290)
    assert want == pytest.approx(6.73, abs=0.005)
    assert noise.nf_max_db(f, inoise).value == pytest.approx(want, abs=0.02)


def test_noisy0_load_is_noiseless(tmp_path):
    # Seen from p2, source and pad are 50 ohm at 290 K. Into a noiseless 50 ohm load the
    # output noise is 4kT 50 / 4 = 4kT 12.5; with the load at 290 K as well it is that of
    # 25 ohm, 4kT 25, twice as much: F = 2 L = 8, 9.03 dB. The noisy=0 decks read 6.02 dB,
    # so noisy=0 leaves the load no noise.
    f, inoise = pad_nf("pad_noise_noisy_load.cir", tmp_path)
    assert noise.nf_max_db(f, inoise).value == pytest.approx(10 * math.log10(2 * L_PAD), abs=0.02)


def test_noise_factor_scale():
    # The source alone, sqrt(4 k 290 K 50 ohm) = 0.894937 nV/sqrt(Hz), is F = 1.
    e_source = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert e_source == pytest.approx(0.894937e-9, rel=1e-5)
    assert noise.noise_factor([e_source])[0] == pytest.approx(1.0, rel=1e-12)
    assert noise.nf_db([2 * e_source])[0] == pytest.approx(10 * math.log10(4), rel=1e-12)


BAND_GRID = np.array([2.0, 2.1, 2.13, 2.15, 2.17, 2.2, 2.3]) * GHZ


@pytest.mark.parametrize("worst_at", [1, 5])
def test_nf_max_picks_worst_either_end(worst_at):
    e_source = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    ratio = np.array([9.0, 1.6, 1.5, 1.4, 1.3, 1.2, 9.0])
    if worst_at == 5:
        ratio = np.array([9.0, 1.2, 1.3, 1.4, 1.5, 1.6, 9.0])
    worst = noise.nf_max_db(BAND_GRID, ratio * e_source)
    assert worst.freq == BAND_GRID[worst_at]
    assert worst.value == pytest.approx(20 * math.log10(1.6))


@pytest.mark.parametrize("grid", [[2.11, 2.15, 2.3], [2.0, 2.15, 2.19]])
def test_nf_band_not_covered(grid):
    with pytest.raises(MeasureError, match="does not cover"):
        noise.nf_max_db(np.array(grid) * GHZ, np.full(3, 1e-9))


def test_read_inoise_wants_the_vector(tmp_path):
    run_ngspice(CASES / "pad_noise_290k.cir", tmp_path)
    text = (tmp_path / "noise.txt").read_text().replace("inoise_spectrum", "inoise_total", 1)
    (tmp_path / "renamed.txt").write_text(text)
    with pytest.raises(MeasureError, match="inoise_spectrum"):
        noise.read_inoise(tmp_path / "renamed.txt")
