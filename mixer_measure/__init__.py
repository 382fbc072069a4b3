# ============================================================================
# mixer_measure: figures from ngspice rawfiles
# ============================================================================
"""Tones, gain, IIP3 and period means from ngspice transient rawfiles."""

from .rawfile import RawFileError, read_raw
from .signal import crossing, mean_over, settled_since, start_up_events, tone, whole_periods, window_drift
from .deck import common_grid, setting
from .figures import LOOP_SETTLED_MV, gain_db, iip3_dbm, im3_slope, image_rejection_db, quadrature, source_power_dbm

__all__ = [
    "RawFileError", "read_raw", "common_grid", "setting", "crossing", "mean_over", "settled_since", "start_up_events", "tone", "whole_periods",
    "window_drift",
    "LOOP_SETTLED_MV", "gain_db", "iip3_dbm", "im3_slope", "image_rejection_db", "quadrature", "source_power_dbm",
]
