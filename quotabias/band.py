from typing import NamedTuple

import numpy as np

from quotabias.spiceio import MeasureError

Z0 = 50.0
F_TONE = 2.15e9
MATCH_BAND = (2.1e9, 2.2e9)
STABILITY_BAND = (0.1e9, 20e9)
LOW_BAND = (10e6, 100e6)

# Relative slack on frequency comparisons: wrdata prints 9 significant digits.
F_RTOL = 1e-8


class Worst(NamedTuple):
    value: float
    freq: float
    code: int | None = None


def interp_at(f, x, f0: float):
    """Value of x at f0, linear in the complex plane between grid points."""
    f = np.asarray(f, dtype=float)
    x = np.asarray(x)
    tol = F_RTOL * abs(f0)
    if f0 < f[0] - tol or f0 > f[-1] + tol:
        raise MeasureError(f"{f0:g} Hz is outside the grid {f[0]:g} to {f[-1]:g} Hz")
    hit = np.flatnonzero(np.abs(f - f0) <= tol)
    if hit.size:
        return x[hit[0]]
    k = int(np.searchsorted(f, f0)) - 1
    w = (f0 - f[k]) / (f[k + 1] - f[k])
    return (1.0 - w) * x[k] + w * x[k + 1]


def band_points(f, f_lo: float, f_hi: float) -> tuple[np.ndarray, np.ndarray]:
    """Indices of the grid inside [f_lo, f_hi] and the band ends that fall between grid points.

    Fails when the grid does not reach both ends of the band.
    """
    f = np.asarray(f, dtype=float)
    if not f_lo < f_hi:
        raise MeasureError(f"empty band {f_lo:g} to {f_hi:g} Hz")
    if f.size == 0 or f[0] > f_lo * (1 + F_RTOL) or f[-1] < f_hi * (1 - F_RTOL):
        lo, hi = (f[0], f[-1]) if f.size else (float("nan"), float("nan"))
        raise MeasureError(f"grid {lo:g} to {hi:g} Hz does not cover the band {f_lo:g} to {f_hi:g} Hz")
    inside = np.flatnonzero((f >= f_lo * (1 - F_RTOL)) & (f <= f_hi * (1 + F_RTOL)))
    ends = [fe for fe in (f_lo, f_hi) if not np.any(np.abs(f - fe) <= F_RTOL * fe)]
    return inside, np.asarray(ends, dtype=float)


def band_values(f, x, f_lo: float, f_hi: float) -> tuple[np.ndarray, np.ndarray]:
    """Frequencies and values of x over the band: grid points inside it plus
    interpolated band ends that are not grid points."""
    f = np.asarray(f, dtype=float)
    x = np.asarray(x)
    inside, ends = band_points(f, f_lo, f_hi)
    fb = np.concatenate([f[inside], ends])
    xb = np.concatenate([x[inside], [interp_at(f, x, fe) for fe in ends]]) if ends.size else x[inside]
    order = np.argsort(fb, kind="stable")
    return fb[order], xb[order]


def pick_worst(freqs, values, largest: bool) -> Worst:
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no point in the band")
    if np.any(np.isnan(values)):
        raise MeasureError("a value in the band is not a number")
    k = int(np.argmax(values) if largest else np.argmin(values))
    return Worst(float(values[k]), float(freqs[k]))
