import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from quotabias.band import F_TONE, Z0
from quotabias.noise import BOLTZMANN, T0, noise_factor, read_inoise
from quotabias.sparam import db20, read_two_port
from quotabias.spiceio import MeasureError, read_wrdata, spice_number, spice_params
from quotabias.twotone import available_amplitude, iip3_dbm, signed_im3_ratio, two_tone

F1 = 2.15e9
F2 = 2.155e9
BEAT_START = 10e-9
BEAT_STOP = 210e-9
FIT_BAND = (2.05e9, 2.25e9)

class ModelError(Exception):
    pass


# FIXTURE AROUND THE MACRO

@dataclass(frozen=True)
class Fixture:
    lg: float
    qg: float
    cpad: float
    ls1: float
    qs1: float
    lvss: float
    qvss: float


def read_fixture(path: str | os.PathLike) -> Fixture:
    """The board parts that the model sees, read from the fixture deck."""
    text = Path(path).read_text().lower()
    params = spice_params(text)

    def value(token: str) -> float:
        name = token.strip("{}")
        return spice_number(params[name] if name in params else token)

    def coil(instance: str) -> tuple[float, float]:
        found = re.search(rf"^{instance}\s+\S+\s+\S+\s+coil\s+l=(\S+)\s+q=(\S+)", text, re.M)
        if not found:
            raise ModelError(f"{path}: no coil {instance}")
        return value(found.group(1)), value(found.group(2))

    pad = re.search(r"^cpad\s+\S+\s+\S+\s+(\S+)", text, re.M)
    if not pad:
        raise ModelError(f"{path}: no Cpad")
    lg, qg = coil("xlg")
    ls1, qs1 = coil("xls1")
    lvss, qvss = coil("xlvss")
    return Fixture(lg, qg, spice_number(pad.group(1)), ls1, qs1, lvss, qvss)


def coil_admittance(w, l: float, q: float):
    """circuit/coil.sp with no shunt capacitance: the series loss is set at the tone."""
    return 1.0 / (1j * w * l + 2 * math.pi * F_TONE * l / q)


# MODEL EQUATIONS

@dataclass(frozen=True)
class Params:
    cpin: float
    rg: float
    cgs: float
    gm1: float
    gain: float
    f0: float
    q: float
    rout: float
    cout: float
    c3: float = 0.0
    en2: float = 0.0
    inu2: float = 0.0
    gcor: float = 0.0
    bcor: float = 0.0
    fnoise: float = F_TONE


_P1, _RFIN, _G, _LS, _VSS, _T, _O, _P2 = range(8)


def _node_voltages(p: Params, fixture: Fixture, f: float, port: int) -> np.ndarray:
    """Nodal solution of the model in the fixture, 1 V EMF behind Z0 at one port."""
    w = 2 * math.pi * f
    y = np.zeros((8, 8), dtype=complex)
    i = np.zeros(8, dtype=complex)

    def branch(a, b, admittance):
        y[a, a] += admittance
        if b is not None:
            y[b, b] += admittance
            y[a, b] -= admittance
            y[b, a] -= admittance

    def source(into, out_of, plus, minus, g):
        for row, sign in ((into, 1.0), (out_of, -1.0)):
            y[row, plus] -= sign * g
            y[row, minus] += sign * g

    branch(_P1, None, 1 / Z0)
    branch(_P2, None, 1 / Z0)
    i[_P1 if port == 1 else _P2] = 1 / Z0
    branch(_P1, _RFIN, coil_admittance(w, fixture.lg, fixture.qg))
    branch(_RFIN, _VSS, 1j * w * (fixture.cpad + p.cpin))
    branch(_LS, None, coil_admittance(w, fixture.ls1, fixture.qs1))
    branch(_VSS, None, coil_admittance(w, fixture.lvss, fixture.qvss))

    branch(_RFIN, _G, 1 / p.rg)
    branch(_G, _LS, 1j * w * p.cgs)
    source(_LS, _VSS, _G, _LS, p.gm1)

    wt = 2 * math.pi * p.f0
    source(_T, _VSS, _G, _LS, p.gain)
    branch(_T, _VSS, 1 + 1j * w * p.q / wt + wt * p.q / (1j * w))

    source(_O, _VSS, _T, _VSS, 1.0)
    branch(_O, _VSS, 1 / p.rout)
    branch(_O, _P2, 1j * w * p.cout)
    return np.linalg.solve(y, i)


