import os

import numpy as np

from quotabias.band import MATCH_BAND, Worst, band_values, pick_worst
from quotabias.spiceio import MeasureError, read_wrdata

BOLTZMANN = 1.380649e-23
T0 = 290.0
R_SOURCE = 50.0


def read_inoise(path: str | os.PathLike) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and inoise_spectrum (V/sqrt(Hz)) of an ngspice noise file."""
    f, vec = read_wrdata(path, ["inoise_spectrum"], scale_name="frequency")
    inoise = vec["inoise_spectrum"]
    if np.iscomplexobj(inoise):
        raise MeasureError(f"{os.fspath(path)}: inoise_spectrum is complex; a noise spectrum is real")
    if np.any(inoise < 0):
        raise MeasureError(f"{os.fspath(path)}: inoise_spectrum has a negative value")
    return f, inoise


def noise_factor(inoise, r_source: float = R_SOURCE, t0: float = T0) -> np.ndarray:
    """F from the input-referred noise density, the source resistor being at t0.

    inoise^2 is all the noise referred to the source EMF; the source
    resistor's own share is 4 k t0 r_source.
    """
    inoise = np.asarray(inoise, dtype=float)
    return inoise**2 / (4.0 * BOLTZMANN * t0 * r_source)


def nf_db(inoise, r_source: float = R_SOURCE, t0: float = T0) -> np.ndarray:
    return 10.0 * np.log10(noise_factor(inoise, r_source, t0))


def nf_max_db(f, inoise, f_lo: float = MATCH_BAND[0], f_hi: float = MATCH_BAND[1]) -> Worst:
    """Largest noise figure over [f_lo, f_hi]; band ends off the grid are
    interpolated linearly in F."""
    fb, fac = band_values(f, noise_factor(inoise), f_lo, f_hi)
    return pick_worst(fb, 10.0 * np.log10(fac), largest=True)
