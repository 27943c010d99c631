import subprocess
import sys

from casetools import REPO


def test_missing_inputs_stop_the_datasheet(tmp_path):
    env_path = str(REPO)
    done = subprocess.run([sys.executable, "-m", "quotabias.datasheet"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60, env={"PYTHONPATH": env_path})
    assert done.returncode != 0
    assert "signoff/lna.toml" in done.stderr
    assert not (tmp_path / "doc" / "datasheet.md").exists()
