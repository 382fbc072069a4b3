# ============================================================================
# test_measure.py: known answers for the measurement package
# ============================================================================
import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from mixer_measure import (RawFileError, common_grid, crossing, gain_db, iip3_dbm, im3_slope, image_rejection_db,
                           mean_over, quadrature, read_raw, setting, source_power_dbm, start_up_events, tone,
                           whole_periods)
from mixer_measure.figures import source_amplitude

CASES = Path(__file__).resolve().parent / "cases"

# typed in from the generator, make_cases.py
IIP3_DBM = -7.0
IF_AMPLITUDE = 35.0e-3


def products(folder, power_dbm, first, second):
    """Fundamentals and third-order products of one two-tone rawfile, tones given in either order."""
    plot = read_raw(folder / f"two_tone_{abs(power_dbm):g}dbm.raw")[-1]
    time, difference = plot["time"], plot["v(if_p)"] - plot["v(if_n)"]
    start, stop = whole_periods(time[0], time[-1], 5e6)
    amplitude = lambda frequency: abs(tone(time, difference, frequency, start, stop))
    return ([amplitude(first), amplitude(second)],
            [amplitude(2 * first - second), amplitude(2 * second - first)])


# ---------------------------------------------------------------------------
# Intercept
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(45e6, 50e6), (50e6, 45e6)])
@pytest.mark.parametrize("power_dbm", [-40.0, -36.0])
def test_intercept_known_in_both_orders(synthetic, power_dbm, first, second):
    fundamentals, third = products(synthetic, power_dbm, first, second)
    assert iip3_dbm(power_dbm, fundamentals, third) == pytest.approx(IIP3_DBM, abs=0.02)


def test_intercept_takes_the_worse_product(synthetic):
    fundamentals, third = products(synthetic, -40.0, 45e6, 50e6)
    better = -40.0 + 20 * math.log10(min(fundamentals) / min(third)) / 2
    assert better > IIP3_DBM + 0.7
    assert iip3_dbm(-40.0, fundamentals, list(reversed(third))) == pytest.approx(IIP3_DBM, abs=0.02)


def test_slope_is_three_in_either_order(synthetic):
    low, high = products(synthetic, -40.0, 45e6, 50e6)[1], products(synthetic, -36.0, 50e6, 45e6)[1]
    assert im3_slope([(-40.0, low), (-36.0, high)]) == pytest.approx(3.0, abs=0.01)
    assert im3_slope([(-36.0, high), (-40.0, low)]) == pytest.approx(3.0, abs=0.01)


def test_slope_needs_two_levels_apart():
    with pytest.raises(ValueError):
        im3_slope([(-40.0, [1e-5]), (-39.9, [1.1e-5])])


# ---------------------------------------------------------------------------
# Tone, gain, mean and edges
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tone_plot(synthetic):
    return read_raw(synthetic / "tone_and_edges.raw")[-1]


def test_tone_is_the_peak_amplitude_of_the_difference(tone_plot):
    time = tone_plot["time"]
    start, stop = whole_periods(time[0], time[-1], 15e6)
    difference = tone_plot["v(if_p)"] - tone_plot["v(if_n)"]
    assert abs(tone(time, difference, 45e6, start, stop)) == pytest.approx(IF_AMPLITUDE, rel=2e-3)
    assert abs(tone(time, tone_plot["v(if_p)"], 45e6, start, stop)) == pytest.approx(IF_AMPLITUDE / 2, rel=2e-3)


def test_gain_of_known_amplitudes():
    rf = source_amplitude(-40.0)
    assert rf == pytest.approx(8.944e-3, rel=1e-3)
    assert source_power_dbm(rf) == pytest.approx(-40.0, abs=1e-9)
    assert gain_db(IF_AMPLITUDE, rf) == pytest.approx(11.850, abs=0.005)
    assert gain_db(rf, IF_AMPLITUDE) == pytest.approx(-11.850, abs=0.005)


def test_mean_over_whole_periods_drops_the_ripple(tone_plot):
    time = tone_plot["time"]
    start, stop = whole_periods(time[0], time[-1], 15e6)
    assert mean_over(time, tone_plot["v(if_p)"], start, stop) == pytest.approx(0.25, abs=2e-5)