def s_parameters(p: Params, fixture: Fixture, freqs) -> np.ndarray:
    """S-parameters of the model in the fixture, shape (len(freqs), 2, 2)."""
    s = np.empty((len(freqs), 2, 2), dtype=complex)
    for k, f in enumerate(freqs):
        fwd = _node_voltages(p, fixture, f, 1)
        rev = _node_voltages(p, fixture, f, 2)
        s[k] = [[2 * fwd[_P1] - 1, 2 * rev[_P1]], [2 * fwd[_P2], 2 * rev[_P2] - 1]]
    return s


def gate_per_emf(p: Params, fixture: Fixture, f: float) -> float:
    """Gate to LS voltage of the model per volt of source EMF."""
    v = _node_voltages(p, fixture, f, 1)
    return abs(v[_G] - v[_LS])


# FIT TO THE TRANSISTORS

_FREE = ["cpin", "rg", "cgs", "gm1", "gain", "f0", "q", "rout", "cout"]
_SIGNED = {"gain"}


def _pack(p: Params) -> np.ndarray:
    return np.array([getattr(p, n) if n in _SIGNED else math.log(getattr(p, n)) for n in _FREE])


def _unpack(x, base: Params) -> Params:
    return replace(base, **{n: (v if n in _SIGNED else math.exp(v)) for n, v in zip(_FREE, x)})


def _residuals(x, base, fixture, freqs, target) -> np.ndarray:
    s = s_parameters(_unpack(x, base), fixture, freqs)
    gain_error = db20(s[:, 1, 0]) - db20(target[:, 1, 0])
    phase_error = np.angle(s[:, 1, 0] / target[:, 1, 0])
    centre = np.argmin(np.abs(freqs - F_TONE))
    return np.concatenate([
        (s[:, 0, 0] - target[:, 0, 0]).view(float),
        (s[:, 1, 1] - target[:, 1, 1]).view(float),
        gain_error / 2, phase_error / 4, [5 * gain_error[centre]],
    ])


def fit_linear(freqs, target, fixture: Fixture, starts: int = 12, seed: int = 1) -> tuple[Params, float]:
    """Least-squares fit of the model's linear part to S11, S21 and S22. Returns the
    parameters and the rms residual. The starts are fixed-seed draws around a hand estimate."""
    freqs = np.asarray(freqs, dtype=float)
    target = np.asarray(target)
    if target.shape != (freqs.size, 2, 2) or freqs.size < 5:
        raise ModelError("the fit needs S-parameters at five frequencies or more")
    if not np.all(np.isfinite(target)):
        raise ModelError("the transistor S-parameters are not finite")
    centre = np.argmin(np.abs(freqs - F_TONE))
    hand = Params(cpin=30e-15, rg=10.0, cgs=300e-15, gm1=30e-3, gain=0.0, f0=F_TONE, q=3.0, rout=30.0, cout=8e-12)
    # The output current scale follows from S21 at the tone, with the sign that fits.
    unit = s_parameters(replace(hand, gain=1.0), fixture, [freqs[centre]])[0, 1, 0]
    scale = abs(target[centre, 1, 0] / unit)
    rng = np.random.default_rng(seed)
    best = None
    for start in range(starts):
        spread = np.zeros(len(_FREE)) if start == 0 else rng.normal(0.0, 0.5, len(_FREE))
        x0 = _pack(hand) + spread
        x0[_FREE.index("gain")] = scale * (1 if start % 2 == 0 else -1)
        x0[_FREE.index("f0")] = math.log(F_TONE) + (0 if start == 0 else rng.normal(0.0, 0.05))
        result = least_squares(_residuals, x0, args=(hand, fixture, freqs, target), max_nfev=400 * len(_FREE))
        if best is None or result.cost < best.cost:
            best = result
    fitted = _unpack(best.x, hand)
    rms = float(np.sqrt(2 * best.cost / best.fun.size))
    return fitted, rms


# NOISE PARAMETERS

@dataclass(frozen=True)
class NoiseParams:
    f_min: float
    rn: float
    y_opt: complex


