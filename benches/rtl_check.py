#!/usr/bin/env python3
# ============================================================================
# rtl_check.py: SAR sweep runs against the reference search
# ============================================================================
"""Checks each run_NNN.raw of the rtl bench's folder against the reference search
and prints the sweep's figures and one line per failure. A deck without its
rawfile, or a rawfile that can't be read, stops the check with exit status 1."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from mixer_measure import RawFileError, crossing, mean_over, read_raw, setting
from mixer_measure.sar import BITS, MID_CODE, TOP_CODE, allowed_codes, residual_error

# ---------------------------------------------------------------------------
# Timing and tolerances
# ---------------------------------------------------------------------------

DONE_LIMIT = 600e-9
DECISION_EDGES = range(4, 10)       # rising edges after release that register q
SAMPLE_BEFORE_EDGE = 1e-9
SETTLE_AFTER_DONE = 50e-9
PRE_PERIODS = 48
POST_PERIODS = 96

# A decision within 50 uV of the threshold may go either way. The comparator
# model's low-pass leaves 0.9% of a noise step 25 ns after it, under 20 uV at
# 2 mV, and the DAC and the IF pole settle to well under that in 50 ns.
UNDECIDED = 50e-6

# The trimmed residual may leave its one-step window by the noise of the
# decisions that bound it, taken as 4 sigma, and the undecided band.
NOISE_SIGMAS = 4.0


class CheckError(Exception):
    """A run that can't be judged."""


def code_at(plot, index, half):
    return sum(int(plot[f"v(d{bit})"][index] > half) << bit for bit in range(BITS))


class PathView:
    """One path of a pair's plot under the node names of the single SAR's bench.

    names maps a single-bench vector, such as v(d0), to the pair's, such as v(di0).
    """

    def __init__(self, plot, names):
        self.plot = plot
        self.names = names

    def __getitem__(self, name):
        return self.plot[self.names.get(name.lower(), name)]


def check_run(path):
    """(figures, failures) of one run; figures holds code, done_ns, residual_mv and the noise samples."""
    try:
        plot = read_raw(path)[-1]
    except RawFileError as error:
        raise CheckError(f"{path.name}: {error}") from None
    return check_plot(plot, path.stem)


