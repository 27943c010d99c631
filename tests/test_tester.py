import os
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]


def run_tester(env_extra, drop=()):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_extra)
    for name in drop:
        env.pop(name, None)
    return subprocess.run([sys.executable, "-m", "quotabias.tester"], cwd=REPO, env=env,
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