def test_crossing_takes_the_edge_asked_for(tone_plot):
    time, done = tone_plot["time"], tone_plot["v(cal_done)"]
    assert crossing(time, done, 0.6, rising=True) == pytest.approx(150.5e-9, abs=0.05e-9)
    assert crossing(time, done, 0.6, rising=False) == pytest.approx(50.5e-9, abs=0.05e-9)
    assert crossing(time, done, 0.6, rising=True, after=160e-9) is None


def start_up_plot(release_ns):
    """VDD ramped to 1.2 V by 200 ns, a cal_done pulse before any release, cal_done again at 900 ns."""
    time = np.linspace(0, 1000e-9, 10001)
    step = lambda at_ns: np.where(time >= at_ns * 1e-9, 1.2, 0.0)
    done = step(900) + np.where((time >= 100e-9) & (time < 120e-9), 1.2, 0.0)
    return {"time": time, "v(vdd)": np.minimum(time / 200e-9, 1.0) * 1.2,
            "v(rst_n)": step(release_ns) if release_ns else np.zeros_like(time), "v(cal_done)": done}


def test_start_up_events_read_done_after_the_release():
    supply, ninety, release, done = start_up_events(start_up_plot(500))
    assert supply == pytest.approx(1.2)
    assert ninety == pytest.approx(180e-9, abs=0.1e-9)
    assert release == pytest.approx(500e-9, abs=0.1e-9)
    assert done == pytest.approx(900e-9, abs=0.1e-9)


def test_start_up_events_without_a_release_give_no_done():
    _, ninety, release, done = start_up_events(start_up_plot(None))
    assert ninety == pytest.approx(180e-9, abs=0.1e-9)
    assert release is None and done is None


def test_window_outside_the_run_fails(tone_plot):
    with pytest.raises(ValueError, match="outside the run"):
        tone(tone_plot["time"], tone_plot["v(if_p)"], 45e6, 100e-9, 300e-9)


# ---------------------------------------------------------------------------
# Deck settings
# ---------------------------------------------------------------------------

def test_settings_read_in_si_units(synthetic):
    plot = read_raw(synthetic / "two_tone_40dbm.raw")[-1]
    assert setting(plot, "ghz_lo") == pytest.approx(1855e6)
    assert 2 * setting(plot, "mv_rf") == pytest.approx(source_amplitude(-40.0), rel=1e-9)
    assert common_grid(setting(plot, "ghz_rf"), setting(plot, "ghz_rf2"), setting(plot, "ghz_lo")) == 5e6


def test_setting_that_moves_fails(tone_plot):
    with pytest.raises(RawFileError, match="not a constant"):
        setting({"v(mv_drive)": tone_plot["v(if_p)"]}, "mv_drive")


def test_setting_without_a_unit_fails(tone_plot):
    with pytest.raises(RawFileError, match="starts with one of"):
        setting(tone_plot, "if_p")


# ---------------------------------------------------------------------------
# Damaged rawfiles
# ---------------------------------------------------------------------------

def test_truncated_rawfile_fails():
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(CASES / "truncated.raw")


def test_garbled_rawfile_fails():
    with pytest.raises(RawFileError, match="gives no count"):
        read_raw(CASES / "garbled.raw")


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(RawFileError, match="no rawfile"):
        read_raw(tmp_path / "band.raw")


def test_missing_vector_is_named(tone_plot):
    with pytest.raises(RawFileError, match="no vector v.out_p."):
        tone_plot["v(out_p)"]


# ---------------------------------------------------------------------------
# Quadrature and image rejection
# ---------------------------------------------------------------------------

def test_quadrature_reads_either_sense_alike():
    assert quadrature(1.0, 1j) == pytest.approx((0.0, 0.0), abs=1e-12)
    assert quadrature(1.0, -1j) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_quadrature_error_and_imbalance_of_a_tone_pair():
    error, imbalance = quadrature(0.9 * cmath.exp(1j * 0.3), cmath.exp(1j * (0.3 - math.radians(93))))
    assert error == pytest.approx(3.0)
    assert imbalance == pytest.approx(20 * math.log10(0.9))


def test_quadrature_of_a_silent_path_fails():
    with pytest.raises(ValueError):
        quadrature(1.0, 0.0)


def test_image_rejection_of_one_degree_and_a_fifth_of_a_db():
    assert image_rejection_db(1.0, 0.2) == pytest.approx(36.805, abs=1e-3)
    assert image_rejection_db(-1.0, -0.2) == pytest.approx(image_rejection_db(1.0, 0.2))
