#!/usr/bin/env python3
# ============================================================================
# cal200_record.py: writes the 200-seed calibration record
# ============================================================================
"""Reads the figures of every sample of `signoff sim benches/cal200.toml cal200
--samples N` and writes doc/cal200.rst and doc/cal200.png. A sample without its
log, or with a line that can't be read, stops the record with exit status 1."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/cal200.sim.cal200/spec/cal200"
LIMIT_MV = 5.0
DONE_LIMIT_NS = 600.0
TRIM_RANGE_MV = 24.0
BEFORE_BINS_MV = [2.0 * index for index in range(13)] + [math.inf]
AFTER_BINS_MV = [0.25 * index for index in range(9)] + [LIMIT_MV, math.inf]
FIGURES = ("block_offset_mv", "dac_step_mv", "dac_center", "comparator_offset_mv", "if_level_v", "code",
           "done_ns", "offset_pre_mv", "offset_mv")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RecordError(Exception):
    """The runs can't be read into a record."""


# ---------------------------------------------------------------------------
# Reading and judging
# ---------------------------------------------------------------------------

def read_sample(path):
    """Figures of one sample's log, and the reason if the sample withheld them."""
    if not path.is_file():
        raise RecordError(f"{path}: no log")
    figures, withheld = {}, ""
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("figures withheld:"):
            withheld = line.split(":", 1)[1].strip()
            continue
        match = re.fullmatch(rf"([a-z_]+) = ({NUMBER})", line.strip())
        if match and match[1] in FIGURES:
            figures[match[1]] = float(match[2])
        elif match is None and re.match(r"[a-z_]+ = ", line.strip()):
            raise RecordError(f"{path}: '{line.strip()[:60]}' gives no number")
    if not withheld and set(FIGURES) - set(figures):
        raise RecordError(f"{path}: no {', '.join(sorted(set(FIGURES) - set(figures)))} and no reason")
    return figures, withheld


def failure(figures, withheld):
    """Why a sample fails the specification's limits, or an empty string."""
    if withheld:
        return f"no figures: {withheld}"
    reasons = []
    if figures["offset_mv"] > LIMIT_MV:
        reasons.append(f"offset after trim {figures['offset_mv']:.2f} mV")
    if figures["done_ns"] > DONE_LIMIT_NS:
        reasons.append(f"cal_done after {figures['done_ns']:.1f} ns")
    return ", ".join(reasons)


def histogram(values, edges):
    """Counts of values in [edges[i], edges[i+1]) for each bin."""
    if any(not math.isfinite(value) for value in values):
        raise RecordError("a value to count is not finite")
    return [sum(low <= value < high for value in values) for low, high in zip(edges, edges[1:])]


