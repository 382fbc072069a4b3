#!/usr/bin/env python3
# ============================================================================
# cal.py: IF offset before and after calibration, and its time
# ============================================================================
"""Prints offset_pre_mv, offset_mv and done_ns of the cal bench.

The offset before trim is the mean of if_p - if_n over 48 LO periods just before
the release, with the code at mid-scale. The offset after trim is the same mean
over 96 LO periods, starting 50 ns after cal_done. Nothing is printed unless the
common-mode loop had settled before the release and cal_done rose.
"""

import os
import sys
from pathlib import Path

import numpy as np

from mixer_measure import LOOP_SETTLED_MV, crossing, mean_over, read_raw, setting

SETTLE_AFTER_DONE = 50e-9


def main(folder):
    plot = read_raw(Path(folder) / "cal.raw")[-1]
    time = plot["time"]
    period = 1 / setting(plot, "ghz_lo")
    supply = float(np.max(plot["v(rst_n)"]))
    difference = plot["v(if_p)"] - plot["v(if_n)"]
    release = crossing(time, plot["v(rst_n)"], supply / 2, rising=True)
    if release is None:
        print("figures withheld: rst_n was never released")
        return 1

    before = (release - 48 * period, release)
    out_cm = plot["v(xip.out_cm)"]
    drift = mean_over(time, out_cm, *before) - mean_over(time, out_cm, before[0] - 48 * period, before[0])
    print(f"out_cm_drift_mv = {1e3 * drift:.4f}")
    if abs(1e3 * drift) > LOOP_SETTLED_MV:
        print("figures withheld: the common-mode loop still moved when the reset was released")
        return 1
    print(f"offset_pre_mv = {abs(1e3 * mean_over(time, difference, *before)):.4f}")

    done = crossing(time, plot["v(cal_done)"], supply / 2, rising=True, after=release)
    if done is None:
        print("figures withheld: cal_done never rose")
        return 1
    print(f"done_ns = {1e9 * (done - release):.2f}")
    code = sum(int(plot[f"v(d{bit})"][-1] > supply / 2) << bit for bit in range(6))
    print(f"code = {code}")
    after = (done + SETTLE_AFTER_DONE, done + SETTLE_AFTER_DONE + 96 * period)
    print(f"offset_mv = {abs(1e3 * mean_over(time, difference, *after)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
