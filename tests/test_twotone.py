import dataclasses
import math

import numpy as np
import pytest

from casetools import uneven_times, write_wrdata
from quotabias.spiceio import MeasureError, read_wrdata
from quotabias.twotone import TwoTone, available_amplitude, iip3_dbm, signed_im3_ratio, two_tone

F_LOW = 2.15e9
F_HIGH = 2.155e9
BEAT = 1 / (F_HIGH - F_LOW)  # 200 ns
T_START = 17e-9
T_STOP = T_START + BEAT
T_END = 230e-9
STEP = 5e-12
PHASE_LOW, PHASE_HIGH = 0.4, -1.1


def tones_in(t, amp, f_low=F_LOW, f_high=F_HIGH, delay=0.0):
    """x = A cos(w1 t + p1) + A cos(w2 t + p2) and dx/dt, delayed by `delay`."""
    t = np.asarray(t) - delay
    w1, w2 = 2 * np.pi * f_low, 2 * np.pi * f_high
    x = amp * (np.cos(w1 * t + PHASE_LOW) + np.cos(w2 * t + PHASE_HIGH))
    dx = -amp * (w1 * np.sin(w1 * t + PHASE_LOW) + w2 * np.sin(w2 * t + PHASE_HIGH))
    return x, dx


def im3_tone(t, amp, side, offset=0.0, f_low=F_LOW, f_high=F_HIGH):
    """A tone at one IM3 frequency, `offset` rad from the phase of a cubic's own product."""
    if side == "low":
        f, phase = 2 * f_low - f_high, 2 * PHASE_LOW - PHASE_HIGH
    else:
        f, phase = 2 * f_high - f_low, 2 * PHASE_HIGH - PHASE_LOW
    return amp * np.cos(2 * np.pi * f * np.asarray(t) + phase + offset)


def cubic(a1, a3, amp, seed, delay=0.0):
    t = uneven_times(T_END, STEP, seed)
    x, _ = tones_in(t, amp, delay=delay)
    return t, a1 * x + a3 * x**3


# CUBIC KNOWN ANSWER
# Each tone of y = a1 x + a3 x^3 comes out as (a1 A + 9/4 a3 A^3) and each IM3
# product as 3/4 a3 A^3, so the IM3 reaches the small-signal tone at
# A_ip3^2 = 4/3 |a1 / a3|. x is the EMF of a 50 ohm source, P = A^2 / (8 * 50).
# a1 = 4, a3 = -40: A_ip3^2 = 0.1333 V^2, IIP3 = 10 log10(1/3) = -4.77 dBm.
# At -40 dBm a tone (A = 6.3 mV) the 9/4 term moves the result by 0.004 dB.
A1, A3 = 4.0, -40.0
P_TONE = -40.0
AMP = available_amplitude(P_TONE)
IIP3_ANALYTIC = 10 * math.log10(4 / 3 * abs(A1 / A3) / (8 * 50) / 1e-3)


def iip3_exact(a1, a3, amp, p_tone, im3_scale=1.0):
    fund = abs(a1 * amp + 9 / 4 * a3 * amp**3)
    im3 = im3_scale * 3 / 4 * abs(a3) * amp**3
    return p_tone + 10 * math.log10(fund / im3)


def test_available_amplitude_typed_in():
    assert available_amplitude(-30.0) == pytest.approx(0.02, rel=1e-12)
    assert available_amplitude(0.0) == pytest.approx(0.6324555, rel=1e-7)
    assert available_amplitude(10.0, 75.0) == pytest.approx(2.4494897, rel=1e-7)
    assert AMP == pytest.approx(6.3245553e-3, rel=1e-7)


@pytest.mark.parametrize("z0", [0.0, -50.0, math.nan])
def test_available_amplitude_bad_impedance(z0):
    with pytest.raises(MeasureError, match="positive impedance"):
        available_amplitude(-30.0, z0)


