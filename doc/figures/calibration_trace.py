#!/usr/bin/env python3
# ============================================================================
# calibration_trace.py: code and IF offset during calibration
# ============================================================================
"""Runs the sign-off cal bench at the typical corner with its first two mismatch
samples (signoff sim takes no fewer), core and DAC extracted, and plots the first
sample's code and IF offset, averaged over the 50 ns clock period (48 LO periods)
before each point, against time. The same run gives the LO feedthrough at the IF pins after calibration.
--measure reads the run again, and --plot redraws from the CSV."""

import os
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from figure_runs import BUILD, ROOT, commit, read_table, write_table
from mixer_measure import mean_over, read_raw, tone

HERE = Path(__file__).resolve().parent
TABLE = HERE / "calibration_trace.csv"
FEEDTHROUGH = HERE / "lo_feedthrough.csv"
PLOT = HERE / "calibration_trace.png"
PERIOD = 50e-9
STEP = 5e-9


def run():
    folder = BUILD / "calibration_trace"
    command = ["signoff", "sim", "signoff/slamixcal.toml", "cal", "--corner", "tt", "--samples", "2",
               "--out", str((folder / "runs").relative_to(ROOT)), "-j", "2"]
    done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, OMP_NUM_THREADS="1"), capture_output=True, text=True)
    (folder / "signoff.log").write_text(done.stdout + done.stderr)


def measure():
    folder = BUILD / "calibration_trace"
    raw = folder / "runs/spec/cal/tt_sample_1/cal.raw"
    if not raw.exists():
        sys.exit(f"no {raw}")
    plot = read_raw(raw)[-1]
    time = plot["time"]
    high = plot["v(rst_n)"].max() / 2
    bits = [plot[f"v(d{bit})"] > high for bit in range(6)]
    rows = []
    for stop in numpy.arange(PERIOD, time[-1] + 1e-12, STEP):
        start = stop - PERIOD
        at = numpy.searchsorted(time, stop) - 1
        code = sum(int(bits[bit][at]) << bit for bit in range(6))
        offset = mean_over(time, plot["v(if_p)"] - plot["v(if_n)"], start, stop)
        rows.append([f"{stop * 1e9:.1f}", code, f"{offset * 1e3:.4f}", int(plot["v(rst_n)"][at] > high),
                     int(plot["v(cal_done)"][at] > high)])
    source = f"calibration_trace.py, cal bench at the typical corner, core and DAC extracted, commit {commit()}"
    write_table(TABLE, ["period_end_ns", "code", "offset_mv", "rst_n", "cal_done"], rows, source)

    # LO and its harmonic at each pin and across them, 96 LO periods after cal_done
    lines = []
    for sample in (1, 2):
        run = plot if sample == 1 else read_raw(folder / f"runs/spec/cal/tt_sample_{sample}/cal.raw")[-1]
        time = run["time"]
        lo = 1e9 * run["v(ghz_lo)"][0]
        done = time[numpy.argmax(run["v(cal_done)"] > high)]
        start, stop = done + 50e-9, done + 50e-9 + 96 / lo
        for name, value in (("if_p", run["v(if_p)"]), ("if_n", run["v(if_n)"]), ("if_p - if_n", run["v(if_p)"] - run["v(if_n)"])):
            for harmonic in (1, 2):
                amplitude = abs(tone(time, value, harmonic * lo, start, stop))
                lines.append([sample, name, f"{harmonic * lo / 1e6:.0f}", f"{1e3 * amplitude:.3f}"])
    write_table(FEEDTHROUGH, ["sample", "node", "frequency_mhz", "amplitude_mv"], lines, source)


def plot():
    _, rows = read_table(TABLE)
    end = numpy.array([float(row[0]) for row in rows])
    code = [int(row[1]) for row in rows]
    offset = [float(row[2]) for row in rows]
    release = next(end[i] for i, row in enumerate(rows) if row[3] == "1")
    done = next(end[i] for i, row in enumerate(rows) if row[4] == "1")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 3.8), sharex=True)
    top.step(end, code, where="post")
    top.set_ylabel("code", fontsize=8)
    bottom.plot(end, offset)
    bottom.axhspan(-5, 5, color="green", alpha=0.1)
    bottom.set_ylabel("IF offset, 50 ns mean (mV)", fontsize=8)
    bottom.set_xlabel("time (ns)", fontsize=8)
    for axis in (top, bottom):
        axis.axvline(release, color="gray", linestyle=":", linewidth=0.8)
        axis.axvline(done, color="red", linestyle=":", linewidth=0.8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    top.set_title("reset release (gray) and cal_done (red)", fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=110)


if __name__ == "__main__":
    if "--plot" not in sys.argv and "--measure" not in sys.argv:
        run()
    if "--plot" not in sys.argv:
        measure()
    plot()
