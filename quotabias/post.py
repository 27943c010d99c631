import math
import os
import sys
import warnings
from pathlib import Path
from typing import Callable

from quotabias.spiceio import MeasureError

N_CODES = 16


class PostError(Exception):
    pass


def _signoff_dir() -> Path:
    where = os.environ.get("SIGNOFF_DIR")
    if not where:
        raise PostError("SIGNOFF_DIR is not set")
    path = Path(where)
    if not path.is_dir():
        raise PostError(f"SIGNOFF_DIR names no folder: {where}")
    return path


def _figure(name: str, value: float) -> str:
    if not math.isfinite(value):
        raise PostError(f"figure {name} is not finite ({value})")
    return f"{name} = {value:.6g}"


def _ghz(f: float) -> str:
    return f"{f / 1e9:.4g} GHz"


def _mhz(f: float) -> str:
    return f"{f / 1e6:.4g} MHz"


def post_sparam(where: Path) -> list[str]:
    # Each bench imports what it needs: skrf alone takes seconds to load.
    from quotabias import sparam

    net = sparam.read_two_port(where / "sp_fwd.txt", where / "sp_rev.txt")
    f_u, s21_u = sparam.read_forward_s21(where / "untrimmed_fwd.txt")
    return [
        _figure("s21_db", sparam.s21_db(net)),
        _figure("s11_max_db", sparam.s11_max_db(net).value),
        _figure("s21_untrimmed_db", sparam.forward_s21_db(f_u, s21_u)),
    ]


def _code_pairs(where: Path, lead: str) -> list[tuple[Path, Path]]:
    pairs = [(where / f"{lead}_fwd_{c:02d}.txt", where / f"{lead}_rev_{c:02d}.txt") for c in range(N_CODES)]
    missing = [p.name for pair in pairs for p in pair if not p.is_file()]
    if missing:
        raise PostError(f"missing stability file(s): {', '.join(missing)}")
    return pairs


def post_stability(where: Path) -> list[str]:
    """K and |Delta| from 0.1 to 20 GHz, then K and |S11| from 10 to 100 MHz, where the bias
    loops cross over and the input is nearly open."""
    from quotabias import sparam

    nets = [sparam.read_two_port(fwd, rev) for fwd, rev in _code_pairs(where, "stab")]
    low = [sparam.read_two_port(fwd, rev) for fwd, rev in _code_pairs(where, "stab_low")]
    wk, wd = sparam.stability_over_codes(nets)
    lk, ls = sparam.input_over_codes(low)
    return [
        _figure("k_min", wk.value),
        _figure("delta_max", wd.value),
        _figure("k_low_min", lk.value),
        _figure("s11_low_max", ls.value),
        f"least K is at code {wk.code:02d} and {_ghz(wk.freq)}; "
        f"largest |Delta| is at code {wd.code:02d} and {_ghz(wd.freq)}",
        f"below 0.1 GHz, least K is at code {lk.code:02d} and {_mhz(lk.freq)}; "
        f"largest |S11| is at code {ls.code:02d} and {_mhz(ls.freq)}",
    ]


def post_noise(where: Path) -> list[str]:
    from quotabias import noise

    f, inoise = noise.read_inoise(where / "noise.txt")
    return [_figure("nf_max_db", noise.nf_max_db(f, inoise).value)]


def post_p1db(where: Path) -> list[str]:
    from quotabias import compression

    t, v_emf, v_out = compression.read_p1db(where / "p1db.txt")
    return [_figure("ip1db_dbm", compression.input_p1db_dbm(t, v_emf, v_out))]


def post_operating_point(where: Path) -> list[str]:
    """The supply figures are the deck's own. ngspice falls back to a transient operating point
    without failing when Newton, gmin and source stepping all fail, so the log is read for it."""
    log = (where / "run.log").read_text(errors="replace").lower()
    if "simulation executed from .control section" not in log:
        raise PostError("run.log does not show a finished ngspice run")
    if "transient op" in log:
        raise PostError("the operating point fell back to a transient one")
    return ["operating point found without the transient fallback"]


