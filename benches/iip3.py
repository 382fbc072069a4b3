#!/usr/bin/env python3
# ============================================================================
# iip3.py: two-tone intercept, IM3 slope and the simulator's floor
# ============================================================================
"""Prints the products, intercept and floor margin at every two-tone level of the
deck, then iip3_dbm at the lowest level, with the IM3 slope from there to the next.

The intercept stands only where that slope is 3 +- 0.3 dB/dB and the products at the
lowest level stand at least 20 dB over the simulator's floor.
"""

import math
import os
import sys
from pathlib import Path

from mixer_measure import (LOOP_SETTLED_MV, RawFileError, common_grid, iip3_dbm, im3_slope, read_raw, setting,
                           source_power_dbm, tone, whole_periods, window_drift)

FLOOR_DB = 20.0
SLOPE = (2.7, 3.3)


def spectrum(path, end=None):
    """Settings, out_cm drift in mV, and the wanted and product amplitudes of one run, over
    the window that ends with the run or at the given end."""
    plot = read_raw(path)[-1]
    rf, rf2, lo = (setting(plot, name) for name in ("ghz_rf", "ghz_rf2", "ghz_lo"))
    wanted = (rf - lo, rf2 - lo)
    products = (2 * wanted[0] - wanted[1], 2 * wanted[1] - wanted[0])
    time = plot["time"]
    end = time[-1] if end is None else end
    start, stop = whole_periods(end - 200e-9, end, common_grid(rf, rf2, lo))
    drift = 1e3 * window_drift(time, plot["v(xip.out_cm)"], start, stop)
    difference = plot["v(if_p)"] - plot["v(if_n)"]
    amplitude = lambda frequency: abs(tone(time, difference, frequency, start, stop))
    drive = (setting(plot, "mv_rf"), setting(plot, "mv_rf2"))
    return drive, drift, [amplitude(f) for f in wanted], [amplitude(f) for f in products]


def levels_of(runs):
    """The single-tone floor run and the two-tone levels, lowest first, checked for their form."""
    floors = [run for run in runs if run[0][1] == 0]
    levels = sorted((run for run in runs if run[0][1] != 0), key=lambda run: run[0][0])
    if len(floors) != 1 or len(levels) < 2:
        raise RawFileError("need one single-tone floor run and two or more two-tone levels")
    if any(abs(drive[0] - drive[1]) > 1e-9 for drive, *_ in levels):
        raise RawFileError("the two tones of a level must be equal")
    return floors[0], levels


def intercepts(floor, levels):
    """(power, floor margin, IM3 slope to the next level or None, intercept) at each level."""
    table = []
    for index, (drive, _, wanted, products) in enumerate(levels):
        power = source_power_dbm(2 * drive[0])
        margin = 20 * math.log10(max(products) / max(floor[3]))
        slope = None
        if index + 1 < len(levels):
            above = levels[index + 1]
            slope = im3_slope([(power, products), (source_power_dbm(2 * above[0][0]), above[3])])
        table.append((power, margin, slope, iip3_dbm(power, wanted, products)))
    return table


def main(folder):
    floor, levels = levels_of([spectrum(path) for path in sorted(Path(folder).glob("iip3_*.raw"))])

    for drive, drift, _, _ in [floor] + levels:
        print(f"out_cm_drift_{source_power_dbm(2 * drive[0]):+.0f}dbm_mv = {drift:.4f}")
    if any(abs(drift) > LOOP_SETTLED_MV for _, drift, _, _ in [floor] + levels):
        print(f"iip3 withheld: out_cm moves more than {LOOP_SETTLED_MV} mV from one window to the next")
        return 1

    # each level against the floor, then the slope to the next level up
    table = intercepts(floor, levels)
    for (power, margin, slope, intercept), (_, _, wanted, products) in zip(table, levels):
        name = f"{-power:.0f}dbm"
        print(f"iip3_at_{name}_dbm = {intercept:.3f}")
        print(f"im3_at_{name}_dbc = {20 * math.log10(max(products) / min(wanted)):.2f}")
        print(f"floor_margin_at_{name}_db = {margin:.2f}")
        if slope is not None:
            print(f"im3_slope_from_{name} = {slope:.3f}")

    power, margin, slope, intercept = table[0]
    print(f"level_dbm = {power:.2f}")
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
