import math
import shutil

import numpy as np
import pytest

from casetools import (
    CASES,
    FIGURE_LINE,
    cubic_step_transient,
    figures,
    run_ngspice,
    run_post,
    write_sweeps,
    write_wrdata,
)
from quotabias import post

GHZ = 1e9
STAB_GRID = np.array([0.1, 0.5, 1.0, 2.15, 7.0, 12.0, 20.0]) * GHZ
WORST_CODE, WORST_AT = 9, 4  # 7 GHz


def stability_s(code: int) -> np.ndarray:
    # S11 = S22 = 0, S21 = 3: K = (1 + g^2) / (2 g) and |Delta| = g with g = 3 |S12|.
    s = np.zeros((STAB_GRID.size, 2, 2), dtype=complex)
    s[:, 1, 0] = 3.0
    s[:, 0, 1] = 0.02 + 0.001 * code
    if code == WORST_CODE:
        s[WORST_AT, 0, 1] = 0.25  # g = 0.75
    return s


K_WORST = (1 + 0.75**2) / (2 * 0.75)

LOW_GRID = np.array([10.0, 20.0, 30.0, 50.0, 100.0]) * 1e6
S11_LOW_CODE, S11_LOW_AT = 13, 2  # 30 MHz
K_LOW_CODE, K_LOW_AT = 6, 3  # 50 MHz