def post_curves(where: Path) -> list[str]:
    """S21, S11 and NF at each point of the forward and noise sweeps, named by the frequency in MHz."""
    import numpy as np

    from quotabias import noise, sparam
    from quotabias.band import F_RTOL

    f, v1, v2 = sparam.read_ports(where / "curves_fwd.txt")
    f_noise, inoise = noise.read_inoise(where / "curves_noise.txt")
    if f.shape != f_noise.shape or not np.allclose(f, f_noise, rtol=F_RTOL, atol=0.0):
        raise PostError("curves_fwd.txt and curves_noise.txt have different frequency grids")
    mhz = np.round(f / 1e6)
    if np.any(np.abs(f - mhz * 1e6) > F_RTOL * f) or len(set(mhz)) != len(mhz):
        raise PostError("the sweep points are not whole and distinct MHz")
    s21 = sparam.db20(2.0 * v2)
    s11 = sparam.db20(2.0 * v1 - 1.0)
    nf = noise.nf_db(inoise)
    lines = []
    for point, a, b, c in zip(mhz.astype(int), s21, s11, nf):
        lines += [_figure(f"s21_db_{point}", a), _figure(f"s11_db_{point}", b), _figure(f"nf_db_{point}", c)]
    return lines


def post_settle(where: Path) -> list[str]:
    """Time after the code step at 20 ns until the tone gain stays within 0.1 dB of its end value."""
    from quotabias import compression
    from quotabias.band import F_TONE
    from quotabias.spiceio import read_wrdata

    time, data = read_wrdata(where / "settle.txt", ["v(gen1)", "v(p2)"], scale_name="time")
    window = 20e-9
    starts = [20e-9 + window * k for k in range(int((time[-1] - 20e-9) / window))]
    gains = []
    for start in starts:
        source = compression.tone_amplitude(time, data["v(gen1)"], F_TONE, start, start + window)
        output = compression.tone_amplitude(time, data["v(p2)"], F_TONE, start, start + window)
        gains.append(20 * math.log10(2 * output / source))
    if len(gains) < 10:
        raise PostError("settle.txt is too short for the settling figure")
    final = gains[-1]
    outside = [start for start, gain in zip(starts, gains) if abs(gain - final) > 0.1]
    settled = (outside[-1] + window - 20e-9) if outside else 0.0
    return [_figure("settle_ns", settled * 1e9), _figure("final_gain_db", final)]


def post_shares(where: Path) -> list[str]:
    """Share of the output noise power of each device, from the integrated noise plot."""
    totals = {}
    for line in (where / "noise_shares.txt").read_text().splitlines():
        name, sep, value = line.partition("=")
        name = name.strip()
        if sep and name.startswith("onoise_total") and not name.endswith(("_thermal", "_1overf")):
            totals[name] = float(value)
    total = totals.pop("onoise_total", None)
    if not total or not math.isfinite(total):
        raise PostError("no onoise_total in noise_shares.txt")
    devices = {}
    for name, value in totals.items():
        device = name.removeprefix("onoise_total").lstrip("._")
        if device.endswith((".id", ".rs", ".rd", ".1overf")):  # parts of a MOSFET's total
            continue
        devices[device] = value**2 / total**2 * 100
    return [f"{share:6.2f} percent from {device}" for device, share in sorted(devices.items(), key=lambda item: -item[1])
            if share >= 0.5]


BENCHES: dict[str, Callable[[Path], list[str]]] = {
    "sparam": post_sparam,
    "stability": post_stability,
    "noise": post_noise,
    "p1db": post_p1db,
    "power": post_operating_point,
    "sweep": post_operating_point,
    "curves": post_curves,
    "shares": post_shares,
    "settle": post_settle,
}


def _say_error(text: str) -> None:
    # Any "name = number" line counts as a figure, so no message may carry " = ".
    print("quotabias.post: error: " + text.replace(" = ", " is ").replace("=", ":"), file=sys.stderr)


def _show_warning(message, category, filename, lineno, file=None, line=None) -> None:
    text = f"{category.__name__}: {message}".replace(" = ", " is ").replace("=", ":")
    print("quotabias.post: warning: " + text, file=sys.stderr)


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    warnings.showwarning = _show_warning
    if len(args) != 1 or args[0] not in BENCHES:
        _say_error(f"usage: python3 -m quotabias.post BENCH, BENCH one of {', '.join(BENCHES)}")
        return 2
    try:
        lines = BENCHES[args[0]](_signoff_dir())
    except (PostError, MeasureError, OSError) as exc:
        _say_error(f"{args[0]}: {exc}")
        return 1
    except Exception as exc:  # a traceback would print source lines such as "x = ..."
        _say_error(f"{args[0]}: unexpected {type(exc).__name__}: {exc}")
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
