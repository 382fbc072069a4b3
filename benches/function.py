#!/usr/bin/env python3
# ============================================================================
# function.py: gain of the whole IP after its own calibration
# ============================================================================
"""Prints gain_db of the function bench only if cal_done rose before the RF started.

The gain window is the last 200 ns (three periods of 15 MHz), and it stands only
if the common-mode loop's out_cm moved less than LOOP_SETTLED_MV since the window
before.
"""

import os
import sys
from pathlib import Path

from mixer_measure import (LOOP_SETTLED_MV, common_grid, gain_db, mean_over, read_raw, setting, start_up_events, tone,
                           whole_periods, window_drift)


def main(folder):
    plot = read_raw(Path(folder) / "function.raw")[-1]
    time = plot["time"]
    rf, lo, rf_start = setting(plot, "ghz_rf"), setting(plot, "ghz_lo"), setting(plot, "ns_rf")
    rf_amplitude = 2 * setting(plot, "mv_rf")
    supply, ninety, release, done = start_up_events(plot)
    if ninety is None or release is None:
        print("gain withheld: VDD never reached 90% or rst_n was never released")
        return 1
    print(f"reset_after_supply_ns = {1e9 * (release - ninety):.1f}")
    if done is None or done > rf_start:
        print("gain withheld: cal_done did not rise before the RF started")
        return 1
    print(f"done_ns = {1e9 * (done - release):.2f}")
    difference = plot["v(if_p)"] - plot["v(if_n)"]
    print(f"trimmed_offset_mv = {1e3 * mean_over(time, difference, done + 50e-9, done + 150e-9):.4f}")
    start, stop = whole_periods(time[-1] - 200e-9, time[-1], common_grid(rf, lo))
    drift = 1e3 * window_drift(time, plot["v(xip.out_cm)"], start, stop)
    print(f"out_cm_drift_mv = {drift:.4f}")
    if abs(drift) > LOOP_SETTLED_MV:
        print(f"gain withheld: out_cm moved more than {LOOP_SETTLED_MV} mV from the window before")
        return 1
    print(f"gain_db = {gain_db(abs(tone(time, difference, rf - lo, start, stop)), rf_amplitude):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