def low_s(code: int) -> np.ndarray:
    # S22 = 0, S21 = 3: K = (1 - |S11|^2 + g^2) / (2 g) with g = 3 |S12|. S11 = 0.5 and
    # g = 0.03 give K = 12.5. The S11 code reaches 0.95 at 30 MHz (K = 1.64 there), and
    # the K code has g = 0.3 at 50 MHz (K = 1.4).
    s = np.zeros((LOW_GRID.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.5j
    s[:, 1, 0] = 3.0
    s[:, 0, 1] = 0.01
    if code == S11_LOW_CODE:
        s[S11_LOW_AT, 0, 0] = -0.95
    if code == K_LOW_CODE:
        s[K_LOW_AT, 0, 1] = 0.1
    return s


K_LOW = (1 - 0.25 + 0.09) / 0.6


def populate(where):
    run_ngspice(CASES / "twoport.cir", where)
    # Untrimmed forward sweep with S21 = 0.5j: -6.02 dB.
    f = np.linspace(2.0, 2.3, 7) * GHZ
    write_wrdata(
        where / "untrimmed_fwd.txt", "frequency", f,
        [("v(p1)", np.full(f.size, 0.55 + 0.0j)), ("v(p2)", np.full(f.size, 0.25j))],
    )
    for code in range(16):
        write_sweeps(where, f"stab_fwd_{code:02d}.txt", f"stab_rev_{code:02d}.txt", STAB_GRID, stability_s(code))
        write_sweeps(where, f"stab_low_fwd_{code:02d}.txt", f"stab_low_rev_{code:02d}.txt", LOW_GRID, low_s(code))
    run_ngspice(CASES / "pad_noise_290k.cir", where)
    pins = -25.5 + 2.5 * np.arange(8)
    t, v_emf, v_out = cubic_step_transient(4.0, -58.0, pins, seed=7)
    write_wrdata(where / "p1db.txt", "time", t, [("v(gen1)", v_emf), ("v(p2)", v_out)])


@pytest.fixture(scope="module")
def good_dir(tmp_path_factory):
    where = tmp_path_factory.mktemp("signoff_good")
    populate(where)
    return where


@pytest.fixture
def bad_dir(good_dir, tmp_path):
    where = tmp_path / "signoff"
    shutil.copytree(good_dir, where)
    return where


def no_stray_equals(text: str) -> None:
    for line in text.splitlines():
        if " = " in line or "=" in line:
            assert FIGURE_LINE.match(line), f"line looks like a figure: {line!r}"
            float(FIGURE_LINE.match(line).group(2))


def test_post_sparam(good_dir):
    done = run_post("sparam", good_dir)
    assert done.returncode == 0, done.stderr
    no_stray_equals(done.stdout + done.stderr)
    got = figures(done.stdout)
    assert set(got) == {"s21_db", "s11_max_db", "s21_untrimmed_db"}
    # Hand values of the deck (see test_sparam): 2.15 GHz and 2.2 GHz, b = 2 pi f 1 pF 50 ohm.
    b = 2 * math.pi * 2.15e9 * 1e-12 * 50
    assert got["s21_db"] == pytest.approx(20 * math.log10(9.8 / abs(5.45 + 1.6j * b)), abs=2e-3)
    b = 2 * math.pi * 2.2e9 * 1e-12 * 50
    assert got["s11_max_db"] == pytest.approx(
        20 * math.log10(abs(0.75 + 0.4j * b) / abs(5.45 + 1.6j * b)), abs=1e-3
    )
    assert got["s21_untrimmed_db"] == pytest.approx(-6.0206, abs=1e-3)


def test_post_stability(good_dir):
    done = run_post("stability", good_dir)
    assert done.returncode == 0, done.stderr
    no_stray_equals(done.stdout + done.stderr)
    got = figures(done.stdout)
    assert set(got) == {"k_min", "delta_max", "k_low_min", "s11_low_max"}
    assert got["k_min"] == pytest.approx(K_WORST, rel=1e-5)
    assert got["delta_max"] == pytest.approx(0.75, rel=1e-5)
    assert got["k_low_min"] == pytest.approx(K_LOW, rel=1e-5)
    assert got["s11_low_max"] == pytest.approx(0.95, rel=1e-6)
    sentence = [ln for ln in done.stdout.splitlines() if not FIGURE_LINE.match(ln)]
    assert len(sentence) == 2
    assert sentence[0].count("code 09") == 2 and sentence[0].count("7 GHz") == 2
    assert "code 06 and 50 MHz" in sentence[1] and "code 13 and 30 MHz" in sentence[1]


def test_post_stability_low_band_is_its_own(bad_dir, monkeypatch, capsys):
    # A gain of 1.2 at 30 MHz in the main sweeps' files must not reach the low-band figure,
    # and a negative resistance in the low files must show as |S11| above 1.
    for code in range(16):
        s = low_s(code)
        if code == 2:
            s[1, 0, 0] = 1.02
        write_sweeps(bad_dir, f"stab_low_fwd_{code:02d}.txt", f"stab_low_rev_{code:02d}.txt", LOW_GRID, s)
    monkeypatch.setenv("SIGNOFF_DIR", str(bad_dir))
    assert post.main(["stability"]) == 0
    got = figures(capsys.readouterr().out)
    assert got["s11_low_max"] == pytest.approx(1.02, rel=1e-6)
    assert got["k_min"] == pytest.approx(K_WORST, rel=1e-5)


def test_post_noise(good_dir):
    done = run_post("noise", good_dir)
    assert done.returncode == 0, done.stderr
    no_stray_equals(done.stdout + done.stderr)
    assert figures(done.stdout) == {"nf_max_db": pytest.approx(6.02, abs=0.02)}


def test_post_p1db(good_dir):
    done = run_post("p1db", good_dir)
    assert done.returncode == 0, done.stderr
    no_stray_equals(done.stdout + done.stderr)
    assert figures(done.stdout) == {"ip1db_dbm": pytest.approx(-10.0, abs=0.1)}


def missing(path):
    path.unlink()


def empty(path):
    path.write_text("")


def no_such_vector(path):
    lines = path.read_text().splitlines()
    first = lines[0].split()[1]
    lines[0] = lines[0].replace(first, "v(zz)")
    path.write_text("\n".join(lines) + "\n")


def foreign_header(path):
    # The header of another bench's file: names that this one does not hold.
    lines = path.read_text().splitlines()
    names = lines[0].split()
    swap = {"v(p1)": "inoise_spectrum", "v(p2)": "onoise_spectrum",
            "v(gen1)": "v(p1)", "inoise_spectrum": "v(p2)", "onoise_spectrum": "v(p1)"}
    lines[0] = " " + " ".join(f"{swap.get(n, n):<15s}" for n in names)
    path.write_text("\n".join(lines) + "\n")


def garbled_number(path):
    lines = path.read_text().splitlines()
    fields = lines[3].split()
    fields[1] = "1.2.3e-01"
    lines[3] = " " + "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def ragged_row(path):
    lines = path.read_text().splitlines()
    lines[3] = lines[3].rsplit(maxsplit=1)[0]
    path.write_text("\n".join(lines) + "\n")


def not_finite(path):
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    fields[-1] = "nan"
    lines[2] = " " + "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")


CORRUPTIONS = [missing, empty, no_such_vector, foreign_header, garbled_number, ragged_row, not_finite]
FILES = [
    ("sparam", "sp_fwd.txt"),
    ("sparam", "sp_rev.txt"),
    ("sparam", "untrimmed_fwd.txt"),
    ("stability", "stab_fwd_00.txt"),
    ("stability", "stab_rev_15.txt"),
    ("stability", "stab_low_fwd_00.txt"),
    ("stability", "stab_low_rev_15.txt"),
    ("noise", "noise.txt"),
    ("p1db", "p1db.txt"),
]


@pytest.mark.parametrize("corrupt", CORRUPTIONS, ids=lambda c: c.__name__)
@pytest.mark.parametrize("bench,name", FILES, ids=[f"{b}-{n}" for b, n in FILES])
def test_bad_input_fails(bench, name, corrupt, bad_dir, monkeypatch, capsys):
    corrupt(bad_dir / name)
    monkeypatch.setenv("SIGNOFF_DIR", str(bad_dir))
    assert post.main([bench]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "error" in err
    no_stray_equals(err)


def test_swapped_column_order_still_reads(bad_dir, monkeypatch, capsys):
    # Same names, other order: found by name, so the figure does not move.
    lines = (bad_dir / "p1db.txt").read_text().splitlines()
    rows = [ln.split() for ln in lines]
    (bad_dir / "p1db.txt").write_text("\n".join(" " + "  ".join([r[0], r[2], r[1]]) for r in rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(bad_dir))
    assert post.main(["p1db"]) == 0
    assert figures(capsys.readouterr().out) == {"ip1db_dbm": pytest.approx(-10.0, abs=0.1)}


def test_swapped_header_names_change_the_answer(bad_dir, monkeypatch, capsys):
    # v(gen1) and v(p2) named the wrong way round: output taken as input, the gain is
    # below 0 dB and rises with power, so there is no 1 dB compression and it fails.
    path = bad_dir / "p1db.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(gen1)", "@@").replace("v(p2)", "v(gen1)").replace("@@", "v(p2)")
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(bad_dir))
    assert post.main(["p1db"]) == 1
    assert "never falls 1 dB" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["stab_rev_07.txt", "stab_low_fwd_11.txt"])
def test_missing_stability_code(name, bad_dir, monkeypatch, capsys):
    (bad_dir / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(bad_dir))
    assert post.main(["stability"]) == 1
    assert name in capsys.readouterr().err


def test_unset_and_missing_signoff_dir(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["noise"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert post.main(["noise"]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("args", [[], ["sparams"], ["noise", "p1db"]])
def test_bad_bench_name(args, capsys):
    assert post.main(args) == 2
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize(
    "bench,name,corrupt",
    [
        ("noise", "noise.txt", garbled_number),
        ("noise", "noise.txt", missing),
        ("p1db", "p1db.txt", no_such_vector),
        ("p1db", "p1db.txt", ragged_row),
        ("stability", "stab_fwd_03.txt", foreign_header),
    ],
)
def test_bad_input_fails_as_a_command(bench, name, corrupt, bad_dir):
    corrupt(bad_dir / name)
    done = run_post(bench, bad_dir)
    assert done.returncode != 0
    assert figures(done.stdout) == {}
    no_stray_equals(done.stdout + done.stderr)


def test_command_without_signoff_dir(tmp_path):
    assert run_post("noise", None).returncode != 0
    assert run_post("p1db", tmp_path / "absent").returncode != 0
