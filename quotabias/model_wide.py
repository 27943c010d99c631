import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from quotabias.band import F_TONE, Z0
from quotabias.model import (BEAT_START, BEAT_STOP, F1, F2, ModelError, _environment, fit_corner, prepare,
                             run_ngspice)
from quotabias.noise import nf_db, read_inoise
from quotabias.sparam import db20, read_two_port
from quotabias.spiceio import MeasureError, read_wrdata
from quotabias.twotone import iip3_dbm, two_tone

# WHERE THE MODEL AND THE TRANSISTORS PART
# S21 by the model_s21 row's limit; the matches by their distance on the Smith chart, since a
# dB difference blows up near a match notch; NF by what a designer reads off a plot.
S21_PART_DB = 0.5
MATCH_PART = 0.1
NF_PART_DB = 0.2
TONE_FILES = {-40.0: "tone_m40.txt", -35.0: "tone_m35.txt", -25.0: "tone_m25.txt", -20.0: "tone_m20.txt"}


@dataclass(frozen=True)
class Wide:
    freqs: np.ndarray
    network: np.ndarray
    nf_freqs: np.ndarray
    nf_db: np.ndarray
    tones: dict


def held_band(freqs, error, limit: float, centre: float = F_TONE) -> tuple[float, float]:
    """The unbroken span of freqs around centre over which |error| stays within limit."""
    freqs = np.asarray(freqs, dtype=float)
    error = np.asarray(error, dtype=float)
    if freqs.size < 2 or freqs.shape != error.shape or not np.all(np.diff(freqs) > 0):
        raise ModelError("a held band needs two or more rising frequencies and one error each")
    if not np.all(np.isfinite(error)):
        raise ModelError("an error is not finite")
    start = int(np.argmin(np.abs(freqs - centre)))
    if abs(error[start]) > limit:
        raise ModelError(f"the model is {error[start]:.3g} apart already at {freqs[start]:.4g} Hz")
    low = high = start
    while low > 0 and abs(error[low - 1]) <= limit:
        low -= 1
    while high < freqs.size - 1 and abs(error[high + 1]) <= limit:
        high += 1
    return float(freqs[low]), float(freqs[high])


def tone_powers_dbm(tones) -> tuple[float, float]:
    """Mean output power of the two fundamentals and the larger IM3 product, into 50 ohm."""
    def dbm(phasor):
        return 10 * math.log10(abs(phasor) ** 2 / (2 * Z0) / 1e-3)
    fund = 10 * math.log10((10 ** (dbm(tones.fund_low) / 10) + 10 ** (dbm(tones.fund_high) / 10)) / 2)
    return fund, max(dbm(tones.im3_low), dbm(tones.im3_high))


def read_wide(where: Path, at_30) -> Wide:
    network = read_two_port(where / "wide_fwd.txt", where / "wide_rev.txt")
    nf_freqs, inoise = read_inoise(where / "wide_noise.txt")
    tones = {-30.0: at_30}
    for power, name in TONE_FILES.items():
        time, data = read_wrdata(where / name, ["v(p2)"], scale_name="time")
        tones[power] = two_tone(time, data["v(p2)"], F1, F2, BEAT_START, BEAT_STOP)
    return Wide(freqs=network.f, network=network.s, nf_freqs=nf_freqs, nf_db=nf_db(inoise), tones=tones)


def compare(transistors: Wide, model: Wide) -> list[tuple[str, float]]:
    if transistors.freqs.shape != model.freqs.shape or not np.allclose(transistors.freqs, model.freqs):
        raise ModelError("the model's S-parameter grid is not the transistors'")
    if transistors.nf_freqs.shape != model.nf_freqs.shape or not np.allclose(transistors.nf_freqs, model.nf_freqs):
        raise ModelError("the model's noise grid is not the transistors'")
    f = transistors.freqs
    s21_error = db20(model.network[:, 1, 0]) - db20(transistors.network[:, 1, 0])
    nf_error = model.nf_db - transistors.nf_db
    out = [("s21_error_max_db", float(np.max(np.abs(s21_error))))]
    for name, error, limit in (("s21", s21_error, S21_PART_DB),
                               ("s11", np.abs(model.network[:, 0, 0] - transistors.network[:, 0, 0]), MATCH_PART),
                               ("s22", np.abs(model.network[:, 1, 1] - transistors.network[:, 1, 1]), MATCH_PART)):
        low, high = held_band(f, error, limit)
        out += [(f"{name}_hold_low_ghz", low * 1e-9), (f"{name}_hold_high_ghz", high * 1e-9)]
    low, high = held_band(transistors.nf_freqs, nf_error, NF_PART_DB)
    out += [("nf_error_max_db", float(np.max(np.abs(nf_error)))),
            ("nf_hold_low_ghz", low * 1e-9), ("nf_hold_high_ghz", high * 1e-9)]
    for power in sorted(transistors.tones):
        tag = f"m{-power:.0f}"
        for source, wide in (("transistor", transistors), ("model", model)):
            fund, im3 = tone_powers_dbm(wide.tones[power])
            out += [(f"fund_{source}_dbm_{tag}", fund), (f"im3_{source}_dbm_{tag}", im3),
                    (f"iip3_{source}_dbm_{tag}", iip3_dbm(power, wide.tones[power]))]
    return out


def main() -> int:
    root = Path.cwd()
    try:
        where = prepare(root, _environment())
        fit, _ = fit_corner(root, where, "benches/model_wide_transistors.sp")
        transistors = read_wide(where, fit.transistors.tones)
        run_ngspice(root / "benches/model_wide_check.sp", where)
        model = read_wide(where, fit.model.tones)
        figures = [("code", fit.code)] + compare(transistors, model)
    except (ModelError, MeasureError, OSError) as failure:
        print(f"model_wide: {failure}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
