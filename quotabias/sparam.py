import os
from typing import Sequence

import numpy as np
import skrf

from quotabias.band import (
    F_RTOL,
    F_TONE,
    LOW_BAND,
    MATCH_BAND,
    STABILITY_BAND,
    Z0,
    Worst,
    band_points,
    band_values,
    interp_at,
    pick_worst,
)
from quotabias.spiceio import MeasureError, read_wrdata


def db20(x) -> np.ndarray:
    return 20.0 * np.log10(np.abs(x))


def read_ports(path: str | os.PathLike) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequency, v(p1) and v(p2) (complex) of one AC sweep file."""
    f, vec = read_wrdata(path, ["v(p1)", "v(p2)"], scale_name="frequency")
    for name in ("v(p1)", "v(p2)"):
        if not np.iscomplexobj(vec[name]):
            raise MeasureError(f"{os.fspath(path)}: {name} is real; an AC sweep writes it as two columns")
    return f, vec["v(p1)"], vec["v(p2)"]


def network_from_voltages(f, fwd_p1, fwd_p2, rev_p1, rev_p2) -> skrf.Network:
    """Two-port from the port voltages of the forward and reverse sweeps.

    Each port is a 1 V EMF behind Z0, so the incident wave at the driven
    port is 1/2 and S11 = 2 v(p1) - 1, S21 = 2 v(p2) (forward drive);
    S12 = 2 v(p1), S22 = 2 v(p2) - 1 (reverse drive).
    """
    f = np.asarray(f, dtype=float)
    s = np.empty((f.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2.0 * np.asarray(fwd_p1) - 1.0
    s[:, 1, 0] = 2.0 * np.asarray(fwd_p2)
    s[:, 0, 1] = 2.0 * np.asarray(rev_p1)
    s[:, 1, 1] = 2.0 * np.asarray(rev_p2) - 1.0
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=Z0)


def read_two_port(fwd_path: str | os.PathLike, rev_path: str | os.PathLike) -> skrf.Network:
    f_fwd, fwd_p1, fwd_p2 = read_ports(fwd_path)
    f_rev, rev_p1, rev_p2 = read_ports(rev_path)
    if f_fwd.shape != f_rev.shape or not np.allclose(f_fwd, f_rev, rtol=F_RTOL, atol=0.0):
        raise MeasureError(
            f"{os.fspath(fwd_path)} and {os.fspath(rev_path)} have different frequency grids"
        )
    return network_from_voltages(f_fwd, fwd_p1, fwd_p2, rev_p1, rev_p2)


def read_forward_s21(path: str | os.PathLike) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and S21 = 2 v(p2) of a forward sweep alone."""
    f, _, v2 = read_ports(path)
    return f, 2.0 * v2


def s21_db(net: skrf.Network, f0: float = F_TONE) -> float:
    return float(db20(interp_at(net.f, net.s[:, 1, 0], f0)))


def forward_s21_db(f, s21, f0: float = F_TONE) -> float:
    return float(db20(interp_at(f, s21, f0)))


def s11_max_db(net: skrf.Network, f_lo: float = MATCH_BAND[0], f_hi: float = MATCH_BAND[1]) -> Worst:
    fb, s11 = band_values(net.f, net.s[:, 0, 0], f_lo, f_hi)
    return pick_worst(fb, db20(s11), largest=True)


def rollett_k(net: skrf.Network) -> np.ndarray:
    """Rollett K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|) at each frequency.

    skrf's stability property is exactly this, and inf where S12 S21 is zero.
    """
    return np.asarray(net.stability, dtype=float)


def delta_mag(net: skrf.Network) -> np.ndarray:
    s = net.s
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def band_network(net: skrf.Network, f_lo: float, f_hi: float) -> skrf.Network:
    """net over [f_lo, f_hi]: its grid points there plus interpolated band ends."""
    f = net.f
    inside, ends = band_points(f, f_lo, f_hi)
    parts = [net.s[inside]]
    for fe in ends:
        parts.append(np.array([[[interp_at(f, net.s[:, i, j], fe) for j in range(2)] for i in range(2)]]))
    fb = np.concatenate([f[inside], ends])
    sb = np.concatenate(parts, axis=0)
    order = np.argsort(fb, kind="stable")
    return skrf.Network(frequency=skrf.Frequency.from_f(fb[order], unit="Hz"), s=sb[order], z0=Z0)


def k_min(net: skrf.Network, f_lo: float = STABILITY_BAND[0], f_hi: float = STABILITY_BAND[1]) -> Worst:
    band = band_network(net, f_lo, f_hi)
    return pick_worst(band.f, rollett_k(band), largest=False)


def delta_max(net: skrf.Network, f_lo: float = STABILITY_BAND[0], f_hi: float = STABILITY_BAND[1]) -> Worst:
    band = band_network(net, f_lo, f_hi)
    return pick_worst(band.f, delta_mag(band), largest=True)


def _over_codes(nets, least, largest) -> tuple[Worst, Worst]:
    """The least of one figure and the largest of another over codes (code = index in nets).

    On a tie the lowest code and frequency win.
    """
    if not nets:
        raise MeasureError("no code to judge")
    worst_low: Worst | None = None
    worst_high: Worst | None = None
    for code, net in enumerate(nets):
        low = least(net)
        high = largest(net)
        if worst_low is None or low.value < worst_low.value:
            worst_low = Worst(low.value, low.freq, code)
        if worst_high is None or high.value > worst_high.value:
            worst_high = Worst(high.value, high.freq, code)
    return worst_low, worst_high


def stability_over_codes(
    nets: Sequence[skrf.Network],
    f_lo: float = STABILITY_BAND[0],
    f_hi: float = STABILITY_BAND[1],
) -> tuple[Worst, Worst]:
    """Least K and largest |Delta| over the band and over codes."""
    return _over_codes(nets, lambda net: k_min(net, f_lo, f_hi), lambda net: delta_max(net, f_lo, f_hi))


def s11_mag_max(net: skrf.Network, f_lo: float = LOW_BAND[0], f_hi: float = LOW_BAND[1]) -> Worst:
    """Largest |S11| (linear) over the band; above 1 the input returns more than it takes."""
    fb, s11 = band_values(net.f, net.s[:, 0, 0], f_lo, f_hi)
    return pick_worst(fb, np.abs(s11), largest=True)


def input_over_codes(
    nets: Sequence[skrf.Network],
    f_lo: float = LOW_BAND[0],
    f_hi: float = LOW_BAND[1],
) -> tuple[Worst, Worst]:
    """Least K and largest |S11| over the band and over codes."""
    return _over_codes(nets, lambda net: k_min(net, f_lo, f_hi), lambda net: s11_mag_max(net, f_lo, f_hi))
