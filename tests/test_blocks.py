# ============================================================================
# test_blocks.py: known answers for the model's block measurements
# ============================================================================
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from mixer_measure import RawFileError, source_power_dbm
from mixer_measure.blocks import (BlockRunError, cubic_fit, dac_line, decision_threshold, flatten, intercept_amplitude,
                                  printed, single_pole, thevenin)
from mixer_measure.figures import source_amplitude

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


make_cases = load("make_cases", TESTS / "cases" / "make_cases.py")
model_bench = load("model_bench", ROOT / "benches" / "model.py")


# ---------------------------------------------------------------------------
# Third-order coefficient and intercept
# ---------------------------------------------------------------------------

def test_cubic_fit_finds_the_taylor_coefficients():
    x = np.linspace(-40e-3, 40e-3, 81)
    y = 0.1 + 3.0 * x + 0.5 * x**2 - 20.0 * x**3 + 2.0 * x**4 + 50.0 * x**5
    a1, a3 = cubic_fit(x, y)
    assert a1 == pytest.approx(3.0, rel=1e-6)
    assert a3 == pytest.approx(-20.0, rel=1e-6)
    a1, a3 = cubic_fit(x, -y)
    assert (a1, a3) == (pytest.approx(-3.0, rel=1e-6), pytest.approx(20.0, rel=1e-6))


def test_intercept_of_the_model_equation():
    # the model's own compression, x - 4/3 x^3 / a^2, has its intercept at a
    amplitude = source_amplitude(-8.0)
    x = np.linspace(-40e-3, 40e-3, 81)
    a1, a3 = cubic_fit(x, 10.0 * (x - 4.0 / 3.0 * x**3 / amplitude**2))
    assert intercept_amplitude(a1, a3) == pytest.approx(amplitude, rel=1e-6)
    assert source_power_dbm(intercept_amplitude(-a1, -a3)) == pytest.approx(-8.0, abs=1e-6)
    assert intercept_amplitude(10.0, -30.0) == pytest.approx(2.0 / 3.0, rel=1e-12)


def test_expanding_or_linear_stage_has_no_intercept():
    with pytest.raises(BlockRunError):
        intercept_amplitude(10.0, 30.0)
    with pytest.raises(BlockRunError):
        intercept_amplitude(10.0, 0.0)


def test_cubic_fit_refuses_a_bad_sweep():
    x = np.linspace(0, 40e-3, 81)
    with pytest.raises(BlockRunError, match="straddle"):
        cubic_fit(x, x)
    with pytest.raises(BlockRunError, match="same length"):
        cubic_fit(np.linspace(-1, 1, 9), np.zeros(8))
    with pytest.raises(BlockRunError, match="not finite"):
        cubic_fit(np.linspace(-1, 1, 9), np.full(9, np.nan))


# ---------------------------------------------------------------------------
# Comparator offset
# ---------------------------------------------------------------------------

def ramp(up_threshold, down_threshold):
    levels = np.concatenate((np.linspace(-4e-3, 4e-3, 81), np.linspace(3.9e-3, -4e-3, 80)))
    top = int(np.argmax(levels))
    decisions = np.where(np.arange(levels.size) <= top, levels > up_threshold, levels > down_threshold).astype(int)
    return levels, decisions


@pytest.mark.parametrize("up, down", [(0.75e-3, 0.45e-3), (-0.45e-3, -0.75e-3)])
def test_offset_is_the_mean_of_both_thresholds(up, down):
    offset, hysteresis = decision_threshold(*ramp(up, down))
    assert offset == pytest.approx((up + down) / 2, abs=1e-9)
    assert hysteresis == pytest.approx(up - down, abs=1e-9)


def test_comparator_that_never_flips_fails():
    levels, decisions = ramp(5e-3, 5e-3)
    with pytest.raises(BlockRunError, match="never changed"):
        decision_threshold(levels, decisions)


def test_garbled_decision_fails():
    levels, decisions = ramp(0.0, 0.0)
    decisions[3] = 2
    with pytest.raises(BlockRunError, match="neither"):
        decision_threshold(levels, decisions)


# ---------------------------------------------------------------------------
# DAC line
# ---------------------------------------------------------------------------

def test_dac_line_of_a_linear_dac():
    line = lambda code: 2e-3 - 0.8e-3 * (code - 31)
    dac = dac_line({code: line(code) for code in (0, 32, 63)})
    assert dac["dac_step"] == pytest.approx(0.8e-3, rel=1e-9)
    assert dac["dac_center"] == pytest.approx(32.0, abs=1e-9)
    assert dac["span_up"] == pytest.approx(25.6e-3, rel=1e-9)
    assert dac["span_down"] == pytest.approx(24.8e-3, rel=1e-9)


def test_dac_centre_moves_with_the_midcode_error():
    line = lambda code: 2e-3 - 0.8e-3 * (code - 31)
    offsets = {code: line(code) for code in (0, 32, 63)}
    offsets[32] += 0.4e-3
    assert dac_line(offsets)["dac_center"] == pytest.approx(31.5, abs=1e-9)


