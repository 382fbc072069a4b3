#!/usr/bin/env python3
# ============================================================================
# iip3.py: two-tone intercept, IM3 slope and the simulator's floor
# ============================================================================
"""Prints iip3_dbm at -40 dBm a tone, the IM3 slope to -36 dBm, and the floor margin.

The intercept stands only where the slope is 3 +- 0.3 dB/dB and a single tone at
-40 dBm leaves the product frequencies at least 20 dB under the products at -40 dBm.
"""

import math
import os
import sys
from pathlib import Path

from mixer_measure import LOOP_SETTLED_MV, iip3_dbm, im3_slope, read_raw, tone, whole_periods, window_drift
from mixer_measure.figures import source_power_dbm

WANTED = (45e6, 50e6)
PRODUCTS = (2 * 45e6 - 50e6, 2 * 50e6 - 45e6)
LEVELS = {"low": 2 * 4.472e-3, "high": 2 * 7.088e-3, "floor": 2 * 4.472e-3}
GRID = 5e6
FLOOR_DB = 20.0
SLOPE = (2.7, 3.3)


def spectrum(folder, name):
    plot = read_raw(Path(folder) / f"iip3_{name}.raw")[-1]
    time = plot["time"]
    start, stop = whole_periods(time[-1] - 200e-9, time[-1], GRID)
    drift = 1e3 * window_drift(time, plot["v(xip.out_cm)"], start, stop)
    difference = plot["v(if_p)"] - plot["v(if_n)"]
    amplitude = lambda frequency: abs(tone(time, difference, frequency, start, stop))
    return drift, [amplitude(f) for f in WANTED], [amplitude(f) for f in PRODUCTS]


def main(folder):
    runs = {name: spectrum(folder, name) for name in LEVELS}
    for name, (drift, _, _) in runs.items():
        print(f"out_cm_drift_{name}_mv = {drift:.4f}")
    if any(abs(drift) > LOOP_SETTLED_MV for drift, _, _ in runs.values()):
        print(f"iip3 withheld: out_cm moves more than {LOOP_SETTLED_MV} mV from one window to the next")
        return 1
    power = {name: source_power_dbm(amplitude) for name, amplitude in LEVELS.items()}
    low, high, floor = runs["low"], runs["high"], runs["floor"]
    margin = 20 * math.log10(max(low[2]) / max(floor[2]))
    slope = im3_slope([(power["low"], low[2]), (power["high"], high[2])])
    intercept = iip3_dbm(power["low"], low[1], low[2])
    print(f"im3_low_dbc = {20 * math.log10(max(low[2]) / min(low[1])):.2f}")
    print(f"iip3_high_dbm = {iip3_dbm(power['high'], high[1], high[2]):.3f}")
    print(f"floor_margin_db = {margin:.2f}")
    print(f"im3_slope = {slope:.3f}")
    if margin < FLOOR_DB:
        print(f"iip3 withheld: the floor lies only {margin:.1f} dB under the products")
        return 1
    if not SLOPE[0] <= slope <= SLOPE[1]:
        print(f"iip3 withheld: the IM3 slope {slope:.2f} lies outside {SLOPE[0]} to {SLOPE[1]} dB/dB")
        return 1
    print(f"iip3_dbm = {intercept:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
