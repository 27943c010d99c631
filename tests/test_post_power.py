from casetools import run_post

CLEAN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNote: Simulation executed from .control section\n"


def test_clean_operating_point_passes(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN)
    done = run_post("power", tmp_path)
    assert done.returncode == 0, done.stderr
    assert " = " not in done.stdout


def test_transient_fallback_fails(tmp_path):
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n" + CLEAN)
    assert run_post("power", tmp_path).returncode != 0


def test_unfinished_run_fails(tmp_path):
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\n")
    assert run_post("power", tmp_path).returncode != 0


def test_missing_log_fails(tmp_path):
    assert run_post("power", tmp_path).returncode != 0
