import numpy as np
import pytest
import skrf

from casetools import CASES, run_ngspice, write_sweeps, write_wrdata
from quotabias import sparam
from quotabias.spiceio import MeasureError

GHZ = 1e9


@pytest.fixture(scope="module")
def deck_files(tmp_path_factory):
    where = tmp_path_factory.mktemp("twoport")
    run_ngspice(CASES / "twoport.cir", where)
    return where / "sp_fwd.txt", where / "sp_rev.txt"


def hand_s(f):
    """S of tests/cases/twoport.cir, worked out by hand.

    Admittances times Z0 = 50 ohm: y11 = 50/100 + 50/500 = 0.6, y12 = -50/500 = -0.1,
    y21 = 50 * 0.1 - 0.1 = 4.9 (ngspice's G element draws gm v(p1) out of p2),
    y22 = 50/25 + 0.1 + jb = 2.1 + jb with b = 2 pi f 1 pF 50 ohm.
    S = (I - y)(I + y)^-1 with D = det(I + y) = 1.6 (3.1 + jb) + 0.49 = 5.45 + 1.6jb:
    S11 = (0.4 (3.1 + jb) - 0.49) / D = (0.75 + 0.4jb) / D
    S12 = (0.4 * 0.1 + 0.1 * 1.6) / D = 0.2 / D
    S21 = (-4.9 (3.1 + jb) + 4.9 (1.1 + jb)) / D = -9.8 / D
    S22 = (-0.49 - 1.6 (1.1 + jb)) / D = -(2.25 + 1.6jb) / D
    Delta = det(I - y) / D = (0.49 - 0.4 (1.1 + jb)) / D = (0.05 - 0.4jb) / D
    """
    b = 2 * np.pi * np.asarray(f) * 1e-12 * 50
    d = 5.45 + 1.6j * b
    s = np.empty((b.size, 2, 2), dtype=complex)
    s[:, 0, 0] = (0.75 + 0.4j * b) / d
    s[:, 0, 1] = 0.2 / d
    s[:, 1, 0] = -9.8 / d
    s[:, 1, 1] = -(2.25 + 1.6j * b) / d
    return s, (0.05 - 0.4j * b) / d


# K of the deck. A shunt capacitor is a lossless reciprocal embedding, which leaves
# K alone, so K is that at b = 0 (all over 109^2): |S11|^2 = 225, |S22|^2 = 2025,
# Delta = (15 (-45) - 4 (-196)) / 109^2 = 1/109, |Delta|^2 = 1,
# K = (11881 - 225 - 2025 + 1) / (2 * 4 * 196) = 9632 / 1568 = 43/7.
DECK_K = 43 / 7


def test_deck_matches_hand_worked(deck_files):
    net = sparam.read_two_port(*deck_files)
    assert net.z0 == pytest.approx(50.0)
    assert net.f[0] == 0.1 * GHZ and net.f[-1] == 20 * GHZ and net.f.size == 200
    want, _ = hand_s(net.f)
    np.testing.assert_allclose(net.s, want, rtol=0, atol=2e-6)
    # The case is non-reciprocal with unequal ends, and complex.
    assert np.all(np.abs(net.s[:, 1, 0] - net.s[:, 0, 1]) > 0.8)
    assert np.all(np.abs(net.s[:, 0, 0] - net.s[:, 1, 1]) > 0.5)
    assert np.max(np.abs(want[:, 1, 0].imag)) > 0.5


def test_swapped_port_order_is_caught(deck_files):
    fwd, rev = deck_files
    swapped = sparam.read_two_port(rev, fwd)
    want, _ = hand_s(swapped.f)
    for i, j in [(0, 0), (0, 1), (1, 0), (1, 1)]:
        assert np.all(np.abs(swapped.s[:, i, j] - want[:, i, j]) > 0.1)


def test_deck_s21_at_tone(deck_files):
    net = sparam.read_two_port(*deck_files)
    # 2.15 GHz lies between the grid points 2.1 and 2.2 GHz.
    assert not np.any(np.isclose(net.f, 2.15 * GHZ))
    want, _ = hand_s([2.15 * GHZ])
    assert sparam.s21_db(net) == pytest.approx(20 * np.log10(abs(want[0, 1, 0])), abs=2e-3)
    assert sparam.s21_db(net) == pytest.approx(4.93, abs=0.01)


