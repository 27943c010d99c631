import math

import numpy as np

from casetools import figures, run_post, write_wrdata

BOLTZMANN = 1.380649e-23
GRID = np.array([1500.0, 1550.0, 1600.0]) * 1e6


def write_curves(where, grid=GRID, noise_grid=GRID):
    # S21 = 2 v(p2) = 4 (12.04 dB) and S11 = 2 v(p1) - 1 = 0.1 (-20 dB) at the first point, S21 = 2
    # (6.02 dB) at the others. The input noise is sqrt(2) and then sqrt(4) times the source's own,
    # so NF is 3.01 and then 6.02 dB.
    v1 = np.array([0.55, 0.5 + 0.05j, 0.5 - 0.05j])
    v2 = np.array([2.0, 1.0j, -1.0])
    source = math.sqrt(4 * BOLTZMANN * 290 * 50)
    inoise = source * np.sqrt(np.array([2.0, 4.0, 4.0]))
    write_wrdata(where / "curves_fwd.txt", "frequency", grid, [("v(p1)", v1), ("v(p2)", v2)])
    write_wrdata(where / "curves_noise.txt", "frequency", noise_grid, [("inoise_spectrum", inoise)])


def test_one_figure_a_point(tmp_path):
    write_curves(tmp_path)
    done = run_post("curves", tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert len(got) == 9
    assert math.isclose(got["s21_db_1500"], 12.0412, abs_tol=1e-3)
    assert math.isclose(got["s21_db_1550"], 6.0206, abs_tol=1e-3)
    assert math.isclose(got["s11_db_1500"], -20.0, abs_tol=1e-3)
    assert math.isclose(got["s11_db_1600"], -20.0, abs_tol=1e-3)
    assert math.isclose(got["nf_db_1500"], 3.0103, abs_tol=1e-3)
    assert math.isclose(got["nf_db_1600"], 6.0206, abs_tol=1e-3)


def test_grids_must_agree(tmp_path):
    write_curves(tmp_path, noise_grid=GRID * 1.01)
    assert run_post("curves", tmp_path).returncode != 0


def test_points_off_whole_megahertz_fail(tmp_path):
    grid = GRID + 0.4e6
    write_curves(tmp_path, grid=grid, noise_grid=grid)
    assert run_post("curves", tmp_path).returncode != 0


def test_missing_noise_file_fails(tmp_path):
    write_curves(tmp_path)
    (tmp_path / "curves_noise.txt").unlink()
    assert run_post("curves", tmp_path).returncode != 0


def test_sweep_reads_its_log_for_the_fallback(tmp_path):
    (tmp_path / "run.log").write_text("Note: Transient op started\nNote: Simulation executed from .control section\n")
    assert run_post("sweep", tmp_path).returncode != 0
    (tmp_path / "run.log").write_text("Note: Simulation executed from .control section\n")
    assert run_post("sweep", tmp_path).returncode == 0
