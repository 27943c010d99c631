import math

import numpy as np
import pytest

from quotabias import model, model_wide
from quotabias.twotone import TwoTone

F = np.array([1.0e9, 1.5e9, 2.0e9, 2.15e9, 2.5e9, 3.0e9, 5.0e9])


# HELD BAND

def test_held_band_stops_at_first_miss_each_side():
    error = np.array([0.9, 0.2, 0.1, 0.0, -0.3, 0.6, 0.1])
    assert model_wide.held_band(F, error, 0.5) == (1.5e9, 2.5e9)


def test_held_band_is_not_symmetric():
    error = np.array([0.1, 0.1, 0.1, 0.0, 0.7, 0.1, 0.1])
    assert model_wide.held_band(F, error, 0.5) == (1.0e9, 2.15e9)
    assert model_wide.held_band(F, error[::-1], 0.5) == (2.15e9, 5.0e9)


def test_held_band_whole_range():
    assert model_wide.held_band(F, np.zeros(7), 0.5) == (1.0e9, 5.0e9)


def test_held_band_takes_the_sign_off():
    error = np.array([-0.9, -0.2, 0.1, 0.0, 0.3, -0.6, 0.1])
    assert model_wide.held_band(F, error, 0.5) == (1.5e9, 2.5e9)


def test_held_band_parted_at_centre_fails():
    with pytest.raises(model.ModelError):
        model_wide.held_band(F, np.array([0, 0, 0, 0.8, 0, 0, 0.0]), 0.5)


@pytest.mark.parametrize("freqs, error", [
    (F, np.zeros(6)),
    (F[::-1], np.zeros(7)),
    (F[:1], np.zeros(1)),
    (F, np.array([0, 0, np.nan, 0, 0, 0, 0.0])),
])
def test_held_band_garbled(freqs, error):
    with pytest.raises(model.ModelError):
        model_wide.held_band(freqs, error, 0.5)


# TONE POWERS

def tones(fund_low, fund_high, im3_low, im3_high):
    return TwoTone(f_low=2.15e9, f_high=2.155e9, fund_low=fund_low, fund_high=fund_high,
                   im3_low=im3_low, im3_high=im3_high)


def test_tone_powers_known_answer():
    # 1 V peak into 50 ohm is 10 mW, 10 dBm; 10 mV peak is -30 dBm.
    fund, im3 = model_wide.tone_powers_dbm(tones(1.0, 1.0j, 0.01, 0.001))
    assert fund == pytest.approx(10.0, abs=1e-9)
    assert im3 == pytest.approx(-30.0, abs=1e-9)


def test_tone_powers_larger_im3_either_order():
    a = model_wide.tone_powers_dbm(tones(1.0, 1.0, 0.01, 0.001))
    b = model_wide.tone_powers_dbm(tones(1.0, 1.0, 0.001, 0.01))
    assert a[1] == pytest.approx(-30.0, abs=1e-9)
    assert b[1] == pytest.approx(-30.0, abs=1e-9)


def test_tone_powers_fundamental_is_mean_power():
    # 1 V and 0 V: half of 10 mW, 7 dBm.
    fund, _ = model_wide.tone_powers_dbm(tones(1.0, 1e-12, 0.01, 0.01))
    assert fund == pytest.approx(10 - 10 * math.log10(2), abs=1e-6)


# COMPARISON

def wide(s21, nf, im3=0.01):
    f = np.array([1e9, 2.15e9, 4e9])
    network = np.zeros((3, 2, 2), complex)
    network[:, 1, 0] = s21
    network[:, 0, 0] = 0.1
    network[:, 1, 1] = 0.2
    return model_wide.Wide(freqs=f, network=network, nf_freqs=np.array([1.5e9, 2.15e9, 3e9]), nf_db=np.asarray(nf),
                           tones={-30.0: tones(0.5, 0.5, im3, im3)})


def test_compare_signs_and_bands():
    transistors = wide([4.0, 4.0, 4.0], [3.0, 3.0, 3.0])
    model_side = wide([4.0, 4.0 * 10 ** (0.1 / 20), 2.0], [3.5, 3.0, 3.1], im3=0.02)
    got = dict(model_wide.compare(transistors, model_side))
    assert got["s21_error_max_db"] == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert (got["s21_hold_low_ghz"], got["s21_hold_high_ghz"]) == pytest.approx((1.0, 2.15))
    assert (got["nf_hold_low_ghz"], got["nf_hold_high_ghz"]) == pytest.approx((2.15, 3.0))
    assert got["nf_error_max_db"] == pytest.approx(0.5)
    assert got["im3_model_dbm_m30"] - got["im3_transistor_dbm_m30"] == pytest.approx(20 * math.log10(2))
    assert got["iip3_transistor_dbm_m30"] - got["iip3_model_dbm_m30"] == pytest.approx(10 * math.log10(2))


def test_compare_match_by_distance_on_the_chart():
    transistors = wide([4.0, 4.0, 4.0], [3.0, 3.0, 3.0])
    network = transistors.network.copy()
    network[:, 0, 0] = [0.1 + 0.15j, 0.1 + 0.05j, 0.1 - 0.05j]
    network[:, 1, 1] = [0.2, 0.2, 0.35]
    model_side = model_wide.Wide(freqs=transistors.freqs, network=network, nf_freqs=transistors.nf_freqs,
                                 nf_db=transistors.nf_db, tones=transistors.tones)
    got = dict(model_wide.compare(transistors, model_side))
    assert (got["s11_hold_low_ghz"], got["s11_hold_high_ghz"]) == pytest.approx((2.15, 4.0))
    assert (got["s22_hold_low_ghz"], got["s22_hold_high_ghz"]) == pytest.approx((1.0, 2.15))


def test_compare_other_grid_fails():
    transistors = wide([4.0, 4.0, 4.0], [3.0, 3.0, 3.0])
    other = model_wide.Wide(freqs=transistors.freqs * 1.01, network=transistors.network, nf_freqs=transistors.nf_freqs,
                            nf_db=transistors.nf_db, tones=transistors.tones)
    with pytest.raises(model.ModelError):
        model_wide.compare(transistors, other)