def test_analytic_iip3_figure():
    assert IIP3_ANALYTIC == pytest.approx(-4.771, abs=1e-3)
    assert iip3_exact(A1, A3, AMP, P_TONE) == pytest.approx(IIP3_ANALYTIC, abs=0.005)


def test_cubic_against_analytic():
    t, y = cubic(A1, A3, AMP, seed=21)
    assert np.ptp(np.diff(t)) > 0.5 * STEP  # unevenly sampled
    tones = two_tone(t, y, F_LOW, F_HIGH, T_START, T_STOP)
    assert tones.f_low == F_LOW and tones.f_high == F_HIGH
    assert tones.f_im3_low == 2.145e9 and tones.f_im3_high == 2.16e9
    fund = abs(A1 * AMP + 9 / 4 * A3 * AMP**3)
    im3 = 3 / 4 * abs(A3) * AMP**3
    assert abs(tones.fund_low) == pytest.approx(fund, rel=1e-5)
    assert abs(tones.fund_high) == pytest.approx(fund, rel=1e-5)
    assert abs(tones.im3_low) == pytest.approx(im3, rel=1e-4)
    assert abs(tones.im3_high) == pytest.approx(im3, rel=1e-4)
    assert iip3_dbm(P_TONE, tones) == pytest.approx(IIP3_ANALYTIC, abs=0.05)
    assert iip3_dbm(P_TONE, tones) == pytest.approx(iip3_exact(A1, A3, AMP, P_TONE), abs=0.002)


def test_cubic_phasor_phases():
    # a1 > 0, a3 < 0: the tones keep their phases and the products are inverted.
    t, y = cubic(A1, A3, AMP, seed=22)
    tones = two_tone(t, y, F_LOW, F_HIGH, T_START, T_STOP)
    assert np.angle(tones.fund_low) == pytest.approx(PHASE_LOW, abs=1e-4)
    assert np.angle(tones.fund_high) == pytest.approx(PHASE_HIGH, abs=1e-4)
    im3_low = 3 / 4 * A3 * AMP**3 * np.exp(1j * (2 * PHASE_LOW - PHASE_HIGH))
    im3_high = 3 / 4 * A3 * AMP**3 * np.exp(1j * (2 * PHASE_HIGH - PHASE_LOW))
    assert abs(tones.im3_low - im3_low) < 2e-3 * abs(im3_low)
    assert abs(tones.im3_high - im3_high) < 2e-3 * abs(im3_high)


def test_cubic_over_two_beats_and_a_coarser_trace():
    t = uneven_times(T_END + BEAT, 20e-12, seed=23)
    x, _ = tones_in(t, AMP)
    tones = two_tone(t, A1 * x + A3 * x**3, F_HIGH, F_LOW, T_START, T_STOP + BEAT)
    assert iip3_dbm(P_TONE, tones) == pytest.approx(iip3_exact(A1, A3, AMP, P_TONE), abs=0.01)


def test_tones_off_the_beat_grid():
    # 1 and 1.3 GHz beat at 300 MHz; only three beats hold whole cycles of both.
    f_low, f_high = 1.0e9, 1.3e9
    t = uneven_times(12e-9, 20e-12, seed=24)
    x, _ = tones_in(t, AMP, f_low, f_high)
    y = A1 * x + A3 * x**3
    with pytest.raises(MeasureError, match="3.333333 cycles of 1e\\+09 Hz, not a whole number"):
        two_tone(t, y, f_low, f_high, 1e-9, 1e-9 + 1 / 0.3e9)
    tones = two_tone(t, y, f_low, f_high, 1e-9, 1e-9 + 10e-9)
    assert iip3_dbm(P_TONE, tones) == pytest.approx(iip3_exact(A1, A3, AMP, P_TONE), abs=0.01)


