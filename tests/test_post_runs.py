import math

import numpy as np

from casetools import F0, figures, run_post, uneven_times, write_wrdata


def settle_trace(tau):
    # Gain in dB settles as 17 - 8 exp(-(t - 20 ns) / tau) after the step at 20 ns, so it is
    # within 0.1 dB from 20 ns + tau ln 80 on.
    t = uneven_times(1.5e-6, 1 / F0 / 40, seed=3)
    gain_db = np.where(t < 20e-9, 9.0, 17.0 - 8.0 * np.exp(-(t - 20e-9) / tau))
    source = 6.325e-3 * np.sin(2 * np.pi * F0 * t)
    output = source / 2 * 10 ** (gain_db / 20)
    return t, source, output


def test_settling_time_of_a_known_exponential(tmp_path):
    for tau, expected_ns in ((100e-9, 438.2), (40e-9, 175.3)):
        t, source, output = settle_trace(tau)
        write_wrdata(tmp_path / "settle.txt", "time", t, [("v(gen1)", source), ("v(p2)", output)])
        done = run_post("settle", tmp_path)
        assert done.returncode == 0, done.stderr
        found = figures(done.stdout)
        # The figure is the end of the last 20 ns window still outside 0.1 dB.
        assert expected_ns - 20 <= found["settle_ns"] <= expected_ns + 20
        assert math.isclose(found["final_gain_db"], 17.0, abs_tol=0.01)


def test_settling_needs_its_trace(tmp_path):
    assert run_post("settle", tmp_path).returncode != 0


def test_noise_shares_of_known_densities(tmp_path):
    # Shares are of noise power: 0.6 and 0.3 of the total density give 36 and 9 percent.
    (tmp_path / "noise_shares.txt").write_text(
        "onoise_total = 1.0\n"
        "onoise_total_rs1 = 0.6\n"
        "onoise_total_rs1_thermal = 0.6\n"
        "onoise_total.m.xm1.msky130_fd_pr__nfet_01v8_lvt = 0.3\n"
        "onoise_total.m.xm1.msky130_fd_pr__nfet_01v8_lvt.id = 0.3\n"
    )
    done = run_post("shares", tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].split() == ["36.00", "percent", "from", "rs1"]
    assert lines[1].split()[0] == "9.00"
    assert len(lines) == 2


def test_noise_shares_without_total_fail(tmp_path):
    (tmp_path / "noise_shares.txt").write_text("onoise_total_rs1 = 0.6\n")
    assert run_post("shares", tmp_path).returncode != 0
