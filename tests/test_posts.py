# ============================================================================
# test_posts.py: bench post scripts on known waveforms
# ============================================================================
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def post(script, case, name, tmp_path):
    shutil.copy(CASES / case, tmp_path / name)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def test_startup_settled_loop_prints_its_time(tmp_path):
    run = post("startup.py", "startup_settled.raw", "startup.raw", tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    line = next(line for line in run.stdout.splitlines() if line.startswith("settle_ns = "))
    assert 500 < float(line.split("=")[1]) < 800


def test_startup_stuck_loop_prints_no_time(tmp_path):
    run = post("startup.py", "startup_stuck.raw", "startup.raw", tmp_path)
    assert run.returncode != 0
    assert "settle_ns =" not in run.stdout
    assert "away from its reference" in run.stdout
