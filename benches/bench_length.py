#!/usr/bin/env python3
# ============================================================================
# bench_length.py: figures of long runs read over earlier windows
# ============================================================================
"""Reads the rawfiles of long band or iip3 runs and prints their figures as a run that
ended earlier would have given them, for each end asked. A transient run is causal,
so a run cut at an earlier end holds the same waveform up to there, and only the
simulator's step control near the end can differ."""

import argparse
import sys
from pathlib import Path

import gain
import iip3
from mixer_measure import gain_db, read_raw, setting


def band_rows(folder, ends):
    plot = read_raw(folder / "band.raw")[-1]
    rf_amplitude = 2 * setting(plot, "mv_rf")
    for end in ends:
        _, _, drift, if_amplitude = gain.conversion(plot, end)
        yield f"end {1e9 * end:6.1f} ns  out_cm_drift_mv {drift:+8.4f}  gain_db {gain_db(if_amplitude, rf_amplitude):8.3f}"


def iip3_rows(folder, ends):
    paths = sorted(folder.glob("iip3_*.raw"))
    for end in ends:
        runs = [iip3.spectrum(path, end) for path in paths]
        floor, levels = iip3.levels_of(runs)
        power, margin, slope, intercept = iip3.intercepts(floor, levels)[0]
        drift = max(abs(run[1]) for run in runs)
        yield (f"end {1e9 * end:6.1f} ns  largest out_cm_drift_mv {drift:7.4f}  iip3_dbm {intercept:8.3f}"
               f"  floor_margin_db {margin:6.2f}  im3_slope {slope:6.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="run folders holding band.raw or iip3_*.raw")
    parser.add_argument("--ends", required=True, help="ends in ns, comma-separated")
    args = parser.parse_args()
    ends = [1e-9 * float(end) for end in args.ends.split(",")]
    for folder in args.folders:
        if (folder / "band.raw").is_file():
            rows = band_rows(folder, ends)
        elif any(folder.glob("iip3_*.raw")):
            rows = iip3_rows(folder, ends)
        else:
            print(f"bench_length.py: {folder} holds no band.raw and no iip3_*.raw", file=sys.stderr)
            return 1
        print(folder)
        for row in rows:
            print("  " + row)
    return 0


if __name__ == "__main__":
    sys.exit(main())
