#!/usr/bin/env python3
# ============================================================================
# gain_bands.py: conversion gain across the three receive bands
# ============================================================================
"""Runs the band bench at three RF frequencies in each band, LO 45 MHz below, with the
core and DAC from their merged extracted netlists, and plots gain_db against frequency. --measure reads the runs again, and --plot redraws from the CSV."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from figure_runs import ROOT, commit, read_table, run_decks, write_table

HERE = Path(__file__).resolve().parent
TABLE = HERE / "gain_bands.csv"
PLOT = HERE / "gain_bands.png"
CORNERS = ["tt", "ff_hot"]
BANDS = {"GSM 900": (925, 940, 960), "DCS and DECT": (1805, 1850, 1900), "UMTS": (2110, 2140, 2170)}

DECK = """\
* gain_{rf}: conversion gain at {rf} MHz, LO {lo} MHz
.include {root}/benches/band.inc
.param frf={rf}e6 flo={lo}e6

.control
set num_threads=1
save v(if_p) v(if_n) v(xip.out_cm) v(ghz_rf) v(ghz_lo) v(mv_rf)
tran 10p 700n 0 20p
write band.raw v(if_p) v(if_n) v(xip.out_cm) v(ghz_rf) v(ghz_lo) v(mv_rf)
.endc
.end
"""


def run(simulate=True):
    decks = {}
    for band in BANDS.values():
        for rf in band:
            decks[f"gain_{rf}"] = DECK.format(rf=rf, lo=rf - 45, root=ROOT)
    results = run_decks("gain_bands", decks, CORNERS, post="python3 benches/gain.py", simulate=simulate)
    rows = []
    for band, frequencies in BANDS.items():
        for rf in frequencies:
            for corner in CORNERS:
                figures = results[(f"gain_{rf}", corner)]
                if "gain_db" not in figures:
                    sys.exit(f"gain_{rf} at {corner} printed no gain_db")
                rows.append([band, rf, corner, f"{figures['gain_db']:.3f}"])
    write_table(TABLE, ["band", "rf_mhz", "corner", "gain_db"], rows,
                f"gain_bands.py, core and DAC merged extracted, commit {commit()}")


def plot():
    _, rows = read_table(TABLE)
    figure, axes = plt.subplots(1, 3, figsize=(7.5, 2.6), sharey=True)
    for axis, band in zip(axes, BANDS):
        for corner, style in zip(CORNERS, ("o-", "s--")):
            points = [(float(row[1]), float(row[3])) for row in rows if row[0] == band and row[2] == corner]
            axis.plot(*zip(*points), style, label=corner, markersize=4)
        axis.axhline(10, color="red", linewidth=0.8)
        axis.set_title(band, fontsize=9)
        axis.set_xlabel("RF frequency (MHz)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("conversion gain (dB)", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=110)


if __name__ == "__main__":
    if "--plot" not in sys.argv:
        run(simulate="--measure" not in sys.argv)
    plot()
