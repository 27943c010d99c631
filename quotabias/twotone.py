import math
from dataclasses import dataclass

import numpy as np

from quotabias.compression import _check_trace, resample
from quotabias.spiceio import MeasureError

# Relative slack, in beats, on the window length and its ends.
_BEAT_SLACK = 1e-6
# Slack, in cycles, on the whole-cycle count of each tone and product.
_CYCLE_SLACK = 1e-6
# Below this |cos| the IM3 is mostly AM-PM and has no sign.
_MIN_SIGN_COS = 0.5


@dataclass(frozen=True)
class TwoTone:
    f_low: float
    f_high: float
    fund_low: complex  # peak phasor at f_low
    fund_high: complex
    im3_low: complex  # at 2 f_low - f_high
    im3_high: complex  # at 2 f_high - f_low

    @property
    def f_im3_low(self) -> float:
        return 2.0 * self.f_low - self.f_high

    @property
    def f_im3_high(self) -> float:
        return 2.0 * self.f_high - self.f_low


def available_amplitude(p_dbm: float, z0: float = 50.0) -> float:
    """Peak EMF of a z0 source whose available power is p_dbm."""
    if not (math.isfinite(p_dbm) and math.isfinite(z0)) or z0 <= 0:
        raise MeasureError(
            f"available power {p_dbm!r} dBm from {z0!r} ohm is not a finite power from a positive impedance"
        )
    return math.sqrt(8.0 * z0 * 1e-3 * 10.0 ** (p_dbm / 10.0))


def two_tone(
    t,
    v,
    f1: float,
    f2: float,
    t_start: float,
    t_stop: float,
    points_per_cycle: int = 64,
    min_raw_per_cycle: int = 8,
) -> TwoTone:
    """Peak phasors of both tones and both IM3 products of v(t) over [t_start, t_stop].

    The window must hold a whole number of beats |f2 - f1| and a whole number of
    cycles of each tone and product. The raw samples (any spacing) go through a
    cubic spline, are resampled at points_per_cycle midpoints a cycle of
    2 f_high - f_low and projected onto exp(-j 2 pi f t) with t the absolute time.
    Every product then lies on an exact bin, so DC, the other tones and their
    harmonics below points_per_cycle / 2 times the top product drop out.
    """
    t, v = _check_trace(t, v)
    if points_per_cycle < 64:
        raise MeasureError("resampling needs at least 64 points a cycle")

    # Tones and products
    if not (math.isfinite(f1) and math.isfinite(f2)) or f1 <= 0 or f2 <= 0:
        raise MeasureError(f"tone frequencies {f1!r} and {f2!r} Hz must be positive")
    if f1 == f2:
        raise MeasureError(f"both tones are at {f1:g} Hz; a two-tone test needs two frequencies")
    f_low, f_high = min(f1, f2), max(f1, f2)
    f_beat = f_high - f_low
    freqs = (f_low, f_high, 2.0 * f_low - f_high, 2.0 * f_high - f_low)
    if freqs[2] <= 0:
        raise MeasureError(
            f"lower IM3 product 2 * {f_low:g} - {f_high:g} Hz is not a positive frequency"
        )
    f_top = freqs[3]

    # Window of whole beats
    if not (math.isfinite(t_start) and math.isfinite(t_stop)) or t_stop <= t_start:
        raise MeasureError(f"window {t_start!r} to {t_stop!r} s is empty or not finite")
    beats = (t_stop - t_start) * f_beat
    n_beats = round(beats)
    if n_beats < 1 or abs(beats - n_beats) > _BEAT_SLACK:
        raise MeasureError(
            f"window {t_start:g} to {t_stop:g} s holds {beats:.6f} beats of {f_beat:g} Hz, not a whole number"
        )
    span = n_beats / f_beat
    cycles = []
    for f in freqs:
        c = f * span
        if abs(c - round(c)) > _CYCLE_SLACK:
            raise MeasureError(
                f"{n_beats} beat(s) of {f_beat:g} Hz hold {c:.6f} cycles of {f:g} Hz, not a whole number"
            )
        cycles.append(round(c))
    ta = t_start
    tb = t_start + span

    # Raw coverage, density and resampling
    slack = _BEAT_SLACK / f_beat
    if t[0] > ta + slack or t[-1] < tb - slack:
        raise MeasureError(f"samples span {t[0]:g} to {t[-1]:g} s, not the window {ta:g} to {tb:g} s")
    tu, vu = resample(t, v, ta, tb, slack, f_top, cycles[3], min_raw_per_cycle, points_per_cycle)
    phasors = [complex(2.0 / tu.size * np.dot(vu, np.exp(-2j * np.pi * f * tu))) for f in freqs]
    return TwoTone(f_low, f_high, *phasors)


def _sides(tones: TwoTone) -> list[tuple[str, complex, complex, float]]:
    """Name, fundamental, IM3 and IM3 phase reference of the low and the high side."""
    sides = [
        ("low", tones.fund_low, tones.im3_low, 2.0 * np.angle(tones.fund_low) - np.angle(tones.fund_high)),
        ("high", tones.fund_high, tones.im3_high, 2.0 * np.angle(tones.fund_high) - np.angle(tones.fund_low)),
    ]
    for name, fund, im3, _ in sides:
        if not (np.isfinite(fund) and np.isfinite(im3)):
            raise MeasureError(f"{name} side: a phasor is not finite")
        if abs(fund) == 0:
            raise MeasureError(f"{name} side: no fundamental, so no finite IIP3")
        if abs(im3) == 0:
            raise MeasureError(f"{name} side: no IM3, so no finite IIP3")
    return sides


def iip3_dbm(p_tone_dbm: float, tones: TwoTone) -> float:
    """Input IP3 (dBm) from the power of each input tone, the lower of the two sides."""
    if not math.isfinite(p_tone_dbm):
        raise MeasureError(f"tone power {p_tone_dbm!r} dBm is not finite")
    return min(
        p_tone_dbm + (20.0 * math.log10(abs(fund)) - 20.0 * math.log10(abs(im3))) / 2.0
        for _, fund, im3, _ in _sides(tones)
    )


def signed_im3_ratio(tones: TwoTone) -> float:
    """|IM3| / |fundamental| on the worse side, positive for an expansive cubic
    (in phase with a3 / a1 > 0) and negative for a compressive one."""
    name, fund, im3, reference = max(_sides(tones), key=lambda side: abs(side[2]) / abs(side[1]))
    cos = math.cos(np.angle(im3) - reference)
    if abs(cos) < _MIN_SIGN_COS:
        angle = math.degrees(math.remainder(np.angle(im3) - reference, 2.0 * math.pi))
        raise MeasureError(
            f"{name} IM3 lies {angle:.1f} deg from the cubic phase (|cos| {abs(cos):.2f} < {_MIN_SIGN_COS}); "
            "it is mostly AM-PM, so its sign is not defined"
        )
    return math.copysign(abs(im3) / abs(fund), cos)
