#!/usr/bin/env python3
# ============================================================================
# gain.py: conversion gain of a band bench
# ============================================================================
"""Prints gain_db of a band bench, or withholds it while the loop still moves, and
lo_settle_ns, the time from the LO's start until out_cm's mean over each LO period
stays within LOOP_SETTLED_MV of its mean over the gain window.

The band benches start the LO at t = 0 from an operating point with the LO off, so
the time is counted from the start of the run.
"""

import os
import sys
from pathlib import Path

from mixer_measure import (LOOP_SETTLED_MV, common_grid, gain_db, mean_over, read_raw, setting, settled_since, tone,
                           whole_periods, window_drift)


def settled_window(time, out_cm, grid, stop):
    """The last whole-period window, and the move of out_cm's mean from the window before, in mV."""
    start, stop = whole_periods(stop - 200e-9, stop, grid)
    return start, stop, 1e3 * window_drift(time, out_cm, start, stop)


def conversion(plot, end):
    """Gain window ending at end, out_cm's drift into it in mV, and the IF amplitude over it in V."""
    rf, lo = setting(plot, "ghz_rf"), setting(plot, "ghz_lo")
    time = plot["time"]
    start, stop, drift = settled_window(time, plot["v(xip.out_cm)"], common_grid(rf, lo), end)
    return start, stop, drift, abs(tone(time, plot["v(if_p)"] - plot["v(if_n)"], rf - lo, start, stop))


def main(folder):
    plot = read_raw(Path(folder) / "band.raw")[-1]

    # open-circuit differential drive, both sides of the source
    rf_amplitude = 2 * setting(plot, "mv_rf")
    time, out_cm = plot["time"], plot["v(xip.out_cm)"]
    start, stop, drift, if_amplitude = conversion(plot, time[-1])
    print(f"out_cm_drift_mv = {drift:.4f}")
    if abs(drift) > LOOP_SETTLED_MV:
        print(f"gain withheld: out_cm moves {drift:.3f} mV from the window before, more than {LOOP_SETTLED_MV} mV")
        return 1

    period = 1 / setting(plot, "ghz_lo")
    settled = settled_since(time, out_cm, period, mean_over(time, out_cm, start, stop), 1e-3 * LOOP_SETTLED_MV)
    if settled is None:
        print(f"lo_settle_ns withheld: out_cm's mean over the last LO period lies more than {LOOP_SETTLED_MV} mV "
              "from its mean over the gain window")
    else:
        print(f"lo_settle_ns = {1e9 * settled:.1f}")

    print(f"if_amplitude_mv = {1e3 * if_amplitude:.4f}")
    print(f"gain_db = {gain_db(if_amplitude, rf_amplitude):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
