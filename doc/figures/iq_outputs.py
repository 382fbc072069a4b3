#!/usr/bin/env python3
# ============================================================================
# iq_outputs.py: I and Q outputs of the pair from power-up
# ============================================================================
"""Runs the pair's iq_function bench at the typical corner, cores and DACs extracted,
and plots both loops' out_cm from the supply ramp and the I and Q IF outputs over the
last 100 ns. --measure reads the run again, and --plot redraws from the CSVs."""

import os
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from figure_runs import BUILD, ROOT, commit, read_table, write_table
from mixer_measure import mean_over, read_raw

HERE = Path(__file__).resolve().parent
START_TABLE = HERE / "iq_startup.csv"
OUTPUT_TABLE = HERE / "iq_outputs.csv"
PLOT = HERE / "iq_outputs.png"
FOLDER = BUILD / "iq_outputs"
RAW = FOLDER / "runs/spec/iq_function/tt/iq_function.raw"

# out_cm averaged over 5 ns, IF outputs sampled every 0.25 ns
MEAN_STEP = 5e-9
SAMPLE_STEP = 0.25e-9
OUTPUT_SPAN = 100e-9


def run():
    command = ["signoff", "sim", "signoff/slamixcal_iq.toml", "iq_function", "--corner", "tt",
               "--out", str((FOLDER / "runs").relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, OMP_NUM_THREADS="1"), capture_output=True, text=True)
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "signoff.log").write_text(done.stdout + done.stderr)


def measure():
    if not RAW.exists():
        sys.exit(f"no {RAW}")
    plot = read_raw(RAW)[-1]
    time = plot["time"]
    high = plot["v(vdd)"].max() / 2
    source = f"iq_outputs.py, iq_function bench at the typical corner, cores and DACs extracted, commit {commit()}"

    # start-up, 5 ns means
    rows = []
    for stop in numpy.arange(MEAN_STEP, time[-1] + 1e-12, MEAN_STEP):
        at = numpy.searchsorted(time, stop) - 1
        rows.append([f"{stop * 1e9:.1f}",
                     f"{mean_over(time, plot['v(xiq.xi.out_cm)'], stop - MEAN_STEP, stop):.5f}",
                     f"{mean_over(time, plot['v(xiq.xq.out_cm)'], stop - MEAN_STEP, stop):.5f}",
                     int(plot["v(rst_n)"][at] > high), int(plot["v(cal_done)"][at] > high)])
    write_table(START_TABLE, ["period_end_ns", "out_cm_i_v", "out_cm_q_v", "rst_n", "cal_done"], rows, source)

    # IF outputs at the end
    grid = numpy.arange(time[-1] - OUTPUT_SPAN, time[-1], SAMPLE_STEP)
    ifi = numpy.interp(grid, time, plot["v(ifi_p)"] - plot["v(ifi_n)"])
    ifq = numpy.interp(grid, time, plot["v(ifq_p)"] - plot["v(ifq_n)"])
    rows = [[f"{1e9 * t:.2f}", f"{1e3 * i:.4f}", f"{1e3 * q:.4f}"] for t, i, q in zip(grid, ifi, ifq)]
    write_table(OUTPUT_TABLE, ["time_ns", "if_i_mv", "if_q_mv"], rows, source)


def draw():
    _, start = read_table(START_TABLE)
    _, outputs = read_table(OUTPUT_TABLE)
    end = numpy.array([float(row[0]) for row in start])
    release = next(end[i] for i, row in enumerate(start) if row[3] == "1")
    done = next(end[i] for i, row in enumerate(start) if row[4] == "1")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 4.0))
    top.plot(end, [float(row[1]) for row in start], label="I")
    top.plot(end, [float(row[2]) for row in start], "--", label="Q")
    top.axvline(release, color="gray", linestyle=":", linewidth=0.8)
    top.axvline(done, color="red", linestyle=":", linewidth=0.8)
    top.set_ylabel("out_cm, 5 ns mean (V)", fontsize=8)
    top.set_xlabel("time (ns)", fontsize=8)
    top.set_title("reset release (gray) and cal_done (red)", fontsize=8)

    time = [float(row[0]) for row in outputs]
    bottom.plot(time, [float(row[1]) for row in outputs], label="I")
    bottom.plot(time, [float(row[2]) for row in outputs], "--", label="Q")
    bottom.set_ylabel("IF output (mV)", fontsize=8)
    bottom.set_xlabel("time (ns)", fontsize=8)
    for axis in (top, bottom):
        axis.legend(fontsize=7)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=110)


if __name__ == "__main__":
    if "--plot" not in sys.argv and "--measure" not in sys.argv:
        run()
    if "--plot" not in sys.argv:
        measure()
    draw()