def bin_name(low, high):
    return f"{low:g} mV and above" if math.isinf(high) else f"{low:g} to {high:g} mV"


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def table(heading, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(heading, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(heading, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def plot(path, before, after):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    left.hist(before, bins=[2.0 * index for index in range(int(max(before + [24.0]) // 2) + 2)], color="0.5")
    left.axvline(TRIM_RANGE_MV, color="k", linestyle="--", linewidth=1)
    left.set_xlabel("|offset| before trim (mV)")
    left.set_ylabel("seeds")
    right.hist(after, bins=[0.25 * index for index in range(int(max(after + [2.0]) / 0.25) + 2)], color="0.3")
    if max(after) > 0.8 * LIMIT_MV:
        right.axvline(LIMIT_MV, color="k", linestyle="--", linewidth=1)
    right.set_xlabel("|offset| after trim (mV)")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise RecordError("git gives no commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def record(samples, runs, document, picture):
    results = []
    for seed in range(1, samples + 1):
        figures, withheld = read_sample(runs / f"tt_sample_{seed}" / "command.log")
        withheld = withheld.replace(f"{runs.resolve()}/", "").replace(f"{ROOT}/", "")
        results.append((seed, figures, withheld, failure(figures, withheld)))

    measured = [(seed, figures) for seed, figures, withheld, _ in results if not withheld]
    before = [figures["offset_pre_mv"] for _, figures in measured]
    after = [figures["offset_mv"] for _, figures in measured]
    failed = [(seed, reason) for seed, _, _, reason in results if reason]
    passed = samples - len(failed)
    if not measured:
        raise RecordError("no sample gave figures")

    def spread(values):
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / max(1, len(values) - 1))
        return f"{mean:.2f}", f"{sigma:.2f}", f"{max(values):.2f}"

    lines = [
        "..",
        "   Generated by doc/cal200_record.py from the runs of `make cal200`. Do not edit.",
        "",
        "=" * 40,
        "slamixcal calibration over 200 seeds",
        "=" * 40,
        "",
        "1. Run",
        "======",
        "",
        f"The record was written at commit {commit()} from the runs of `signoff sim benches/cal200.toml",
        f"cal200 --corner tt --samples {samples} -j 2`, at the typical corner (tt, 1.2 V, 27 C), seeds 1",
        f"to {samples}.",
        "Each seed runs an operating point of the whole IP on the schematic blocks with mismatch, at",
        "codes 32, 0 and 63 with the LO and RF quiet, for the IF offset of each side and the DAC line, and",
        "a slow ramp of the comparator schematic for its offset. The calibration then runs on the",
        "Verilog-A model of the analog path with these parameters, the LO at 960 MHz and RF quiet, with",
        "the SAR in d_cosim and a seeded comparator noise of 0.26 mV rms. The offsets are taken as in",
        "the cal bench, over 48 LO periods before the reset release and over 96 LO periods from 50 ns",
        "after cal_done.",
        "",
        "The model's DAC is the straight line through codes 0 and 63, so its offset at code 32 differs",
        "from the operating point's by the DAC's own error at code 32. Both are listed in section 4.",
        "The operating point holds the LO quiet, and its offset is therefore not the offset with the",
        "LO running that the transistor cal bench measures.",
        "",
        "2. Results",
        "==========",
        "",
        f"{passed} of {samples} seeds ({100 * passed / samples:.1f}%) meet the specification's limits of",
        f"{LIMIT_MV:g} mV after trim and {DONE_LIMIT_NS:g} ns to cal_done. The figures of the seeds that gave",
        "figures are summarised in the table below.",
        "",
        table(["Figure (mV)", "Mean", "Sigma", "Largest"],
              [["Offset before trim", *spread(before)], ["Offset after trim", *spread(after)]]),
        "",
        "The histograms below count the seeds by the magnitude of the offset.",
        "",
        table(["Before trim", "Seeds"], [[bin_name(low, high), count] for low, high, count in
                                         zip(BEFORE_BINS_MV, BEFORE_BINS_MV[1:], histogram(before, BEFORE_BINS_MV))]),
        "",
        table(["After trim", "Seeds"], [[bin_name(low, high), count] for low, high, count in
                                        zip(AFTER_BINS_MV, AFTER_BINS_MV[1:], histogram(after, AFTER_BINS_MV))]),
        "",
        f".. image:: {picture.name}",
        "",
        "3. Failures",
        "===========",
        "",
    ]
    if failed:
        lines += ["The seeds below fail a limit or gave no figures.", "",
                  table(["Seed", "Failure"], [[seed, reason] for seed, reason in failed]), ""]
    else:
        lines += ["No seed failed a limit, and every seed gave figures.", ""]
    lines += [
        "4. Seeds",
        "========",
        "",
        "The table below gives each seed's block figures and calibration. The offsets of the operating",
        "point are signed (if_p less if_n), and the offsets before and after trim are magnitudes.",
        "",
        table(["Seed", "Op offset (mV)", "Step (mV)", "Comparator (mV)", "Code", "Before (mV)", "After (mV)",
               "cal_done (ns)"],
              [[seed, f"{figures['block_offset_mv']:+.3f}", f"{figures['dac_step_mv']:.4f}",
                f"{figures['comparator_offset_mv']:+.3f}", int(figures["code"]), f"{figures['offset_pre_mv']:.3f}",
                f"{figures['offset_mv']:.3f}", f"{figures['done_ns']:.1f}"]
               if not withheld else [seed, "", "", "", "", "", "", ""]
               for seed, figures, withheld, _ in results]),
        "",
    ]
    document.write_text("\n".join(lines))
    plot(picture, before, after)
    return passed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--out", type=Path, default=ROOT / "doc/cal200.rst")
    arguments = parser.parse_args()
    try:
        passed = record(arguments.samples, arguments.runs, arguments.out, arguments.out.with_suffix(".png"))
    except RecordError as error:
        print(f"record stopped: {error}")
        return 1
    print(f"seeds = {arguments.samples}")
    print(f"passed = {passed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
