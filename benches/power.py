#!/usr/bin/env python3
# ============================================================================
# power.py: supply power, V1, Rd and quad currents, IF level, sink margin
# ============================================================================
"""Prints power_mw and the bias figures of the power bench.

The sink margin is VDS - VDSAT of the follower's sink at the lowest IF level of the
window, less the 60 mV peak that a -36 dBm two-tone adds on each IF pin.
"""

import os
import sys
from pathlib import Path

import numpy as np

from mixer_measure import mean_over, read_raw, whole_periods

LO = 960e6
SWING_V = 60e-3


def main(folder):
    plot = read_raw(Path(folder) / "power.raw")[-1]
    time = plot["time"]
    start, stop = whole_periods(time[-1] - 200e-9, time[-1], 20e6)
    mean = lambda name: mean_over(time, plot[name], start, stop)
    inside = (time >= start) & (time <= stop)
    current = -mean("i(vdd)")
    power = -mean_over(time, plot["v(vdd)"] * plot["i(vdd)"], start, stop)
    rf_pair = mean("i(@n.xip.xcore.xm1.nsg13_lv_nmos[ids])")
    quad = mean("i(@n.xip.xcore.xm3.nsg13_lv_nmos[ids])") + mean("i(@n.xip.xcore.xm4.nsg13_lv_nmos[ids])")
    vdsat = float(np.max(plot["v(@n.xip.xifbuf.xmsp.nsg13_lv_nmos[vdss])"][inside]))
    lowest = float(min(np.min(plot["v(if_p)"][inside]), np.min(plot["v(if_n)"][inside])))
    print(f"supply_ma = {1e3 * current:.4f}")
    print(f"power_mw = {1e3 * power:.4f}")
    print(f"v1_v = {mean('v(xip.xcore.v1p)'):.4f}")
    print(f"rf_pair_ma = {1e3 * rf_pair:.4f}")
    print(f"i_rd_ma = {1e3 * (rf_pair - quad):.4f}")
    print(f"quad_ma = {1e3 * quad:.4f}")
    print(f"if_level_v = {(mean('v(if_p)') + mean('v(if_n)')) / 2:.4f}")
    print(f"sink_margin_mv = {1e3 * (lowest - SWING_V - vdsat):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
