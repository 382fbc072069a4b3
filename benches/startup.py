#!/usr/bin/env python3
# ============================================================================
# startup.py: settling of the common-mode loop after a supply ramp
# ============================================================================
"""Prints settle_ns, the time from VDD at 90% until the load nodes' mean stays within 5 mV
of its final value, but only where that final value is the loop's own target.

A loop stuck in a second state (quad off, load nodes at VDD) also settles, and fast,
so the final mean is first held to the reference, VDD less 0.3 mA through the RL replica.
"""

import os
import sys
from pathlib import Path

import numpy as np

from mixer_measure import crossing, mean_over, read_raw

BAND_V = 5e-3          # settling band of the specification's row
TARGET_V = 20e-3       # final mean against the loop's reference
FINAL_S = 200e-9       # window of the final value, at the end of the run
STILL_V = 0.5e-3       # drift allowed between the halves of that window


def main(folder):
    plot = read_raw(Path(folder) / "startup.raw")[-1]
    time, supply = plot["time"], plot["v(vdd)"]
    load_mean = (plot["v(xip.out_p)"] + plot["v(xip.out_n)"]) / 2
    stop = time[-1]
    start, middle = stop - FINAL_S, stop - FINAL_S / 2
    final = mean_over(time, load_mean, start, stop)
    reference = mean_over(time, plot["v(xip.xbias.ref)"], start, stop)
    drift = mean_over(time, load_mean, middle, stop) - mean_over(time, load_mean, start, middle)
    print(f"final_mean_v = {final:.5f}")
    print(f"target_error_mv = {1e3 * (final - reference):.3f}")
    print(f"final_drift_mv = {1e3 * drift:.4f}")

    # The run itself is sound here, so the post exits 0 and target_error_mv is judged
    # on its value. The missing settle_ns fails loop_startup.
    if abs(drift) > STILL_V:
        print("settle_ns withheld: the load nodes still move at the end of the run")
        return 0
    if abs(final - reference) > TARGET_V:
        print("settle_ns withheld: the loop settled away from its reference")
        return 0
    ninety = crossing(time, supply, 0.9 * supply[-1], rising=True)
    if ninety is None:
        print("settle_ns withheld: VDD never reached 90%")
        return 1
    outside = np.nonzero(np.abs(load_mean - final) > BAND_V)[0]
    if outside.size and outside[-1] == time.size - 1:
        print("settle_ns withheld: the load nodes leave the band at the end of the run")
        return 1
    last = time[outside[-1] + 1] if outside.size else time[0]
    print(f"settle_ns = {max(last - ninety, 0.0) * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