def test_dac_steering_the_wrong_way_fails():
    line = lambda code: -2e-3 + 0.8e-3 * (code - 31)
    with pytest.raises(BlockRunError, match="does not fall"):
        dac_line({code: line(code) for code in (0, 32, 63)})
    with pytest.raises(BlockRunError, match="code 63"):
        dac_line({0: 1e-3, 32: 0.0})


# ---------------------------------------------------------------------------
# Follower
# ---------------------------------------------------------------------------

def test_thevenin_of_a_loaded_source():
    gain, impedance, load = 0.89 - 0.003j, 123.0 - 1.0j, 1000.0 / (1 + 0.28j)
    v_out = gain * 1.0 * load / (load + impedance)
    probe = 0.5 * (impedance * load / (impedance + load))
    found_gain, found_impedance = thevenin(v_out, v_out / load, 1.0, probe, probe / load - 0.5)
    assert found_gain == pytest.approx(gain, rel=1e-12)
    assert found_impedance == pytest.approx(impedance, rel=1e-12)


def test_thevenin_without_drive_fails():
    with pytest.raises(BlockRunError):
        thevenin(0.8, 1e-3, 0.0, 1.0, 1e-3)


def test_single_pole_from_two_frequencies():
    pole = 7e9
    response = lambda frequency: 0.89 / (1 + 1j * frequency / pole)
    assert single_pole(response(45e6), response(450e6), 45e6, 450e6) == pytest.approx(pole, rel=1e-6)
    with pytest.raises(BlockRunError, match="no roll-off"):
        single_pole(response(450e6), response(45e6), 45e6, 450e6)


# ---------------------------------------------------------------------------
# Decks and logs
# ---------------------------------------------------------------------------

def test_flatten_leaves_out_provided_blocks(tmp_path):
    (tmp_path / "block.spice").write_text(".subckt block a b\nR1 a b 1k\n.ends block\n")
    (tmp_path / "other.spice").write_text(".subckt other a\nR1 a 0 1k\n.ends other\n")
    (tmp_path / "top.spice").write_text(".include block.spice\n.include other.spice\nXb 1 2 block\n")
    text = flatten(tmp_path / "top.spice", frozenset({"block"}))
    assert ".subckt other" in text and ".subckt block" not in text


def test_flatten_with_a_missing_include_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".include nothing.spice\n")
    with pytest.raises(BlockRunError, match="missing"):
        flatten(tmp_path / "top.spice")


def test_printed_values_must_all_be_there():
    log = "level_p = 4.539219813747e-01\nload_p = nan\nnoise\n"
    assert printed(log, ["level_p"], "run") == {"level_p": pytest.approx(0.4539219813747)}
    with pytest.raises(BlockRunError, match="load_p"):
        printed(log, ["level_p", "load_p"], "run")


# ---------------------------------------------------------------------------
# Conversion gain of the transistor and model runs
# ---------------------------------------------------------------------------

def conversion_raw(path, drift):
    random = np.random.default_rng(3)
    time = make_cases.uneven_time(700e-9, 20e-12, random)
    rf_amplitude = source_amplitude(-40.0)
    core, pins = 5.0 * rf_amplitude, 4.0 * rf_amplitude
    phase = 2 * math.pi * 45e6 * time + 0.7
    ripple = 5e-3 * np.cos(2 * math.pi * 1855e6 * time)
    settings = {"v(ghz_rf)": 1.9, "v(ghz_lo)": 1.855, "v(mv_rf)": 1e3 * rf_amplitude / 2}
    constant = lambda value: np.full(time.size, value)
    make_cases.write_raw(path, "conversion", ["time", "v(if_p)", "v(if_n)", "v(xip.out_p)", "v(xip.out_n)",
                                              "v(xip.out_cm)", *settings],
                         [time, 0.45 + ripple + pins / 2 * np.cos(phase), 0.45 + ripple - pins / 2 * np.cos(phase),
                          0.83 - core / 2 * np.sin(phase), 0.83 + core / 2 * np.sin(phase), 0.83 + drift * time / 700e-9,
                          *(constant(value) for value in settings.values())])


def test_conversion_gain_at_pins_and_load_nodes(tmp_path):
    conversion_raw(tmp_path / "conversion.raw", drift=0.0)
    result = model_bench.conversion(tmp_path / "conversion.raw")
    assert 20 * math.log10(result["pins"]) == pytest.approx(20 * math.log10(4.0), abs=0.01)
    assert 20 * math.log10(result["core"]) == pytest.approx(20 * math.log10(5.0), abs=0.01)
    assert model_bench.conversion(tmp_path / "conversion.raw", loads=False).keys() == {"pins"}


def test_conversion_withheld_while_the_loop_moves(tmp_path):
    conversion_raw(tmp_path / "conversion.raw", drift=20e-3)
    with pytest.raises(model_bench.Withheld, match="out_cm"):
        model_bench.conversion(tmp_path / "conversion.raw")


def test_conversion_of_a_truncated_run_fails():
    with pytest.raises(RawFileError):
        model_bench.conversion(TESTS / "cases" / "truncated.raw")