def noise_parameters(z_source, factor) -> NoiseParams:
    """Fmin, Rn and Yopt from noise factors at four or more source impedances, by the linear
    least squares of F Gs = a1 Gs + a2 |Ys|^2 + a3 Bs + a4."""
    z_source = np.asarray(z_source, dtype=complex)
    factor = np.asarray(factor, dtype=float)
    if z_source.shape != factor.shape or z_source.size < 4:
        raise MeasureError("noise parameters need four source impedances or more")
    if not (np.all(np.isfinite(z_source)) and np.all(np.isfinite(factor))):
        raise MeasureError("a source impedance or noise factor is not finite")
    if np.any(z_source.real <= 0) or np.any(factor < 1):
        raise MeasureError("a source resistance is not positive or a noise factor is below 1")
    ys = 1 / z_source
    gs, bs = ys.real, ys.imag
    a = np.column_stack([gs, gs**2 + bs**2, bs, np.ones_like(gs)])
    (a1, rn, a3, a4), *_ = np.linalg.lstsq(a, factor * gs, rcond=None)
    if rn <= 0:
        raise MeasureError(f"the fit gives Rn = {rn:g} ohm, which is not positive")
    b_opt = -a3 / (2 * rn)
    g_opt_squared = a4 / rn - b_opt**2
    if g_opt_squared <= 0:
        raise MeasureError("the fit gives no positive Gopt")
    g_opt = math.sqrt(g_opt_squared)
    return NoiseParams(f_min=float(a1 + 2 * rn * g_opt), rn=float(rn), y_opt=complex(g_opt, b_opt))


def noise_factor_at(noise: NoiseParams, z_source) -> np.ndarray:
    ys = 1 / np.asarray(z_source, dtype=complex)
    return noise.f_min + noise.rn / ys.real * np.abs(ys - noise.y_opt) ** 2


def correlated_sources(noise: NoiseParams, t0: float = T0) -> dict[str, float]:
    """Noise voltage, uncorrelated current and correlation admittance for the same noise
    parameters: F = 1 + Gu/Gs + Rn/Gs |Ys + Ycor|^2."""
    g_cor = (noise.f_min - 1) / (2 * noise.rn) - noise.y_opt.real
    g_u = noise.rn * (noise.y_opt.real**2 - g_cor**2)
    if g_u < 0:
        raise MeasureError("the noise parameters give a negative uncorrelated current")
    four_kt = 4 * BOLTZMANN * t0
    return {"en2": four_kt * noise.rn, "inu2": four_kt * g_u, "gcor": g_cor, "bcor": -noise.y_opt.imag}


# RUNS

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


def _environment() -> dict[str, str]:
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in needed if name not in os.environ]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set")
    for name in needed[:2]:
        if not Path(os.environ[name]).is_file():
            raise ModelError(f"no such file {os.environ[name]}")
    if not Path(os.environ["SIGNOFF_DIR"]).is_dir():
        raise ModelError(f"no such folder {os.environ['SIGNOFF_DIR']}")
    return {name: os.environ[name] for name in needed}


def run_ngspice(deck: Path, where: Path) -> str:
    """Run a deck from benches/ in the run folder and return its output; fail on any error."""
    local = where / deck.name
    shutil.copyfile(deck, local)
    run = subprocess.run(["ngspice", "-b", local.name], capture_output=True, text=True, cwd=where)
    output = run.stdout + run.stderr
    (where / f"{deck.stem}.log").write_text(output)
    failed = [line for line in output.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()]
    if run.returncode != 0 or failed:
        raise ModelError(f"ngspice failed on {deck.name}: {failed[:3] or run.returncode}")
    return output


def tone_power_dbm(sources: Path) -> float:
    found = re.search(r"tone_emf=(\S+)", sources.read_text())
    if not found:
        raise ModelError(f"{sources} sets no tone_emf")
    emf = spice_number(found.group(1))
    return 10 * math.log10(emf**2 / (8 * Z0) / 1e-3)


@dataclass(frozen=True)
class Noise:
    nf_fixture_db: float
    pad_impedance: np.ndarray
    pad_factor: np.ndarray


def read_noise(where: Path, output: str) -> Noise:
    """What benches/model_noise.ctl leaves in the run folder and prints."""
    freq, inoise = read_inoise(where / "noise_fixture.txt")
    if freq.size != 1:
        raise ModelError("the fixture noise run has not exactly one point")
    points = [line.split() for line in output.splitlines() if line.startswith("pad_point")]
    if len(points) != 5 or any(len(point) != 5 for point in points):
        raise ModelError("the pad noise runs did not print five points")
    try:
        r, l, v = (np.array([float(point[k]) for point in points]) for k in (2, 3, 4))
    except ValueError as bad:
        raise ModelError(f"unreadable pad noise point: {bad}")
    return Noise(nf_fixture_db=float(10 * np.log10(noise_factor(inoise)[0])),
                 pad_impedance=r + 2j * math.pi * F_TONE * l, pad_factor=noise_factor(v, r))


