# ============================================================================
# test_sar.py: reference trim search and the rtl bench's check
# ============================================================================
import importlib.util
import shutil
import subprocess
import sys
import os
from pathlib import Path

import pytest

from mixer_measure.sar import allowed_codes, margin, residual_error

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
QUIET = (0.0,) * 6
MV = 1e-3


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


make_cases = load("make_cases", CASES / "make_cases.py")
sys.path.insert(0, str(ROOT / "benches"))
rtl_check = load("rtl_check", ROOT / "benches/rtl_check.py")

# ---------------------------------------------------------------------------
# Reference search
# ---------------------------------------------------------------------------


def test_search_keeps_bits_while_if_p_is_above():
    # 5.3 mV at mid-code and 1 mV a code: the largest code still above is 37
    assert allowed_codes(5.3 * MV, 1 * MV, 0.0, QUIET) == [37]
    assert allowed_codes(-5.3 * MV, 1 * MV, 0.0, QUIET) == [26]


def test_search_scales_with_the_step():
    assert allowed_codes(5.3 * MV, 0.5 * MV, 0.0, QUIET) == [42]


def test_comparator_offset_moves_the_threshold_up():
    assert allowed_codes(5.3 * MV, 1 * MV, 1.0 * MV, QUIET) == [36]
    assert allowed_codes(5.3 * MV, 1 * MV, -1.0 * MV, QUIET) == [38]


def test_search_saturates_outside_the_range():
    assert allowed_codes(40 * MV, 1 * MV, 0.0, QUIET) == [63]
    assert allowed_codes(-40 * MV, 1 * MV, 0.0, QUIET) == [0]


def test_noise_at_the_first_decision_drops_the_top_bit():
    assert allowed_codes(0.2 * MV, 1 * MV, 0.0, QUIET) == [32]
    assert allowed_codes(0.2 * MV, 1 * MV, 0.0, (-0.5 * MV, 0, 0, 0, 0, 0)) == [31]


def test_decision_near_the_threshold_goes_either_way():
    assert allowed_codes(0.02 * MV, 1 * MV, 0.0, QUIET, undecided=0.05 * MV) == [31, 32]


def test_search_needs_six_noise_values_and_a_positive_step():
    with pytest.raises(ValueError):
        allowed_codes(0.0, 1 * MV, 0.0, (0.0,) * 5)
    with pytest.raises(ValueError):
        margin(0.0, -1 * MV, 32, 0.0)


def test_residual_window_lies_above_the_comparator_offset():
    assert residual_error(0.3 * MV, 1 * MV, 0.0, 37, 0.1 * MV) == 0.0
    assert residual_error(-0.5 * MV, 1 * MV, 0.0, 37, 0.1 * MV) == pytest.approx(-0.4 * MV)
    assert residual_error(1.5 * MV, 1 * MV, 0.0, 37, 0.1 * MV) == pytest.approx(0.4 * MV)
    assert residual_error(1.5 * MV, 1 * MV, 1.0 * MV, 37, 0.1 * MV) == 0.0
    assert residual_error(-5 * MV, 1 * MV, 0.0, 0, 0.1 * MV) == 0.0
    assert residual_error(5 * MV, 1 * MV, 0.0, 63, 0.1 * MV) == 0.0
    with pytest.raises(ValueError):
        residual_error(0.0, 1 * MV, 0.0, 64, 0.1 * MV)

# ---------------------------------------------------------------------------
# Check of a run
# ---------------------------------------------------------------------------


def test_run_with_the_reference_code_passes(tmp_path):
    # 5.3 mV at mid-code and 0.857 mV a code: 32 + 6.18 gives 38
    make_cases.sar_run(tmp_path / "run_000.raw", 5.3 * MV, 38, 0.16 * MV)
    figures, failures = rtl_check.check_run(tmp_path / "run_000.raw")
    assert failures == []
    assert figures["code"] == 38
    assert figures["done_ns"] == pytest.approx(487.5, abs=0.2)


def test_run_with_a_mirrored_code_fails(tmp_path):
    make_cases.sar_run(tmp_path / "run_000.raw", 5.3 * MV, 25, 11.3 * MV)
    _, failures = rtl_check.check_run(tmp_path / "run_000.raw")
    assert any("expected 38" in line for line in failures)
    assert any("outside its window" in line for line in failures)


def test_run_follows_the_noise_of_each_decision(tmp_path):
    # 0.6 mV at mid-code leaves trial 33 at -0.257 mV, which +0.5 mV of noise keeps
    noises = (0.0, 0.0, 0.0, 0.0, 0.0, 0.5 * MV)
    make_cases.sar_run(tmp_path / "run_000.raw", 0.6 * MV, 33, -0.257 * MV, noises=noises)
    assert rtl_check.check_run(tmp_path / "run_000.raw")[1] == []
    make_cases.sar_run(tmp_path / "run_001.raw", 0.6 * MV, 33, -0.257 * MV)
    _, failures = rtl_check.check_run(tmp_path / "run_001.raw")
    assert any("expected 32" in line for line in failures)


def test_late_cal_done_fails(tmp_path):
    make_cases.sar_run(tmp_path / "run_000.raw", 5.3 * MV, 38, 0.16 * MV, done_ns=700.0)
    _, failures = rtl_check.check_run(tmp_path / "run_000.raw")
    assert any("cal_done 700" in line for line in failures)
    assert any("ends before the residual window" in line for line in failures)


@pytest.mark.parametrize("case", ["truncated.raw", "garbled.raw", None])
def test_damaged_or_missing_run_stops_the_check(tmp_path, case):
    (tmp_path / "run_000.sp").write_text("deck\n")
    if case:
        shutil.copy(CASES / case, tmp_path / "run_000.raw")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "benches/rtl_check.py")], capture_output=True, text=True,
                         env=environment, cwd=ROOT)
    assert run.returncode != 0
    assert "sweep_failures" not in run.stdout


def test_sweep_without_noise_or_every_code_fails(tmp_path):
    for index, (untrimmed, code) in enumerate([(5.3 * MV, 38), (-5.3 * MV, 25)] * 3):
        (tmp_path / f"run_{index:03d}.sp").write_text("deck\n")
        residual = untrimmed + 0.857 * MV * (32 - code)
        make_cases.sar_run(tmp_path / f"run_{index:03d}.raw", untrimmed, code, residual)
    figures, failures = rtl_check.check_folder(tmp_path)
    assert figures["codes_aimed_at"] == 2
    assert any("no run aims at: 0, 1," in line for line in failures)
    assert any("comparator noise 0.000 mV" in line for line in failures)
    assert not any(line.startswith("run_") for line in failures)
