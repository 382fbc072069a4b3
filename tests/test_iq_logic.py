# ============================================================================
# test_iq_logic.py: the I/Q calibration's testbench and its bench's check
# ============================================================================
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
MV = 1e-3
SOURCES = ["rtl/tb/slamixcal_iq_cal_tb.sv", "rtl/slamixcal_iq_cal.sv", "rtl/slamixcal_cal.sv"]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


make_cases = load("make_cases", CASES / "make_cases.py")
sys.path.insert(0, str(ROOT / "benches"))
iq_logic = load("iq_logic", ROOT / "benches/iq_logic.py")
rtl = iq_logic.rtl
rtl_check = iq_logic.rtl_check

# 5.3 mV at mid-code and 0.857 mV a code gives 38, -5.3 mV gives 25
ABOVE = (5.3 * MV, 38, 0.16 * MV)
BELOW = (-5.3 * MV, 25, -5.3 * MV + 0.857 * MV * 7)


def run_testbench(root, folder):
    image = folder / "slamixcal_iq_cal_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(root / rtl.TESTBENCH_INCLUDES), "-o", str(image),
                    *[str(root / source) for source in SOURCES]], check=True)
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)


# ---------------------------------------------------------------------------
# Testbench in Icarus
# ---------------------------------------------------------------------------

def test_pair_testbench_passes(tmp_path):
    run = run_testbench(ROOT, tmp_path)
    print(run.stdout)
    assert run.returncode == 0
    assert rtl.read_testbench_log(run.stdout, iq_logic.TESTBENCH_RUNS)[:2] == (0, 0)


def test_done_on_either_search_fails_the_testbench(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = ROOT / "tests/faults/iq_done_either.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    run = run_testbench(copy, tmp_path)
    failures, unknown_outputs, lines = rtl.read_testbench_log(run.stdout, iq_logic.TESTBENCH_RUNS)
    assert run.returncode != 0
    assert failures > 0
    assert any("cal_done" in line for line in lines)


@pytest.mark.parametrize("text", [
    "runs = 306\nunknown_outputs = 0\n",
    "runs = 306\nunknown_outputs = 0\nfailures = 0\nfailures = 0\n",
    "runs = 12\nunknown_outputs = 0\nfailures = 0\n",
    "runs = 306\nunknown_outputs = none\nfailures = 0\n",
])
def test_short_or_garbled_testbench_log_stops_the_bench(text):
    with pytest.raises(RuntimeError):
        rtl.read_testbench_log(text, iq_logic.TESTBENCH_RUNS)


# ---------------------------------------------------------------------------
# Sweep decks
# ---------------------------------------------------------------------------

def test_sweep_gives_the_two_paths_different_offsets():
    assert len(iq_logic.SEEN_I_MV) == len(iq_logic.SEEN_Q_MV) == iq_logic.RUNS
    assert all(seen_i != seen_q for seen_i, seen_q in zip(iq_logic.SEEN_I_MV, iq_logic.SEEN_Q_MV))
    assert min(iq_logic.SEEN_Q_MV) < -30 and max(iq_logic.SEEN_Q_MV) > 30
    assert len(set(iq_logic.SEEN_Q_MV)) == iq_logic.RUNS - 1


def test_deck_is_seeded_and_single_threaded():
    text = iq_logic.deck(4, -3.0, 12.0)
    assert ".option seed=5" in text
    assert "set num_threads=1" in text
    assert "off_p_i=-2.25000m" in text and "off_p_q=6.75000m" in text


# ---------------------------------------------------------------------------
# Check of a pair's run
# ---------------------------------------------------------------------------

def test_pair_run_with_both_reference_codes_passes(tmp_path):
    make_cases.sar_pair_run(tmp_path / "run_000.raw", (ABOVE, BELOW))
    runs, failures = iq_logic.check_pair(tmp_path / "run_000.raw")
    assert failures == []
    assert [run["code"] for run in runs] == [38, 25]


def test_swapped_codes_fail_on_both_paths(tmp_path):
    swapped = ((ABOVE[0], 25, ABOVE[2]), (BELOW[0], 38, BELOW[2]))
    make_cases.sar_pair_run(tmp_path / "run_000.raw", swapped)
    _, failures = iq_logic.check_pair(tmp_path / "run_000.raw")
    assert any(line.startswith("run_000 I:") and "expected 38" in line for line in failures)
    assert any(line.startswith("run_000 Q:") and "expected 25" in line for line in failures)


def test_done_before_the_later_search_ends_fails(tmp_path):
    make_cases.sar_pair_run(tmp_path / "run_000.raw", (ABOVE, BELOW), end_ns=(487.5, 537.5))
    _, failures = iq_logic.check_pair(tmp_path / "run_000.raw")
    assert failures == ["run_000: cal_done rose 50.0 ns before the Q search ended"]


def test_search_that_never_ends_fails(tmp_path):
    make_cases.sar_pair_run(tmp_path / "run_000.raw", (ABOVE, BELOW), end_ns=(487.5, 900.0))
    _, failures = iq_logic.check_pair(tmp_path / "run_000.raw")
    assert "run_000: cmp_en_q never fell" in failures


def test_single_path_run_stops_the_check(tmp_path):
    make_cases.sar_run(tmp_path / "run_000.raw", *ABOVE)
    with pytest.raises(rtl_check.CheckError):
        iq_logic.check_pair(tmp_path / "run_000.raw")


@pytest.mark.parametrize("case", ["truncated.raw", "garbled.raw", None])
def test_damaged_or_missing_run_stops_the_folder_check(tmp_path, case):
    (tmp_path / "run_000.sp").write_text("deck\n")
    if case:
        shutil.copy(CASES / case, tmp_path / "run_000.raw")
    with pytest.raises(rtl_check.CheckError):
        iq_logic.check_folder(tmp_path)


def test_empty_folder_stops_the_folder_check(tmp_path):
    with pytest.raises(rtl_check.CheckError):
        iq_logic.check_folder(tmp_path)


def test_bench_stops_without_its_tools(tmp_path):
    # Without ngspice, iverilog or openvaf on the path the bench must stop, not pass.
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PATH=str(tmp_path / "none"))
    run = subprocess.run([sys.executable, str(ROOT / "benches/iq_logic.py")], capture_output=True, text=True,
                         env=environment, cwd=ROOT, timeout=60)
    assert run.returncode != 0
    assert "failures" not in run.stdout