@dataclass(frozen=True)
class Runs:
    freqs: np.ndarray
    network: np.ndarray
    noise: Noise
    tones: object


def read_runs(where: Path, output: str) -> Runs:
    network = read_two_port(where / "fit_fwd.txt", where / "fit_rev.txt")
    time, data = read_wrdata(where / "two_tone.txt", ["v(p2)"], scale_name="time")
    tones = two_tone(time, data["v(p2)"], F1, F2, BEAT_START, BEAT_STOP)
    return Runs(freqs=network.f, network=network.s, noise=read_noise(where, output), tones=tones)


def model_card(p: Params) -> str:
    values = " ".join(f"{name}={value:.9g}" for name, value in asdict(p).items())
    return f".model lna_fit lna_model {values}\n"


def fit_signal(transistors: Runs, fixture: Fixture) -> tuple[Params, float]:
    band = (transistors.freqs >= FIT_BAND[0] * (1 - 1e-9)) & (transistors.freqs <= FIT_BAND[1] * (1 + 1e-9))
    return fit_linear(transistors.freqs[band], transistors.network[band], fixture)


def fit_cubic(p: Params, target, p_tone_dbm: float, fixture: Fixture, where: Path, root: Path,
              rounds: int = 4, tolerance_db: float = 0.02) -> tuple[Params, Runs]:
    """The signed cubic that gives the transistors' IIP3 in the model's own two-tone run.
    The first guess takes the gate swing of one tone from the linear model and the IM3 over
    the compressed fundamental, r = (3/4) c3 Vg^2 / (1 + (9/4) c3 Vg^2). Later rounds scale
    c3 by what the model's IIP3 still misses."""
    gate = available_amplitude(p_tone_dbm) * (gate_per_emf(p, fixture, F1) + gate_per_emf(p, fixture, F2)) / 2
    ratio = signed_im3_ratio(target)
    wanted = iip3_dbm(p_tone_dbm, target)
    c3 = ratio / (0.75 - 2.25 * ratio) / gate**2
    for _ in range(rounds):
        trial = replace(p, c3=c3)
        (where / "lna_fit.mod").write_text(model_card(trial))
        model = read_runs(where, run_ngspice(root / "benches/model_check.sp", where))
        miss = wanted - iip3_dbm(p_tone_dbm, model.tones)
        if abs(miss) <= tolerance_db:
            break
        c3 *= 10 ** (-miss / 10)
    return trial, model


def with_noise(p: Params, noise: NoiseParams, fixture: Fixture) -> Params:
    """The model's noise sources for noise parameters at the pad. Cpad sits in front of
    them, so it leaves the correlation admittance."""
    sources = correlated_sources(noise)
    sources["bcor"] -= 2 * math.pi * F_TONE * fixture.cpad
    return replace(p, fnoise=F_TONE, **sources)


def fit_noise(p: Params, target: Noise, fixture: Fixture, where: Path, root: Path,
              rounds: int = 4, tolerance_db: float = 0.01) -> tuple[Params, NoiseParams, float]:
    """Noise sources whose pad noise matches the transistors'. The model's currents return
    through the VSS bondwire, so the first guess is off by a little. Each round moves the
    guess by what the model's noise parameters still miss."""
    wanted = noise_parameters(target.pad_impedance, target.pad_factor)
    guess = wanted
    for _ in range(rounds):
        trial = with_noise(p, guess, fixture)
        (where / "lna_fit.mod").write_text(model_card(trial))
        got = read_noise(where, run_ngspice(root / "benches/model_noise.sp", where))
        error = float(np.max(np.abs(10 * np.log10(got.pad_factor / target.pad_factor))))
        if error <= tolerance_db:
            break
        seen = noise_parameters(got.pad_impedance, got.pad_factor)
        guess = NoiseParams(f_min=guess.f_min + wanted.f_min - seen.f_min, rn=guess.rn + wanted.rn - seen.rn,
                            y_opt=guess.y_opt + wanted.y_opt - seen.y_opt)
    return trial, wanted, error


def s21_at_tone(freqs, network) -> float:
    hit = np.flatnonzero(np.abs(freqs - F_TONE) <= 1e-9 * F_TONE)
    if hit.size != 1:
        raise ModelError("the S-parameter grid has no point at the tone")
    return float(db20(network[hit[0], 1, 0]))