# TONE ORDER AND THE WORSE SIDE
def test_tone_order_does_not_matter():
    t, y = cubic(A1, A3, AMP, seed=25)
    up = two_tone(t, y, F_LOW, F_HIGH, T_START, T_STOP)
    down = two_tone(t, y, F_HIGH, F_LOW, T_START, T_STOP)
    assert down.f_low == F_LOW and down.f_high == F_HIGH
    for field in ("fund_low", "fund_high", "im3_low", "im3_high"):
        assert getattr(down, field) == pytest.approx(getattr(up, field), rel=1e-12, abs=1e-15)
    assert iip3_dbm(P_TONE, down) == pytest.approx(iip3_dbm(P_TONE, up), abs=1e-9)
    with pytest.raises(dataclasses.FrozenInstanceError):
        up.im3_low = 0j


@pytest.mark.parametrize("order", ["up", "down"])
@pytest.mark.parametrize("side", ["low", "high"])
def test_worse_side_is_taken(side, order):
    # Half as much again of the cubic's own product on one side: that side's
    # IIP3 drops by 10 log10(1.5) = 1.76 dB and the other side stays put.
    t, y = cubic(A1, A3, AMP, seed=26)
    y = y + im3_tone(t, 0.5 * 3 / 4 * A3 * AMP**3, side)
    f1, f2 = (F_LOW, F_HIGH) if order == "up" else (F_HIGH, F_LOW)
    tones = two_tone(t, y, f1, f2, T_START, T_STOP)
    worse, other = (tones.im3_low, tones.im3_high) if side == "low" else (tones.im3_high, tones.im3_low)
    assert abs(worse) == pytest.approx(1.5 * abs(other), rel=2e-3)
    want = iip3_exact(A1, A3, AMP, P_TONE, im3_scale=1.5)
    assert want == pytest.approx(IIP3_ANALYTIC - 1.761, abs=0.01)
    assert iip3_dbm(P_TONE, tones) == pytest.approx(want, abs=0.01)
    ratio = 1.5 * 3 / 4 * abs(A3) * AMP**2 / abs(A1 + 9 / 4 * A3 * AMP**2)
    assert signed_im3_ratio(tones) == pytest.approx(-ratio, rel=2e-3)


# SIGN OF THE IM3
@pytest.mark.parametrize("delay", [0.0, 0.37e-9])
@pytest.mark.parametrize("a1", [4.0, -4.0])
@pytest.mark.parametrize("a3", [40.0, -40.0])
def test_sign_follows_a3_over_a1(a1, a3, delay):
    t, y = cubic(a1, a3, AMP, seed=27, delay=delay)
    tones = two_tone(t, y, F_LOW, F_HIGH, T_START, T_STOP)
    ratio = 3 / 4 * abs(a3) * AMP**2 / abs(a1 + 9 / 4 * a3 * AMP**2)
    assert signed_im3_ratio(tones) == pytest.approx(math.copysign(ratio, a3 / a1), rel=2e-3)


@pytest.mark.parametrize(("degrees", "sign"), [(0, 1), (55, 1), (-55, 1), (125, -1), (180, -1), (-125, -1)])
def test_sign_of_a_shifted_product(degrees, sign):
    t = uneven_times(T_END, STEP, seed=28)
    x, _ = tones_in(t, AMP)
    amp = 1e-5
    offset = math.radians(degrees)
    y = A1 * x + im3_tone(t, amp, "low", offset) + im3_tone(t, amp, "high", offset)
    tones = two_tone(t, y, F_LOW, F_HIGH, T_START, T_STOP)
    assert signed_im3_ratio(tones) == pytest.approx(sign * amp / (abs(A1) * AMP), rel=2e-3)


@pytest.mark.parametrize("degrees", [65, 90, -90, 115])
def test_quadrature_product_has_no_sign(degrees):
    t = uneven_times(T_END, STEP, seed=29)
    x, _ = tones_in(t, AMP)
    offset = math.radians(degrees)
    y = A1 * x + im3_tone(t, 1e-5, "low", offset) + im3_tone(t, 1e-5, "high", offset)
    tones = two_tone(t, y, F_LOW, F_HIGH, T_START, T_STOP)
    with pytest.raises(MeasureError, match="AM-PM"):
        signed_im3_ratio(tones)


