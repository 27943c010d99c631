import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from quotabias import tester

REPO = Path(__file__).resolve().parents[1]


def run_tester(env_extra, drop=(), arguments=()):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_extra)
    for name in drop:
        env.pop(name, None)
    return subprocess.run([sys.executable, "-m", "quotabias.tester", *arguments], cwd=REPO, env=env,
                          capture_output=True, text=True, timeout=300)


def test_missing_environment_fails(tmp_path):
    done = run_tester({"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "code =" not in done.stdout


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    done = run_tester({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                       "SIGNOFF_NETLIST": str(tmp_path / "absent.spice")})
    assert done.returncode != 0
    assert "code =" not in done.stdout


def test_failed_simulation_fails(tmp_path):
    # No lna_core and no device models: ngspice must fail, and the tester with it.
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    done = run_tester({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                       "SIGNOFF_NETLIST": str(netlist)})
    assert done.returncode != 0
    assert "gain_db" not in done.stdout


# SESSION ON REAL NGSPICE

CASES = REPO / "tests" / "cases"


def divider_db(code):
    return 20 * math.log10(100 / (100 + 50 * code))


def test_divider_gain_at_each_code_of_one_session(tmp_path):
    # Code 1 is measured again last, so a code can't inherit the circuit of the one before.
    with tester.Session(CASES / "tester_divider.cir", tmp_path, tmp_path / "tester.log") as session:
        gains = [(code, session.tone_gain(code)) for code in (1, 2, 8, 1)]
    for code, gain in gains:
        assert gain == pytest.approx(divider_db(code), abs=0.01)
        assert (tmp_path / f"step_{code:02d}.txt").is_file()
    assert session.process.returncode == 0


def test_ngspice_error_mid_session_fails(tmp_path):
    session = tester.Session(CASES / "tester_breaks.cir", tmp_path, tmp_path / "tester.log")
    with pytest.raises(tester.TesterError, match="code 3"):
        with session:
            assert session.tone_gain(4) == pytest.approx(20 * math.log10(100 / 150), abs=0.01)
            session.tone_gain(3)
    assert session.process.poll() is not None


# TESTER ON A STAND-IN NGSPICE

def standin(tmp_path, mode):
    folder = tmp_path / "bin"
    folder.mkdir()
    ngspice = folder / "ngspice"
    ngspice.write_text(f'#!/bin/sh\nexec {sys.executable} {CASES / "ngspice_standin.py"} "$@"\n')
    ngspice.chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "PATH": f"{folder}:{os.environ['PATH']}", "STANDIN_MODE": mode}


def processes_started(tmp_path):
    return len((tmp_path / "standin.pids").read_text().split())


def test_search_runs_in_one_session(tmp_path):
    done = run_tester(standin(tmp_path, "good"))
    assert done.returncode == 0, done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    steps = [line.split() for line in done.stdout.splitlines() if line.startswith("step")]
    assert [int(words[2]) for words in steps] == [8, 4, 6, 7]
    assert [float(words[4]) for words in steps] == pytest.approx([13.1, 11.1, 12.1, 12.6], abs=0.01)
    assert found["code"] == "8"
    assert float(found["gain_db"]) == pytest.approx(13.1, abs=0.01)
    assert processes_started(tmp_path) == 1


def test_check_step_reads_the_long_run_in_the_same_session(tmp_path):
    done = run_tester(standin(tmp_path, "good"), arguments=["--check-step"])
    assert done.returncode == 0, done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(found["gain_long_db"]) == pytest.approx(13.1, abs=0.01)
    assert abs(float(found["step_shift_db"])) < 0.01
    assert (tmp_path / "long_08.txt").is_file()
    assert processes_started(tmp_path) == 1


@pytest.mark.parametrize("mode", ["garbled", "missing", "dies"])
def test_broken_session_fails(tmp_path, mode):
    done = run_tester(standin(tmp_path, mode))
    assert done.returncode != 0
    assert "code =" not in done.stdout
    assert "gain_db" not in done.stdout


def test_endless_output_is_cut_off_and_ngspice_ended(tmp_path, monkeypatch):
    environment = standin(tmp_path, "flood")
    monkeypatch.setenv("PATH", environment["PATH"])
    monkeypatch.setenv("STANDIN_MODE", "flood")
    monkeypatch.chdir(tmp_path)
    session = tester.Session(tmp_path / "tester.sp", tmp_path, tmp_path / "tester.log")
    with pytest.raises(tester.TesterError, match="lines"):
        with session:
            session.tone_gain(8)
    assert session.process.poll() is not None