def compile_model(root: Path, where: Path) -> None:
    build = subprocess.run(["openvaf", str(root / "model/lna.va"), "-o", str(where / "lna.osdi")],
                           capture_output=True, text=True)
    (where / "openvaf.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not (where / "lna.osdi").is_file():
        raise ModelError(f"openvaf failed: {build.stderr[-300:]}")


def prepare(root: Path, env: dict[str, str]) -> Path:
    where = Path(env["SIGNOFF_DIR"])
    for name, target in (("header.spice", env["SIGNOFF_HEADER"]), ("netlist.spice", env["SIGNOFF_NETLIST"])):
        if (where / name).resolve() != Path(target).resolve():
            shutil.copyfile(target, where / name)
    (where / ".spiceinit").write_text(SPICEINIT.format(root=root))
    (where / "corner.spice").write_text(f".temp {env['SIGNOFF_TEMP']}\n.param vdd={env['SIGNOFF_VDD']}\n")
    return where


@dataclass(frozen=True)
class Fit:
    code: int
    p_tone_dbm: float
    rms: float
    params: Params
    noise: NoiseParams
    transistors: Runs
    model: Runs


def fit_corner(root: Path, where: Path, transistor_deck: str = "benches/model_transistors.sp") -> tuple[Fit, str]:
    """Run the transistors at the trimmed code and fit the model to them. Returns the fit and
    the transistor run's output."""
    fixture = read_fixture(root / "benches/fixture.sp")
    p_tone = tone_power_dbm(root / "benches/model_sources.sp")
    compile_model(root, where)
    output = run_ngspice(root / transistor_deck, where)
    code = re.findall(r"^code = (\d+)", output, re.M)
    if len(code) != 1:
        raise ModelError("the trim search printed no single code")
    transistors = read_runs(where, output)
    signal, rms = fit_signal(transistors, fixture)
    noisy, noise, _ = fit_noise(signal, transistors.noise, fixture, where, root)
    params, model = fit_cubic(noisy, transistors.tones, p_tone, fixture, where, root)
    return Fit(code=int(code[0]), p_tone_dbm=p_tone, rms=rms, params=params, noise=noise,
               transistors=transistors, model=model), output


def main() -> int:
    root = Path.cwd()
    try:
        where = prepare(root, _environment())
        fit, _ = fit_corner(root, where)
        transistors, model, params, noise, rms = fit.transistors, fit.model, fit.params, fit.noise, fit.rms
        p_tone = fit.p_tone_dbm
        s21_transistors = s21_at_tone(transistors.freqs, transistors.network)
        s21_model = s21_at_tone(model.freqs, model.network)
        iip3_transistors = iip3_dbm(p_tone, transistors.tones)
        iip3_model = iip3_dbm(p_tone, model.tones)
    except (ModelError, MeasureError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    pad_error = np.max(np.abs(10 * np.log10(model.noise.pad_factor / transistors.noise.pad_factor)))
    z_opt = 1 / noise.y_opt
    gamma_opt = (z_opt - Z0) / (z_opt + Z0)
    figures = [
        ("code", fit.code),
        ("s21_error_db", abs(s21_model - s21_transistors)),
        ("iip3_dbm", iip3_model),
        ("transistor_s21_db", s21_transistors),
        ("model_s21_db", s21_model),
        ("transistor_iip3_dbm", iip3_transistors),
        ("im3_sign", math.copysign(1, params.c3)),
        ("transistor_nf_db", transistors.noise.nf_fixture_db),
        ("model_nf_db", model.noise.nf_fixture_db),
        ("model_pad_nf_error_db", pad_error),
        ("nf_min_db", 10 * math.log10(noise.f_min)),
        ("rn_ohm", noise.rn),
        ("gamma_opt_mag", abs(gamma_opt)),
        ("gamma_opt_deg", math.degrees(np.angle(gamma_opt))),
        ("fit_rms", rms),
        ("fit_cpin_ff", params.cpin * 1e15),
        ("fit_rg_ohm", params.rg),
        ("fit_cgs_ff", params.cgs * 1e15),
        ("fit_gm1_ms", params.gm1 * 1e3),
        ("fit_gain_ms", params.gain * 1e3),
        ("fit_f0_ghz", params.f0 * 1e-9),
        ("fit_q", params.q),
        ("fit_rout_ohm", params.rout),
        ("fit_cout_pf", params.cout * 1e12),
        ("fit_c3_per_v2", params.c3),
        ("fit_en_nv", math.sqrt(params.en2) * 1e9),
        ("fit_inu_pa", math.sqrt(params.inu2) * 1e12),
        ("fit_gcor_ms", params.gcor * 1e3),
        ("fit_bcor_ms", params.bcor * 1e3),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