def test_deck_s11_max(deck_files):
    net = sparam.read_two_port(*deck_files)
    # The band 2.1 to 2.2 GHz holds the grid points 2.1 and 2.2 GHz; |S11| rises with f.
    want, _ = hand_s([2.1 * GHZ, 2.2 * GHZ])
    s11_db = 20 * np.log10(np.abs(want[:, 0, 0]))
    assert s11_db[1] > s11_db[0]
    worst = sparam.s11_max_db(net)
    assert worst.value == pytest.approx(s11_db[1], abs=1e-4)
    assert worst.freq == pytest.approx(2.2 * GHZ)


def test_deck_stability(deck_files):
    net = sparam.read_two_port(*deck_files)
    want, delta = hand_s(net.f)
    np.testing.assert_allclose(sparam.rollett_k(net), DECK_K, rtol=1e-5)
    np.testing.assert_allclose(sparam.delta_mag(net), np.abs(delta), atol=2e-6)
    assert sparam.k_min(net).value == pytest.approx(DECK_K, rel=1e-5)
    # |Delta| rises with f, so the largest is at 20 GHz: |0.05 - 0.4jb| / |5.45 + 1.6jb|.
    worst = sparam.delta_max(net)
    assert worst.freq == pytest.approx(20 * GHZ)
    assert worst.value == pytest.approx(abs(delta[-1]), abs=2e-6)
    assert worst.value == pytest.approx(0.2198, abs=1e-4)


def one_point(s11, s12, s21, s22, f=1 * GHZ):
    s = np.array([[[s11, s12], [s21, s22]]], dtype=complex)
    return skrf.Network(frequency=skrf.Frequency.from_f([f], unit="Hz"), s=s, z0=50)


def test_k_below_one_by_hand():
    # Delta = 0.5 * 0.5 - 0.5 * 2 = -0.75; K = (1 - 0.25 - 0.25 + 0.5625) / (2 * 0.5 * 2) = 0.53125.
    net = one_point(0.5, 0.5, 2.0, 0.5)
    assert sparam.rollett_k(net)[0] == pytest.approx(0.53125, rel=1e-12)
    assert sparam.delta_mag(net)[0] == pytest.approx(0.75, rel=1e-12)


def test_k_above_one_by_hand():
    # Delta = 0.6j (-0.4) - 0.1 (3j) = -0.54j; K = (1 - 0.36 - 0.16 + 0.2916) / (2 * 0.1 * 3) = 1.286.
    net = one_point(0.6j, 0.1, 3j, -0.4)
    assert sparam.rollett_k(net)[0] == pytest.approx(1.286, rel=1e-12)
    assert sparam.delta_mag(net)[0] == pytest.approx(0.54, rel=1e-12)


def test_skrf_stability_is_rollett_k():
    rng = np.random.default_rng(3)
    s = rng.normal(size=(50, 2, 2)) + 1j * rng.normal(size=(50, 2, 2))
    net = skrf.Network(frequency=skrf.Frequency.from_f(np.arange(1, 51) * GHZ, unit="Hz"), s=s, z0=50)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    d = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(d) ** 2) / (2 * abs(s12 * s21))
    np.testing.assert_allclose(sparam.rollett_k(net), k, rtol=1e-12)
    assert np.all(sparam.rollett_k(one_point(0.1, 0.0, 2.0, 0.1)) == np.inf)


def test_network_from_voltages_convention():
    # Forward: v(p1) = 0.6, v(p2) = 0.4j; reverse: v(p1) = -0.05, v(p2) = 0.3.
    net = sparam.network_from_voltages([1 * GHZ], [0.6], [0.4j], [-0.05], [0.3])
    np.testing.assert_allclose(net.s[0], [[0.2, -0.1], [0.8j, -0.4]], atol=1e-15)


def test_interp_at_is_complex_linear():
    f = np.array([1.0, 2.0, 4.0]) * GHZ
    x = np.array([1 + 1j, 3 - 1j, 0j])
    assert sparam.interp_at(f, x, 1.25 * GHZ) == pytest.approx(1.5 + 0.5j)
    assert sparam.interp_at(f, x, 3.0 * GHZ) == pytest.approx(1.5 - 0.5j)
    assert sparam.interp_at(f, x, 2.0 * GHZ) == 3 - 1j
    assert sparam.interp_at(f, x, 4.0 * GHZ) == 0j
    for f0 in (0.99 * GHZ, 4.01 * GHZ):
        with pytest.raises(MeasureError, match="outside the grid"):
            sparam.interp_at(f, x, f0)


