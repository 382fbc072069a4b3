# ============================================================================
# figures.py: conversion gain and intercept
# ============================================================================
"""Gain and IIP3 of the mixer, as the specification defines them.

Input power is the available power of the 100 Ohm differential source, whose
open-circuit differential amplitude is V: P = V^2 / (8 x 100 Ohm).
"""

import cmath
import math

SOURCE_OHM = 100.0

# A move of 2 mV in out_cm is 2.2 uA of quad current, 0.7% of 0.3 mA, which shifts
# gain by under 0.05 dB and IIP3 by under 0.1 dB. A window after a larger move is
# not a settled one.
LOOP_SETTLED_MV = 2.0


def source_power_dbm(open_circuit_amplitude):
    """Available power of the differential source, in dBm, from its open-circuit peak amplitude in volts."""
    if open_circuit_amplitude <= 0:
        raise ValueError("the source amplitude must be positive")
    return 10 * math.log10(open_circuit_amplitude**2 / (8 * SOURCE_OHM) / 1e-3)


def source_amplitude(power_dbm):
    """Open-circuit peak amplitude of the differential source for an available power in dBm."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (power_dbm / 10))


def gain_db(output_amplitude, input_amplitude):
    """Voltage conversion gain, differential IF peak over the source's open-circuit differential RF peak."""
    if output_amplitude <= 0 or input_amplitude <= 0:
        raise ValueError("both amplitudes must be positive")
    return 20 * math.log10(output_amplitude / input_amplitude)


def iip3_dbm(power_dbm, fundamentals, products):
    """Input intercept from one two-tone level, taking the worse of each pair.

    fundamentals and products are the IF peak amplitudes of the two wanted tones and
    of the two third-order products, in any order. The smaller fundamental and the
    larger product give the lower, worse intercept.
    """
    wanted, product = min(fundamentals), max(products)
    if wanted <= 0 or product <= 0:
        raise ValueError("tone amplitudes must be positive")
    return power_dbm + 20 * math.log10(wanted / product) / 2


def im3_slope(levels):
    """Slope in dB/dB of the worse third-order product between two drive levels.

    levels holds two (power_dbm, products) pairs in any order.
    """
    if len(levels) != 2:
        raise ValueError("the slope takes exactly two drive levels")
    (low_power, low), (high_power, high) = sorted(levels, key=lambda level: level[0])
    if high_power - low_power < 1:
        raise ValueError("the two drive levels must lie at least 1 dB apart")
    return (20 * math.log10(max(high)) - 20 * math.log10(max(low))) / (high_power - low_power)


# ---------------------------------------------------------------------------
# Quadrature
# ---------------------------------------------------------------------------

def quadrature(i_tone, q_tone):
    """Phase error from 90 degrees and amplitude imbalance of two complex tone amplitudes.

    The error is the magnitude of their phase difference, wrapped to 180 degrees,
    less 90, so either sign of the quadrature reads alike. The imbalance is I over Q
    in dB.
    """
    if abs(i_tone) <= 0 or abs(q_tone) <= 0:
        raise ValueError("both tones must have an amplitude")
    difference = math.degrees(cmath.phase(i_tone / q_tone))
    return abs(difference) - 90.0, 20 * math.log10(abs(i_tone) / abs(q_tone))


def image_rejection_db(phase_error_deg, imbalance_db):
    """Image rejection of an I/Q pair combined in a perfect 90-degree network."""
    ratio = 10 ** (imbalance_db / 20)
    cosine = math.cos(math.radians(phase_error_deg))
    rejected = 1 - 2 * ratio * cosine + ratio**2
    if rejected <= 0:
        return math.inf
    return 10 * math.log10((1 + 2 * ratio * cosine + ratio**2) / rejected)
