# ============================================================================
# deck.py: bench settings that a deck writes into its rawfile
# ============================================================================
"""Each deck writes its frequencies and drive levels as constant vectors, so that a
post script never types them again. Frequencies are written in GHz (v(ghz_NAME)),
amplitudes in mV (v(mv_NAME)) and times in ns (v(ns_NAME))."""

import math

import numpy as np

from .rawfile import RawFileError

SCALES = {"ghz": 1e9, "mv": 1e-3, "ns": 1e-9}


def setting(plot, name):
    """The value of v(name) in SI units, which must stay constant through the run."""
    unit = name.split("_", 1)[0]
    if unit not in SCALES:
        raise RawFileError(f"{name}: a setting's name starts with one of {', '.join(SCALES)}")
    value = np.asarray(plot[f"v({name})"], float)
    if value.size == 0 or not np.all(np.isfinite(value)) or np.ptp(value) > 1e-9 * max(1.0, abs(value[0])):
        raise RawFileError(f"v({name}) is not a constant setting")
    return float(value[0]) * SCALES[unit]


def common_grid(*frequencies):
    """The largest frequency of which every given frequency is a whole multiple, in Hz."""
    whole = [round(frequency) for frequency in frequencies if frequency]
    if not whole or any(abs(frequency - round(frequency)) > 1e-3 for frequency in frequencies):
        raise RawFileError(f"frequencies {frequencies} have no common grid in whole hertz")
    return float(math.gcd(*whole))
