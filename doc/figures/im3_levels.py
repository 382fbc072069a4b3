#!/usr/bin/env python3
# ============================================================================
# im3_levels.py: IF and IM3 lines against input level
# ============================================================================
"""Runs the two-tone deck at 1900 and 1905 MHz at five levels a tone at the typical
corner, core and DAC from their merged extracted netlists, and plots the wanted and IM3 lines at the IF pins
with their slope-1 and slope-3 extrapolations. --measure reads the runs again, and --plot redraws from the CSV."""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from figure_runs import BUILD, ROOT, commit, read_table, run_decks, write_table

sys.path.insert(0, str(ROOT / "benches"))
from iip3 import spectrum  # noqa: E402
from mixer_measure.figures import source_amplitude  # noqa: E402

HERE = Path(__file__).resolve().parent
TABLE = HERE / "im3_levels.csv"
PLOT = HERE / "im3_levels.png"
LEVELS = (-44, -40, -36, -32, -28)
ANCHOR = -36

DECK = """\
* im3_{name}: two tones at 1900 and 1905 MHz, {level} dBm a tone
.include {root}/benches/band.inc
.param frf=1900e6 frf2=1905e6 flo=1855e6 rf_amp={amp:.6g} rf_amp2={amp:.6g}
.option reltol=1e-5

.control
set num_threads=1
save v(if_p) v(if_n) v(xip.out_cm) v(ghz_rf) v(ghz_rf2) v(ghz_lo) v(mv_rf) v(mv_rf2)
tran 5p 700n 0 10p
write iip3_{name}.raw v(if_p) v(if_n) v(xip.out_cm) v(ghz_rf) v(ghz_rf2) v(ghz_lo) v(mv_rf) v(mv_rf2)
.endc
.end
"""


def dbv(amplitude):
    return 20 * math.log10(amplitude)


def run(simulate=True):
    decks = {}
    for level in LEVELS:
        name = f"m{-level}"
        decks[f"im3_{name}"] = DECK.format(name=name, level=level, root=ROOT, amp=source_amplitude(level) / 2)
    run_decks("im3_levels", decks, ["tt"], simulate=simulate)
    rows = []
    for level in LEVELS:
        name = f"m{-level}"
        raw = BUILD / "im3_levels/runs/spec" / f"im3_{name}" / "tt" / f"iip3_{name}.raw"
        _, drift, wanted, products = spectrum(raw)
        rows.append([level, f"{dbv(min(wanted)):.3f}", f"{dbv(max(products)):.3f}", f"{drift:.4f}"])
    write_table(TABLE, ["level_dbm", "wanted_dbv", "im3_dbv", "out_cm_drift_mv"], rows,
                f"im3_levels.py, typical corner, core and DAC merged extracted, commit {commit()}")


def plot():
    _, rows = read_table(TABLE)
    level = [float(row[0]) for row in rows]
    wanted = [float(row[1]) for row in rows]
    im3 = [float(row[2]) for row in rows]
    anchor = level.index(ANCHOR)
    intercept = ANCHOR + (wanted[anchor] - im3[anchor]) / 2
    span = [min(level) - 2, intercept + 2]

    figure, axis = plt.subplots(figsize=(4.8, 3.4))
    axis.plot(level, wanted, "o", label="IF tone (45 MHz)")
    axis.plot(level, im3, "s", label="IM3 (40 and 50 MHz)")
    axis.plot(span, [wanted[anchor] + (x - ANCHOR) for x in span], "-", linewidth=0.8)
    axis.plot(span, [im3[anchor] + 3 * (x - ANCHOR) for x in span], "-", linewidth=0.8)
    axis.axvline(intercept, color="gray", linestyle=":", linewidth=0.8)
    axis.annotate(f"IIP3 {intercept:.1f} dBm", (intercept, wanted[anchor] + intercept - ANCHOR),
                  xytext=(-70, 8), textcoords="offset points", fontsize=8)
    axis.set_xlabel("input level a tone (dBm, available)", fontsize=8)
    axis.set_ylabel("differential amplitude at IF pins (dBV)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=110)


if __name__ == "__main__":
    if "--plot" not in sys.argv:
        run(simulate="--measure" not in sys.argv)
    plot()
