# ============================================================================
# test_cpu_record.py: bench times from synthetic run folders
# ============================================================================
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_folder(root, path, seconds, finished=True, log="run.log"):
    folder = root / path
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    os.utime(folder / f"{log}.cmd", (1000.0, 1000.0))
    if finished:
        (folder / log).write_text("done\n")
        os.utime(folder / log, (1000.0 + seconds, 1000.0 + seconds))


def record(*folders):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "cpu_record.py"), *map(str, folders)],
                          capture_output=True, text=True)


def test_spans_add_up_by_bench_and_fault(tmp_path):
    top = tmp_path / "slamixcal"
    (top).mkdir()
    (top / "report.json").write_text("{}")
    run_folder(top, "spec/cal/tt_sample_1", 120)
    run_folder(top, "spec/cal/tt_sample_2", 240)
    run_folder(top, "spec/band960/ss_cold", 30)
    run_folder(top, "faults/sar_keep_rule/run/spec/rtl/tt", 60, log="command.log")
    run_folder(top, "faults/sar_keep_rule", 70)
    run_folder(top, "spec/model/tt", 90, log="command.log")
    done = record(top)
    assert done.returncode == 0, done.stderr
    assert "| slamixcal | cal | 2 | 6.0 |" in done.stdout
    assert "| slamixcal | band960 | 1 | 0.5 |" in done.stdout
    assert "| slamixcal | sar_keep_rule (fault) | 1 | 1.0 |" in done.stdout
    assert "| slamixcal | model | 1 | 1.5 |" in done.stdout
    assert done.stdout.strip().endswith("| all | all runs | | 9.0 |")


def test_a_run_without_its_log_fails(tmp_path):
    top = tmp_path / "slamixcal"
    top.mkdir()
    (top / "report.json").write_text("{}")
    run_folder(top, "spec/cal/tt_sample_1", 120, finished=False)
    done = record(top)
    assert done.returncode != 0
    assert "left no run.log" in done.stderr


def test_a_folder_that_is_no_run_fails(tmp_path):
    done = record(tmp_path)
    assert done.returncode != 0
    assert "no report.json" in done.stderr