def test_memory_cubic_has_no_sign():
    # x^2 dx/dt is d(x^3)/dt / 3: a cubic whose products lead by 90 degrees.
    t = uneven_times(T_END, STEP, seed=30)
    x, dx = tones_in(t, AMP)
    y = A1 * x + 40.0 * x**2 * dx / (2 * np.pi * F_LOW)
    tones = two_tone(t, y, F_LOW, F_HIGH, T_START, T_STOP)
    assert math.isfinite(iip3_dbm(P_TONE, tones))
    with pytest.raises(MeasureError, match="sign is not defined"):
        signed_im3_ratio(tones)


# NO FINITE IIP3
@pytest.mark.parametrize(
    ("field", "message"),
    [
        ("fund_low", "no fundamental"),
        ("fund_high", "no fundamental"),
        ("im3_low", "no IM3"),
        ("im3_high", "no IM3"),
    ],
)
def test_zero_phasor_fails(field, message):
    tones = TwoTone(F_LOW, F_HIGH, 1 + 0j, 1j, -1e-3 + 0j, -1e-3j)
    tones = dataclasses.replace(tones, **{field: 0j})
    with pytest.raises(MeasureError, match=message):
        iip3_dbm(P_TONE, tones)
    with pytest.raises(MeasureError, match=message):
        signed_im3_ratio(tones)


def test_no_products_or_no_power():
    tones = TwoTone(F_LOW, F_HIGH, 1 + 0j, 1 + 0j, 0j, 0j)
    with pytest.raises(MeasureError, match="no IM3"):
        iip3_dbm(P_TONE, tones)
    with pytest.raises(MeasureError, match="not finite"):
        iip3_dbm(math.nan, TwoTone(F_LOW, F_HIGH, 1 + 0j, 1 + 0j, 1e-3 + 0j, 1e-3 + 0j))


# MISSING OR GARBLED INPUT
@pytest.fixture(scope="module")
def trace():
    return cubic(A1, A3, AMP, seed=31)


def test_unequal_lengths(trace):
    t, y = trace
    with pytest.raises(MeasureError, match="one length"):
        two_tone(t, y[:-1], F_LOW, F_HIGH, T_START, T_STOP)


def test_time_not_1d(trace):
    n = len(trace[0]) // 2 * 2
    t, y = trace[0][:n].reshape(2, -1), trace[1][:n].reshape(2, -1)
    with pytest.raises(MeasureError, match="1-D"):
        two_tone(t, y, F_LOW, F_HIGH, T_START, T_STOP)


def test_single_sample():
    with pytest.raises(MeasureError, match="at least two samples"):
        two_tone([0.0], [1.0], F_LOW, F_HIGH, 0.0, BEAT)