def flat(f, s11=0.1, s12=0.05, s21=3.0, s22=0.2):
    f = np.asarray(f, dtype=float)
    s = np.empty((f.size, 2, 2), dtype=complex)
    for (i, j), v in {(0, 0): s11, (0, 1): s12, (1, 0): s21, (1, 1): s22}.items():
        s[:, i, j] = v
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=50)


MATCH_GRID = np.array([2.0, 2.1, 2.12, 2.15, 2.18, 2.2, 2.3]) * GHZ


@pytest.mark.parametrize("worst_at", [1, 5])
def test_s11_max_picks_worst_either_end(worst_at):
    s11 = np.array([0.9, 0.2, 0.25, 0.3, 0.35, 0.4, 0.9])
    if worst_at == 1:
        s11 = np.array([0.9, 0.45, 0.4, 0.35, 0.3, 0.25, 0.9])
    worst = sparam.s11_max_db(flat(MATCH_GRID, s11=s11))
    assert worst.freq == MATCH_GRID[worst_at]
    assert worst.value == pytest.approx(20 * np.log10(s11[worst_at]))


def test_s11_band_end_between_grid_points():
    net = flat([2.0 * GHZ, 2.3 * GHZ], s11=np.array([0.1, 0.4]))
    worst = sparam.s11_max_db(net)
    # At 2.2 GHz: 0.1 + (0.4 - 0.1) * 2 / 3 = 0.3.
    assert worst.freq == 2.2 * GHZ
    assert worst.value == pytest.approx(20 * np.log10(0.3))


@pytest.mark.parametrize("grid", [[2.12, 2.15, 2.3], [2.0, 2.15, 2.19]])
def test_s11_band_not_covered(grid):
    with pytest.raises(MeasureError, match="does not cover"):
        sparam.s11_max_db(flat(np.array(grid) * GHZ))


def test_s21_outside_grid():
    with pytest.raises(MeasureError, match="outside the grid"):
        sparam.s21_db(flat(np.array([2.2, 2.3]) * GHZ))


STAB_GRID = np.array([0.05, 0.1, 1.0, 5.0, 10.0, 20.0, 25.0]) * GHZ


@pytest.mark.parametrize("worst_at", [1, 5])
def test_k_min_picks_worst_either_end(worst_at):
    # With S11 = S22 = 0, K = (1 + |S12 S21|^2) / (2 |S12 S21|), falling as |S12 S21| rises to 1.
    s12 = np.array([0.3, 0.1, 0.08, 0.06, 0.04, 0.02, 0.3])
    if worst_at == 5:
        s12 = s12[::-1].copy()
        s12[[0, -1]] = 0.3
    net = flat(STAB_GRID, s11=0.0, s22=0.0, s12=s12, s21=3.0)
    g = s12[worst_at] * 3.0
    worst = sparam.k_min(net)
    assert worst.freq == STAB_GRID[worst_at]
    assert worst.value == pytest.approx((1 + g**2) / (2 * g))


@pytest.mark.parametrize("worst_at", [1, 5])
def test_delta_max_picks_worst_either_end(worst_at):
    s11 = np.array([0.99, 0.7, 0.5, 0.4, 0.3, 0.2, 0.99])
    if worst_at == 5:
        s11 = s11[::-1].copy()
    net = flat(STAB_GRID, s11=s11, s22=0.5, s12=0.0, s21=3.0)
    worst = sparam.delta_max(net)
    assert worst.freq == STAB_GRID[worst_at]
    assert worst.value == pytest.approx(s11[worst_at] * 0.5)


@pytest.mark.parametrize("worst_code", [0, 15])
def test_stability_over_codes_picks_worst_either_end(worst_code):
    # S11 = S22 = 0 and S21 = 3: K = (1 + g^2) / (2 g) and |Delta| = g with g = 3 |S12|.
    # Every code has its own S12 at 5 GHz (0.05 + 0.005 code); the worst code has 0.2.
    nets = []
    for code in range(16):
        s12 = np.full(STAB_GRID.size, 0.05)
        s12[3] = 0.2 if code == worst_code else 0.05 + 0.005 * code
        nets.append(flat(STAB_GRID, s11=0.0, s22=0.0, s12=s12, s21=3.0))
    wk, wd = sparam.stability_over_codes(nets)
    assert wk.code == worst_code and wk.freq == 5 * GHZ
    assert wd.code == worst_code and wd.freq == 5 * GHZ
    assert wk.value == pytest.approx((1 + 0.36) / 1.2)
    assert wd.value == pytest.approx(0.6)


