#!/usr/bin/env python3
# ============================================================================
# lobuf.py: quadrature, balance and swing at the mixers' LO pins
# ============================================================================
"""Prints the LO buffer's figures at each LO frequency and the worst of each.

Each run's window is the whole LO periods after SETTLE_NS. A run that is missing,
lacks a waveform or leaves less than MIN_WINDOW_NS withholds every figure.
"""

import os
import sys
from pathlib import Path

import numpy as np

from mixer_measure import RawFileError, mean_over, quadrature, read_raw, setting, tone, whole_periods

FREQUENCIES_MHZ = (915, 1855, 2095)
SETTLE_NS = 10.0
MIN_WINDOW_NS = 15.0
PATHS = ("i", "q")


def measure(folder, frequency_mhz):
    """Quadrature error, imbalance, both swings and buffer power of one run."""
    plot = read_raw(Path(folder) / f"lobuf_{frequency_mhz}.raw")[-1]
    lo = setting(plot, "ghz_lo")
    if abs(lo - 1e6 * frequency_mhz) > 1.0:
        raise RawFileError(f"lobuf_{frequency_mhz}.raw was run at {lo / 1e6:g} MHz")

    time = plot["time"]
    start, stop = whole_periods(SETTLE_NS * 1e-9, time[-1], lo)
    if stop - start < MIN_WINDOW_NS * 1e-9:
        raise RawFileError(f"lobuf_{frequency_mhz}.raw leaves a {1e9 * (stop - start):.2f} ns window, "
                           f"under {MIN_WINDOW_NS:g} ns")

    inside = (time >= start) & (time <= stop)
    differential = {path: plot[f"v(lo{path}_p)"] - plot[f"v(lo{path}_n)"] for path in PATHS}
    tones = {path: tone(time, differential[path], lo, start, stop) for path in PATHS}
    error, imbalance = quadrature(tones["i"], tones["q"])
    swings = {path: float(np.ptp(differential[path][inside])) for path in PATHS}

    # supply current flows out of the source's positive node, so ngspice reads it negative
    power = -mean_over(time, plot["v(vddb)"] * plot["i(vbuf)"], start, stop)
    return error, imbalance, swings, power


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def main(folder):
    figures = {}
    try:
        for frequency in FREQUENCIES_MHZ:
            figures[frequency] = measure(folder, frequency)
    except (RawFileError, ValueError) as error:
        print(f"figures withheld: {error}")
        return 1

    for frequency, (error, imbalance, swings, power) in figures.items():
        print(f"quad_error_{frequency}_deg = {error:.4f}")
        print(f"imbalance_{frequency}_db = {imbalance:.4f}")
        for path in PATHS:
            print(f"lo_vpp_{path}_{frequency} = {swings[path]:.4f}")
        print(f"power_{frequency}_mw = {1e3 * power:.4f}")

    results = figures.values()
    print(f"quad_error_deg = {worst(error for error, _, _, _ in results):.4f}")
    print(f"imbalance_db = {worst(imbalance for _, imbalance, _, _ in results):.4f}")
    swings = [swing for _, _, pair, _ in results for swing in pair.values()]
    print(f"lo_vpp_min = {min(swings):.4f}")
    print(f"lo_vpp_max = {max(swings):.4f}")
    print(f"power_mw = {1e3 * max(power for _, _, _, power in results):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