@pytest.mark.parametrize("where", ["time", "voltage"])
def test_not_finite(trace, where):
    t, y = trace[0].copy(), trace[1].copy()
    if where == "time":
        t[-1] = np.inf
    else:
        y[len(y) // 2] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        two_tone(t, y, F_LOW, F_HIGH, T_START, T_STOP)


def test_time_not_increasing(trace):
    t = trace[0].copy()
    k = len(t) // 2
    t[k], t[k + 1] = t[k + 1], t[k]
    with pytest.raises(MeasureError, match="strictly increasing"):
        two_tone(t, trace[1], F_LOW, F_HIGH, T_START, T_STOP)
    t = trace[0].copy()
    t[k + 1] = t[k]
    with pytest.raises(MeasureError, match="strictly increasing"):
        two_tone(t, trace[1], F_LOW, F_HIGH, T_START, T_STOP)


@pytest.mark.parametrize("beats", [0.5, 0.9, 1.5, 1.001, 1 + 1e-5])
def test_window_not_whole_beats(trace, beats):
    t, y = trace
    stop = min(T_START + beats * BEAT, T_END)
    with pytest.raises(MeasureError, match="beats of 5e\\+06 Hz, not a whole number"):
        two_tone(t, y, F_LOW, F_HIGH, T_START, stop)


def test_window_within_slack_of_a_beat(trace):
    t, y = trace
    exact = two_tone(t, y, F_LOW, F_HIGH, T_START, T_STOP)
    near = two_tone(t, y, F_LOW, F_HIGH, T_START, T_STOP + 2e-7 * BEAT)
    assert near.im3_low == pytest.approx(exact.im3_low, rel=1e-9)


@pytest.mark.parametrize("start", [-1e-9, T_END - BEAT + 1e-9])
def test_window_not_covered(trace, start):
    t, y = trace
    with pytest.raises(MeasureError, match="not the window"):
        two_tone(t, y, F_LOW, F_HIGH, start, start + BEAT)


def test_empty_window(trace):
    t, y = trace
    with pytest.raises(MeasureError, match="empty"):
        two_tone(t, y, F_LOW, F_HIGH, T_STOP, T_START)


def test_too_few_raw_samples():
    t = np.linspace(0, T_END, int(T_END * 2.16e9 * 7))  # 7 a cycle of the top product
    x, _ = tones_in(t, AMP)
    with pytest.raises(MeasureError, match="needs 8 a cycle"):
        two_tone(t, A1 * x, F_LOW, F_HIGH, T_START, T_STOP)


def test_one_wide_gap(trace):
    t, y = trace
    k = int(np.searchsorted(t, 100e-9))
    gone = np.arange(k, k + 15)  # about 75 ps, over 1/8 of 463 ps
    with pytest.raises(MeasureError, match="apart"):
        two_tone(np.delete(t, gone), np.delete(y, gone), F_LOW, F_HIGH, T_START, T_STOP)


@pytest.mark.parametrize(
    ("f1", "f2", "message"),
    [
        (F_LOW, F_LOW, "both tones"),
        (0.0, F_HIGH, "positive"),
        (-F_LOW, F_HIGH, "positive"),
        (F_LOW, math.inf, "positive"),
        (1.0e9, 2.5e9, "not a positive frequency"),
        (1.0e9, 2.0e9, "not a positive frequency"),
    ],
)
def test_bad_tones(trace, f1, f2, message):
    t, y = trace
    with pytest.raises(MeasureError, match=message):
        two_tone(t, y, f1, f2, T_START, T_STOP)


def test_coarse_resampling_refused(trace):
    t, y = trace
    with pytest.raises(MeasureError, match="64 points"):
        two_tone(t, y, F_LOW, F_HIGH, T_START, T_STOP, points_per_cycle=32)


# WRDATA FILES
def test_wrdata_file_read_back(tmp_path, trace):
    t, y = trace
    path = write_wrdata(tmp_path / "twotone.txt", "time", t, [("v(p2)", y)])
    t_read, vectors = read_wrdata(path, ["v(p2)"], scale_name="time")
    tones = two_tone(t_read, vectors["v(p2)"], F_HIGH, F_LOW, T_START, T_STOP)
    assert iip3_dbm(P_TONE, tones) == pytest.approx(iip3_exact(A1, A3, AMP, P_TONE), abs=0.002)
    assert signed_im3_ratio(tones) < 0


def test_wrdata_file_missing_the_output(tmp_path, trace):
    t, y = trace
    path = write_wrdata(tmp_path / "twotone.txt", "time", t, [("v(p1)", y)])
    with pytest.raises(MeasureError, match="no vector named 'v\\(p2\\)'"):
        read_wrdata(path, ["v(p2)"], scale_name="time")


def test_wrdata_file_short_line(tmp_path, trace):
    t, y = trace
    path = write_wrdata(tmp_path / "twotone.txt", "time", t, [("v(p2)", y)])
    lines = path.read_text().splitlines()
    lines[100] = lines[100].split()[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 101 has 1 fields"):
        read_wrdata(path, ["v(p2)"], scale_name="time")
