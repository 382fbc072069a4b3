# ============================================================================
# test_cal200_record.py: figures and judgement of the calibration record
# ============================================================================
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("cal200_record", ROOT / "doc/cal200_record.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)

GOOD = """block_offset_mv = -4.8961
dac_step_mv = 0.8175
dac_center = 31.865
comparator_offset_mv = 1.1448
if_level_v = 0.4536
code = 24
done_ns = 487.64
offset_pre_mv = 5.0069
offset_mv = 1.5334
"""


def sample(folder, seed, text):
    path = folder / f"tt_sample_{seed}"
    path.mkdir(parents=True, exist_ok=True)
    (path / "command.log").write_text(text)


def test_sample_figures_are_read(tmp_path):
    sample(tmp_path, 1, "SIGNOFF_SEED=1\n" + GOOD)
    figures, withheld = record.read_sample(tmp_path / "tt_sample_1/command.log")
    assert withheld == ""
    assert figures["offset_mv"] == pytest.approx(1.5334)
    assert figures["block_offset_mv"] == pytest.approx(-4.8961)


def test_withheld_sample_keeps_its_reason(tmp_path):
    sample(tmp_path, 1, "block_offset_mv = 3.0\nfigures withheld: cal_done never rose\n")
    figures, withheld = record.read_sample(tmp_path / "tt_sample_1/command.log")
    assert withheld == "cal_done never rose"
    assert record.failure(figures, withheld) == "no figures: cal_done never rose"


@pytest.mark.parametrize("text", [GOOD.replace("offset_mv = 1.5334", "offset_mv = about 1.5"),
                                  GOOD.replace("offset_mv = 1.5334\n", "")])
def test_garbled_or_short_sample_stops_the_record(tmp_path, text):
    sample(tmp_path, 1, text)
    with pytest.raises(record.RecordError):
        record.read_sample(tmp_path / "tt_sample_1/command.log")


def test_missing_sample_stops_the_record(tmp_path):
    sample(tmp_path, 1, GOOD)
    with pytest.raises(record.RecordError):
        record.record(2, tmp_path, tmp_path / "cal200.rst", tmp_path / "cal200.png")


def test_limits_of_offset_and_time():
    figures = dict(offset_mv=4.99, done_ns=599.0)
    assert record.failure(figures, "") == ""
    assert "5.01 mV" in record.failure(dict(figures, offset_mv=5.01), "")
    assert "612.0 ns" in record.failure(dict(figures, done_ns=612.0), "")


def test_histogram_counts_each_value_once():
    edges = [0.0, 1.0, 2.0, math.inf]
    assert record.histogram([0.5, 1.0, 1.5, 7.0, 0.0], edges) == [2, 2, 1]
    with pytest.raises(record.RecordError):
        record.histogram([math.nan], edges)


def test_record_counts_the_failing_seed(tmp_path):
    sample(tmp_path, 1, GOOD)
    sample(tmp_path, 2, GOOD.replace("offset_mv = 1.5334", "offset_mv = 7.2500"))
    passed = record.record(2, tmp_path, tmp_path / "cal200.rst", tmp_path / "cal200.png")
    text = (tmp_path / "cal200.rst").read_text()
    assert passed == 1
    assert "1 of 2 seeds (50.0%)" in text
    assert "offset after trim 7.25 mV" in text
    assert (tmp_path / "cal200.png").stat().st_size > 1000


# ---------------------------------------------------------------------------
# Per-seed parameters and offsets
# ---------------------------------------------------------------------------

spec = importlib.util.spec_from_file_location("cal200", ROOT / "benches/cal200.py")
cal200 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cal200)
make_spec = importlib.util.spec_from_file_location("make_cases", ROOT / "tests/cases/make_cases.py")
make_cases = importlib.util.module_from_spec(make_spec)
make_spec.loader.exec_module(make_cases)


def pins(offset, level=0.45):
    return {"if_p": level + offset / 2, "if_n": level - offset / 2}


def test_path_parameters_reproduce_the_pins_behind_the_divider():
    # 0.8 mV a code, and code 32 0.1 mV above the line through codes 0 and 63
    points = {0: pins(30.0e-3), 32: pins(30.0e-3 - 32 * 0.8e-3 + 0.1e-3), 63: pins(30.0e-3 - 63 * 0.8e-3)}
    parameters, block, expected, line, level = cal200.path_parameters(points)
    assert line["dac_step"] == pytest.approx(0.8e-3)
    assert parameters["dac_step"] == pytest.approx(0.84e-3)
    assert parameters["off_p"] - parameters["off_n"] == pytest.approx(1.05 * block)
    assert parameters["off_p"] > 0 > parameters["off_n"]
    assert parameters["if_level"] == pytest.approx(1.05 * 0.45)
    assert block == pytest.approx(4.5e-3)
    assert expected == pytest.approx(4.4e-3)


def test_offsets_before_and_after_trim(tmp_path):
    make_cases.sar_run(tmp_path / "cal.raw", -7.5e-3, 23, 0.4e-3)
    result = cal200.measure(tmp_path / "cal.raw")
    assert result["before"] == pytest.approx(-7.5e-3, abs=1e-6)
    assert result["after"] == pytest.approx(0.4e-3, abs=1e-6)
    assert result["done"] == pytest.approx(487.5e-9, abs=0.2e-9)
    assert result["code"] == 23


def test_damaged_calibration_run_gives_no_offsets(tmp_path):
    (tmp_path / "cal.raw").write_bytes((ROOT / "tests/cases/truncated.raw").read_bytes())
    with pytest.raises(cal200.CalError):
        cal200.measure(tmp_path / "cal.raw")