def check_plot(plot, name):
    """(figures, failures) of one path's plot, or of a PathView of it."""
    try:
        time = plot["time"]
        step = setting(plot, "mv_step")
        comparator_offset = setting(plot, "mv_cmp_offset")
        sigma = setting(plot, "mv_noise")
        period = 1 / setting(plot, "ghz_lo")
        supply = float(np.max(plot["v(rst_n)"]))
        difference = plot["v(if_p)"] - plot["v(if_n)"]
        noise = plot["v(cmp_p)"] - plot["v(if_p)"]
        clock = plot["v(clk)"]
        done_wave = plot["v(cal_done)"]
    except (RawFileError, ValueError) as error:
        raise CheckError(f"{name}: {error}") from None
    if supply < 0.5:
        raise CheckError(f"{name}: rst_n never rose")
    half = supply / 2

    release = crossing(time, plot["v(rst_n)"], half, rising=True)
    if release is None:
        raise CheckError(f"{name}: rst_n was never released")
    edges = []
    while len(edges) < max(DECISION_EDGES) + 1:
        edge = crossing(time, clock, half, rising=True, after=edges[-1] + 1e-9 if edges else release)
        if edge is None:
            raise CheckError(f"{name}: the run ends {len(edges)} clock edges after the release")
        edges.append(edge)

    failures = []
    try:
        untrimmed = mean_over(time, difference, release - PRE_PERIODS * period, release)
    except ValueError as error:
        raise CheckError(f"{name}: {error}") from None
    index_release = int(np.searchsorted(time, release)) - 1
    if code_at(plot, index_release, half) != MID_CODE:
        failures.append(f"{name}: code {code_at(plot, index_release, half)} during reset, not {MID_CODE}")

    # cal_done
    done = crossing(time, done_wave, half, rising=True, after=release)
    if done is None:
        failures.append(f"{name}: cal_done never rose")
        return {"noises": [], "sigma": sigma}, failures
    done_ns = 1e9 * (done - release)
    if done - release > DONE_LIMIT:
        failures.append(f"{name}: cal_done {done_ns:.1f} ns after release")
    if np.min(done_wave[time > done + 1e-9]) < half:
        failures.append(f"{name}: cal_done fell again")

    # final code, frozen after cal_done
    final = code_at(plot, -1, half)
    after_done = np.nonzero(time > done + 1e-9)[0]
    moved = {code_at(plot, index, half) for index in after_done[:: max(1, after_done.size // 200)]}
    if moved != {final}:
        failures.append(f"{name}: code moved after cal_done ({sorted(moved)})")

    # reference search with the noise of each decision
    noises = [float(np.interp(edges[edge - 1] - SAMPLE_BEFORE_EDGE, time, noise)) for edge in DECISION_EDGES]
    codes = allowed_codes(untrimmed, step, comparator_offset, noises, UNDECIDED)
    if final not in codes:
        failures.append(f"{name}: code {final} for {1e3 * untrimmed:+.3f} mV untrimmed, "
                        f"comparator {1e3 * comparator_offset:+.2f} mV, expected {' or '.join(map(str, codes))}")

    # residual after trim
    start = done + SETTLE_AFTER_DONE
    if start + POST_PERIODS * period > time[-1]:
        failures.append(f"{name}: the run ends before the residual window after cal_done")
        return {"code": final, "done_ns": done_ns, "noises": noises, "sigma": sigma}, failures
    residual = mean_over(time, difference, start, start + POST_PERIODS * period)
    tolerance = NOISE_SIGMAS * sigma + UNDECIDED
    outside = residual_error(residual, step, comparator_offset, final, tolerance)
    if outside:
        failures.append(f"{name}: residual {1e3 * residual:+.3f} mV at code {final}, "
                        f"{1e3 * outside:+.3f} mV outside its window")
    figures = {"code": final, "target": allowed_codes(untrimmed, step, comparator_offset, [0.0] * BITS)[0],
               "done_ns": done_ns, "untrimmed_mv": 1e3 * untrimmed,
               "residual_mv": 1e3 * (residual - comparator_offset), "noises": noises, "sigma": sigma}
    return figures, failures


def check_folder(folder):
    """Figures of the sweep, and every failure line."""
    decks = sorted(Path(folder).glob("run_*.sp"))
    if not decks:
        raise CheckError(f"{folder}: no sweep decks")
    runs, failures = [], []
    for deck in decks:
        figures, found = check_run(deck.with_suffix(".raw"))
        runs.append(figures)
        failures += found

    # Noise may move a run to the next code, so the sweep is judged on its targets,
    # the codes of the noiseless search.
    codes = {run["code"] for run in runs if "code" in run}
    targets = {run["target"] for run in runs if "target" in run}
    missing = sorted(set(range(TOP_CODE + 1)) - targets)
    if missing:
        failures.append(f"sweep: codes that no run aims at: {', '.join(map(str, missing))}")

    spread, problem = noise_check(runs)
    failures += problem

    done = [run["done_ns"] for run in runs if "done_ns" in run]
    trimmed = [run["residual_mv"] for run in runs if "code" in run and 0 < run["code"] < TOP_CODE]
    figures = {
        "sweep_runs": len(runs),
        "codes_aimed_at": len(targets),
        "codes_reached": len(codes),
        "noise_mv": 1e3 * spread,
        "done_ns_worst": max(done) if done else float("nan"),
        "residual_min_mv": min(trimmed) if trimmed else float("nan"),
        "residual_max_mv": max(trimmed) if trimmed else float("nan"),
    }
    return figures, failures


def noise_check(runs):
    """rms of the comparator noise over every decision, and a failure line unless it is at about its sigma."""
    noises = np.concatenate([run["noises"] for run in runs]) if runs else np.zeros(0)
    sigma = runs[0].get("sigma", 0.0) if runs else 0.0
    spread = float(np.std(noises)) if noises.size else 0.0
    if noises.size < 30 or not 0.8 * sigma <= spread <= 1.2 * sigma:
        return spread, [f"sweep: comparator noise {1e3 * spread:.3f} mV rms over {noises.size} decisions, "
                        f"drawn at {1e3 * sigma:.3f} mV"]
    return spread, []


def print_figures(figures):
    # a sweep that trims no run has no residual to print
    for name, value in figures.items():
        if isinstance(value, float) and math.isnan(value):
            continue
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def main(folder):
    try:
        figures, failures = check_folder(folder)
    except CheckError as error:
        print(f"check stopped: {error}")
        return 1
    print_figures(figures)
    for line in failures:
        print(f"FAIL {line}")
    print(f"sweep_failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
