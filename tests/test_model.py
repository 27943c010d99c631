import math
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from quotabias import model
from quotabias.noise import BOLTZMANN, T0
from quotabias.sparam import db20
from quotabias.spiceio import MeasureError, spice_number

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = model.Fixture(lg=8e-9, qg=40, cpad=100e-15, ls1=1.5e-9, qs1=30, lvss=0.5e-9, qvss=30)
KNOWN = model.Params(cpin=40e-15, rg=6.0, cgs=350e-15, gm1=35e-3, gain=0.08, f0=2.1e9, q=2.0, rout=32.0, cout=6e-12)
SOURCES = np.array([50 + 108j, 25 + 108j, 100 + 108j, 50 + 54j, 50 + 162j])


# NUMBERS AND FIXTURE

@pytest.mark.parametrize("text, value", [("100f", 100e-15), ("1.5n", 1.5e-9), ("20m", 0.02), ("1meg", 1e6),
                                         ("2.15e9", 2.15e9), ("50", 50.0), ("8nH", 8e-9), ("1.", 1.0), (".5p", 0.5e-12),
                                         ("2t", 2e12)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n", "1..5", "abc"])
def test_spice_number_garbled(text):
    with pytest.raises(MeasureError):
        spice_number(text)


def test_fixture_of_the_project():
    fixture = model.read_fixture(ROOT / "benches/fixture.sp")
    assert fixture.lg == pytest.approx(6.8e-9)
    assert fixture.ls1 == pytest.approx(1.5e-9)
    assert fixture.lvss == pytest.approx(0.5e-9)
    assert fixture.cpad == pytest.approx(40e-15)
    assert (fixture.qg, fixture.qs1, fixture.qvss) == (40, 30, 30)


def test_fixture_without_ls_bondwire(tmp_path):
    text = (ROOT / "benches/fixture.sp").read_text()
    broken = tmp_path / "fixture.sp"
    broken.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XLs1")))
    with pytest.raises(model.ModelError):
        model.read_fixture(broken)


def test_tone_power_of_the_project():
    assert model.tone_power_dbm(ROOT / "benches/model_sources.sp") == pytest.approx(-30.0, abs=1e-3)


# MODEL EQUATIONS

# The output current returns through the VSS bondwire, which feeds back to the input, so the
# tests of the signal path alone take that bondwire out.
GROUNDED = replace(FIXTURE, lvss=1e-15)  # near-ideal ground


def test_unilateral_forward_gain():
    s = model.s_parameters(KNOWN, GROUNDED, [2.15e9])[0]
    assert abs(s[1, 0]) > 2
    assert abs(s[0, 1]) < 1e-6


def test_gain_scales_s21_only():
    f = [2.1e9, 2.15e9, 2.2e9]
    base = model.s_parameters(KNOWN, GROUNDED, f)
    double = model.s_parameters(replace(KNOWN, gain=2 * KNOWN.gain), GROUNDED, f)
    assert db20(double[:, 1, 0]) - db20(base[:, 1, 0]) == pytest.approx([20 * math.log10(2)] * 3, abs=1e-5)
    assert double[:, 0, 0] == pytest.approx(base[:, 0, 0])
    assert double[:, 1, 1] == pytest.approx(base[:, 1, 1])


def test_output_match_of_series_rc():
    f = 2.15e9
    z = KNOWN.rout + 1 / (2j * math.pi * f * KNOWN.cout)
    s22 = model.s_parameters(KNOWN, GROUNDED, [f])[0, 1, 1]
    assert s22 == pytest.approx((z - 50) / (z + 50), abs=1e-6)


def test_fit_recovers_known_model():
    f = np.linspace(2.05e9, 2.25e9, 11)
    target = model.s_parameters(KNOWN, FIXTURE, f)
    fitted, rms = model.fit_linear(f, target, FIXTURE, starts=4)
    got = model.s_parameters(fitted, FIXTURE, f)
    assert rms < 1e-3
    assert db20(got[5, 1, 0]) == pytest.approx(db20(target[5, 1, 0]), abs=0.01)


def test_fit_needs_enough_points():
    f = np.array([2.1e9, 2.15e9, 2.2e9])
    with pytest.raises(model.ModelError):
        model.fit_linear(f, model.s_parameters(KNOWN, FIXTURE, f), FIXTURE)


def test_fit_refuses_nan():
    f = np.linspace(2.05e9, 2.25e9, 11)
    target = model.s_parameters(KNOWN, FIXTURE, f)
    target[3, 1, 0] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_linear(f, target, FIXTURE)


# NOISE PARAMETERS

def noise_known(f_min=1.9, rn=100.0, y_opt=0.003 - 0.008j):
    return model.NoiseParams(f_min=f_min, rn=rn, y_opt=y_opt)


def test_noise_parameters_known_answer():
    known = noise_known()
    found = model.noise_parameters(SOURCES, model.noise_factor_at(known, SOURCES))
    assert found.f_min == pytest.approx(known.f_min, rel=1e-9)
    assert found.rn == pytest.approx(known.rn, rel=1e-9)
    assert found.y_opt == pytest.approx(known.y_opt, rel=1e-9)


def test_noise_parameters_sign_of_bopt():
    for b_opt in (-0.008, 0.004):
        known = noise_known(y_opt=0.003 + 1j * b_opt)
        found = model.noise_parameters(SOURCES, model.noise_factor_at(known, SOURCES))
        assert found.y_opt.imag == pytest.approx(b_opt, rel=1e-9)


def test_noise_factor_of_matched_attenuator():
    # A matched pad of loss L at T0 has Fmin = L at Zopt = 50 ohm.
    loss = 10 ** (6.02 / 10)
    pad = model.NoiseParams(f_min=loss, rn=50 * (loss - 1) / 2, y_opt=1 / 50 + 0j)
    assert 10 * math.log10(model.noise_factor_at(pad, [50 + 0j])[0]) == pytest.approx(6.02, abs=1e-9)


def test_sources_give_same_noise_factor():
    known = noise_known()
    sources = model.correlated_sources(known)
    four_kt = 4 * BOLTZMANN * T0
    rn, g_u = sources["en2"] / four_kt, sources["inu2"] / four_kt
    y_cor = sources["gcor"] + 1j * sources["bcor"]
    ys = 1 / SOURCES
    factor = 1 + g_u / ys.real + rn / ys.real * np.abs(ys + y_cor) ** 2
    assert factor == pytest.approx(model.noise_factor_at(known, SOURCES), rel=1e-9)


@pytest.mark.parametrize("zs, factor", [
    (SOURCES[:3], [2.0, 2.1, 2.2]),
    (SOURCES, [2.0, 2.1, 2.2, np.nan, 2.4]),
    (SOURCES, [2.0, 2.1, 0.9, 2.3, 2.4]),
    (SOURCES, [2.0, 2.1, 2.2, 2.3]),
    (np.array([-50 + 108j, 25 + 108j, 100 + 108j, 50 + 54j, 50 + 162j]), [2.0, 2.1, 2.2, 2.3, 2.4]),
])
def test_noise_parameters_garbled(zs, factor):
    with pytest.raises(MeasureError):
        model.noise_parameters(zs, factor)


def test_noise_points_must_be_five(tmp_path):
    (tmp_path / "noise_fixture.txt").write_text(" frequency inoise_spectrum\n 2.15e9 1.29e-9\n")
    output = "\n".join(f"pad_point {k} 50 8E-09 1.25E-09" for k in range(4))
    with pytest.raises(model.ModelError):
        model.read_noise(tmp_path, output)
    with pytest.raises(model.ModelError):
        model.read_noise(tmp_path, output + "\npad_point 4 50 1.2E-08 garbled")
    noise = model.read_noise(tmp_path, output + "\npad_point 4 50 1.2E-08 1.39E-09")
    assert noise.pad_impedance[4] == pytest.approx(50 + 2j * math.pi * 2.15e9 * 12e-9)


# VERILOG-A

def test_model_is_continuous_time():
    source = (ROOT / "model/lna.va").read_text()
    for word in ("cross", "timer", "transition", "idtmod", "absdelay", "last_crossing"):
        assert not re.search(rf"\b{word}\s*\(", source), word


def test_model_compiles(tmp_path):
    run = subprocess.run(["openvaf", str(ROOT / "model/lna.va"), "-o", str(tmp_path / "lna.osdi")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "lna.osdi").stat().st_size > 0


def test_card_holds_every_parameter():
    card = model.model_card(KNOWN)
    names = set(re.findall(r"(\w+)=", card))
    declared = set(re.findall(r"parameter real (\w+)", (ROOT / "model/lna.va").read_text()))
    assert names == declared
