#!/usr/bin/env python3
# ============================================================================
# power.py: supply power, V1, IF level and sink margin
# ============================================================================
"""Prints power_mw and the bias figures of the power bench.

The sink margin is VDS - VDSAT of the follower's sink at the lowest IF level of the
window, less the 60 mV peak that a -36 dBm two-tone adds on each IF pin.
"""

import os
import sys
from pathlib import Path

import numpy as np

from mixer_measure import common_grid, mean_over, read_raw, setting, whole_periods

SWING_V = 60e-3


def main(folder):
    plot = read_raw(Path(folder) / "power.raw")[-1]
    time = plot["time"]
    start, stop = whole_periods(time[-1] - 200e-9, time[-1], common_grid(setting(plot, "ghz_lo"), setting(plot, "ghz_clk")))
    mean = lambda name: mean_over(time, plot[name], start, stop)
    inside = (time >= start) & (time <= stop)
    current = -mean("i(vdd)")
    power = -mean_over(time, plot["v(vdd)"] * plot["i(vdd)"], start, stop)
    vdsat = float(np.max(plot["v(@n.xip.xifbuf.xmsp.nsg13_lv_nmos[vdss])"][inside]))
    lowest = float(min(np.min(plot["v(if_p)"][inside]), np.min(plot["v(if_n)"][inside])))
    print(f"supply_ma = {1e3 * current:.4f}")
    print(f"power_mw = {1e3 * power:.4f}")
    print(f"v1_v = {mean('v(xip.xcore.v1p)'):.4f}")
    print(f"if_level_v = {(mean('v(if_p)') + mean('v(if_n)')) / 2:.4f}")
    print(f"sink_margin_mv = {1e3 * (lowest - SWING_V - vdsat):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
