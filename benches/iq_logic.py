#!/usr/bin/env python3
# ============================================================================
# iq_logic.py: I/Q calibration logic around two models, and its testbench
# ============================================================================
"""Prints failures and unknown_outputs of slamixcal_iq_cal, from an offset sweep of
both paths in ngspice around two models of the analog path and from its own
testbench in Icarus."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rtl  # noqa: E402
import rtl_check  # noqa: E402
from mixer_measure import RawFileError, crossing, read_raw  # noqa: E402
from mixer_measure.sar import BITS  # noqa: E402

ROOT = rtl.ROOT
BODY = ROOT / "benches/rtl/iq_path.inc"
TOP = "slamixcal_iq_cal_cosim"
RTL = ["rtl/slamixcal_cal.sv", "rtl/slamixcal_iq_cal.sv", "rtl/slamixcal_iq_cal_cosim.sv"]
TESTBENCH = ["rtl/tb/slamixcal_iq_cal_tb.sv", "rtl/slamixcal_iq_cal.sv", "rtl/slamixcal_cal.sv"]
TESTBENCH_RUNS = 300

# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

# What each comparator sees steps from -35 to +35 mV, I on odd and Q on even
# millivolts in another order, so the two searches differ in every run. The
# comparator offsets cycle about their 1 mV sigma in opposite orders.
RUNS = 36
COMPARATOR_OFFSETS_MV = (-1.5, -0.5, 0.5, 1.5)
SEEN_I_MV = [-35.0 + 2.0 * index for index in range(RUNS)]
SEEN_Q_MV = [-34.0 + 2.0 * ((11 * index + 5) % 35) for index in range(RUNS)]

PATHS = ("i", "q")
SAVED = " ".join(["v(clk) v(rst_n) v(cal_done) v(mv_step) v(mv_noise) v(ghz_lo)"]
                 + [f"v(cmp{path}_p) v(if{path}_p) v(if{path}_n) v(cmp_en_{path}) v(mv_cmp_offset_{path}) "
                    + " ".join(f"v(d{path}{bit})" for bit in range(BITS)) for path in PATHS])

# the order of the search's own registers leaves both enables low within 1 ns of cal_done
EDGE_SLACK = 1e-9


def path_names(path):
    """The pair's vectors of one path under the single bench's names."""
    names = {"v(cmp_p)": f"v(cmp{path}_p)", "v(if_p)": f"v(if{path}_p)", "v(if_n)": f"v(if{path}_n)",
             "v(mv_cmp_offset)": f"v(mv_cmp_offset_{path})", "v(cmp_en)": f"v(cmp_en_{path})"}
    names.update({f"v(d{bit})": f"v(d{path}{bit})" for bit in range(BITS)})
    return names


def deck(index, seen_i_mv, seen_q_mv):
    comparator_i = COMPARATOR_OFFSETS_MV[index % len(COMPARATOR_OFFSETS_MV)]
    comparator_q = COMPARATOR_OFFSETS_MV[::-1][index % len(COMPARATOR_OFFSETS_MV)]
    offset_i, offset_q = seen_i_mv + comparator_i, seen_q_mv + comparator_q
    head = f"""iq_logic sweep {index:03d}: untrimmed I {offset_i:+.2f} mV, Q {offset_q:+.2f} mV
.param off_p_i={offset_i / 2:.5f}m off_n_i={-offset_i / 2:.5f}m off_p_q={offset_q / 2:.5f}m off_n_q={-offset_q / 2:.5f}m
.param cmp_offset_i={comparator_i:.4f}m cmp_offset_q={comparator_q:.4f}m
.param if_level=0.45 dac_step=0.9m dac_center=31.5 noise_sigma=0.26m"""
    return rtl.sweep_deck(index, head, BODY, SAVED)


# ---------------------------------------------------------------------------
# Check of the pair
# ---------------------------------------------------------------------------

def check_pair(path):
    """(figures of each path, failures) of one run of the pair."""
    try:
        plot = read_raw(path)[-1]
        time, reset, done = plot["time"], plot["v(rst_n)"], plot["v(cal_done)"]
        enables = {name: plot[f"v(cmp_en_{name})"] for name in PATHS}
    except RawFileError as error:
        raise rtl_check.CheckError(f"{path.name}: {error}") from None

    runs, failures = [], []
    for name in PATHS:
        figures, found = rtl_check.check_plot(rtl_check.PathView(plot, path_names(name)),
                                              f"{path.stem} {name.upper()}")
        runs.append(figures)
        failures += found

    # cal_done follows the later of the two searches
    half = float(np.max(reset)) / 2
    release = crossing(time, reset, half, rising=True)
    rise = crossing(time, done, half, rising=True, after=release)
    for name in PATHS:
        end = crossing(time, enables[name], half, rising=False, after=release)
        if end is None:
            failures.append(f"{path.stem}: cmp_en_{name} never fell")
        elif rise is not None and rise < end - EDGE_SLACK:
            failures.append(f"{path.stem}: cal_done rose {1e9 * (end - rise):.1f} ns before "
                            f"the {name.upper()} search ended")
    return runs, failures


def check_folder(folder):
    """Figures of the pair's sweep, and every failure line."""
    decks = sorted(Path(folder).glob("run_*.sp"))
    if not decks:
        raise rtl_check.CheckError(f"{folder}: no sweep decks")
    runs, failures = [], []
    for deck_path in decks:
        pair, found = check_pair(deck_path.with_suffix(".raw"))
        runs += pair
        failures += found

    spread, problem = rtl_check.noise_check(runs)
    failures += problem
    done = [run["done_ns"] for run in runs if "done_ns" in run]
    trimmed = [run["residual_mv"] for run in runs if "code" in run and 0 < run["code"] < 2 ** BITS - 1]
    figures = {
        "sweep_runs": len(decks),
        "codes_aimed_at": len({run["target"] for run in runs if "target" in run}),
        "codes_reached": len({run["code"] for run in runs if "code" in run}),
        "noise_mv": 1e3 * spread,
        "done_ns_worst": max(done) if done else float("nan"),
        "residual_min_mv": min(trimmed) if trimmed else float("nan"),
        "residual_max_mv": max(trimmed) if trimmed else float("nan"),
    }
    return figures, failures


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main():
    folder = rtl.run_folder("build/iq_logic_bench")

    problem = rtl.compile_images(folder, TOP, RTL)
    if not problem:
        problem = rtl.sweep(folder, [deck(index, seen_i, seen_q)
                                     for index, (seen_i, seen_q) in enumerate(zip(SEEN_I_MV, SEEN_Q_MV))])
    if problem:
        print(f"bench stopped: {problem}")
        return 1

    try:
        figures, sweep_failures = check_folder(folder)
        bench_failures, unknown_outputs, bench_lines = rtl.testbench(folder, TESTBENCH, TESTBENCH_RUNS)
    except (rtl_check.CheckError, RuntimeError) as error:
        print(f"bench stopped: {error}")
        return 1

    rtl.print_result(figures, sweep_failures, bench_failures, unknown_outputs, bench_lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