def test_read_two_port_grids_must_match(tmp_path):
    f = np.array([1.0, 2.0]) * GHZ
    s = np.zeros((2, 2, 2), dtype=complex)
    fwd, _ = write_sweeps(tmp_path, "fwd.txt", "rev.txt", f, s)
    _, rev = write_sweeps(tmp_path, "x.txt", "rev2.txt", f * 1.01, s)
    with pytest.raises(MeasureError, match="different frequency grids"):
        sparam.read_two_port(fwd, rev)


def test_read_ports_needs_complex(tmp_path):
    path = write_wrdata(tmp_path / "real.txt", "frequency", [1 * GHZ], [("v(p1)", [0.5]), ("v(p2)", [0.1])])
    with pytest.raises(MeasureError, match="is real"):
        sparam.read_ports(path)


def test_read_ports_needs_frequency_scale(tmp_path):
    path = write_wrdata(tmp_path / "t.txt", "time", [0.0], [("v(p1)", [0.5j]), ("v(p2)", [0.1j])])
    with pytest.raises(MeasureError, match="scale is 'time'"):
        sparam.read_ports(path)


LOW_GRID = np.array([10.0, 20.0, 30.0, 50.0, 100.0]) * 1e6


@pytest.mark.parametrize("worst_at", [0, 4])
def test_s11_mag_max_picks_worst_either_end(worst_at):
    s11 = np.array([-0.9995, 0.7, 0.5j, 0.6, 0.98])
    if worst_at == 4:
        s11 = s11[::-1].copy()
    net = flat(LOW_GRID, s11=s11, s22=0.2, s12=0.01, s21=0.01)
    worst = sparam.s11_mag_max(net)
    assert worst.freq == LOW_GRID[worst_at]
    assert worst.value == pytest.approx(0.9995)


def test_s11_mag_max_sees_a_negative_resistance():
    # Z = -10 + 2000j ohm reflects more than it takes: |S11| > 1.
    z = -10 + 2000j
    s11 = (z - 50) / (z + 50)
    net = flat(LOW_GRID, s11=np.full(LOW_GRID.size, s11), s22=0.0, s12=0.0, s21=0.0)
    assert sparam.s11_mag_max(net).value == pytest.approx(abs(s11)) and abs(s11) > 1


def test_s11_mag_max_needs_the_band():
    net = flat(LOW_GRID[2:], s11=0.5, s22=0.0, s12=0.01, s21=0.01)
    with pytest.raises(MeasureError, match="does not cover"):
        sparam.s11_mag_max(net)


@pytest.mark.parametrize("worst_code", [0, 15])
def test_input_over_codes_picks_worst_either_end(worst_code):
    # S22 = 0, S21 = 3: K = (1 - |S11|^2 + g^2) / (2 g) with g = 3 |S12|. Every code has
    # S11 = 0.5 and S12 = 0.01 (K = 12.5), and at 20 MHz S11 of 0.9 + 0.005 code with g = 0.01
    # (K of 2 or more). The K code has S12 = 0.1 at 50 MHz (K = 1.4).
    k_code = 15 - worst_code
    nets = []
    for code in range(16):
        s11 = np.full(LOW_GRID.size, 0.5)
        s11[1] = 0.98 if code == worst_code else 0.9 + 0.005 * code
        s12 = np.full(LOW_GRID.size, 0.01)
        s12[1] = 0.01 / 3
        if code == k_code:
            s12[3] = 0.1
        nets.append(flat(LOW_GRID, s11=s11, s22=0.0, s12=s12, s21=3.0))
    wk, ws = sparam.input_over_codes(nets)
    assert ws.code == worst_code and ws.freq == 20e6 and ws.value == pytest.approx(0.98)
    assert wk.code == k_code and wk.freq == 50e6
    assert wk.value == pytest.approx((1 - 0.25 + 0.09) / 0.6)
