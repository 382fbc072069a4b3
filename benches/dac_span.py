#!/usr/bin/env python3
# ============================================================================
# dac_span.py: IF offset shift from mid-code to codes 0 and 63
# ============================================================================
"""Prints span_mv of the dac_span bench and the offsets behind it.

Each offset is the mean of if_p - if_n over the last 48 LO periods before the code
changes, or before the run ends. The LO frequency is the deck's own, written into
the rawfile as lo_hz. The span is the smaller of the two shifts from mid-code, each
counted in the direction that its code should move the output (code 0 up, code 63
down), so a DAC steering the wrong way reads negative. Nothing is printed unless
out_cm had settled at mid-code and each offset had settled to within SETTLED_MV of
the window before.
"""

import os
import sys
from pathlib import Path

import numpy as np

from mixer_measure import LOOP_SETTLED_MV, RawFileError, crossing, mean_over, read_raw, window_drift

PERIODS = 48
GUARD = 1e-9
SETTLED_MV = 0.2
VECTORS = ("time", "v(if_p)", "v(if_n)", "v(xip.out_cm)", "v(d0)", "v(d5)")


class Withheld(Exception):
    """The run does not support a figure."""


def load(path):
    """The transient vectors and the LO frequency that the deck wrote."""
    plots = read_raw(path)
    transient = [plot for plot in plots if plot.name.lower().startswith("transient")]
    constants = [plot for plot in plots if "const.lo_hz" in plot.names]
    if len(transient) != 1 or len(constants) != 1:
        raise RawFileError(f"{path}: expected one transient plot and one plot holding const.lo_hz, "
                           f"found {', '.join(plot.name for plot in plots)}")
    vectors = {name: transient[0][name] for name in VECTORS}
    lo_hz = float(constants[0]["const.lo_hz"][0])
    if not lo_hz > 0:
        raise RawFileError(f"{path}: lo_hz is {lo_hz:g}, not a frequency")
    return vectors, lo_hz


def offsets(vectors, lo_hz):
    """Mean differential IF offset in mV at mid-code and at codes 0 and 63, and the settling behind them."""
    time = vectors["time"]
    window = PERIODS / lo_hz
    supply = float(np.max(vectors["v(d5)"]))
    difference = vectors["v(if_p)"] - vectors["v(if_n)"]
    to_zero = crossing(time, vectors["v(d5)"], supply / 2, rising=False)
    to_full = crossing(time, vectors["v(d0)"], supply / 2, rising=True)
    if to_zero is None or to_full is None or not to_zero < to_full:
        raise Withheld("the code steps were not found in d5 and d0")

    # windows end just before each step, and at the end of the run
    ends = {"mid": to_zero - GUARD, "0": to_full - GUARD, "63": time[-1]}
    drift = 1e3 * window_drift(time, vectors["v(xip.out_cm)"], ends["mid"] - window, ends["mid"])
    if abs(drift) > LOOP_SETTLED_MV:
        raise Withheld(f"the common-mode loop still moved {drift:.3f} mV at mid-code")

    result, settling = {}, {"out_cm_drift": drift}
    for code, stop in ends.items():
        settle = 1e3 * window_drift(time, difference, stop - window, stop)
        if abs(settle) > SETTLED_MV:
            raise Withheld(f"the offset at code {code} still moved {settle:.3f} mV from the window before")
        settling[f"settle_{code}"] = settle
        result[code] = 1e3 * mean_over(time, difference, stop - window, stop)
    return result, settling


def main(folder):
    try:
        vectors, lo_hz = load(Path(folder) / "dac_span.raw")
        offset, settling = offsets(vectors, lo_hz)
    except (RawFileError, Withheld, ValueError) as error:
        print(f"dac_span: figures withheld: {error}", file=sys.stderr)
        return 1

    for name, value in settling.items():
        print(f"{name}_mv = {value:.4f}")
    shift_zero = offset["0"] - offset["mid"]
    shift_full = offset["63"] - offset["mid"]
    print(f"offset_mid_mv = {offset['mid']:.4f}")
    print(f"offset_0_mv = {offset['0']:.4f}")
    print(f"offset_63_mv = {offset['63']:.4f}")
    print(f"shift_0_mv = {shift_zero:.4f}")
    print(f"shift_63_mv = {shift_full:.4f}")
    print(f"span_mv = {min(shift_zero, -shift_full):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
