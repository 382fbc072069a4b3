# ============================================================================
# signal.py: tones, means and crossings of transient waveforms
# ============================================================================
"""Fourier coefficients and means of a piecewise-linear waveform over whole periods.

ngspice's time steps are not uniform, so nothing here resamples. Between two time
points the waveform is taken as the straight line that ngspice itself assumes, and
each integral below is exact for that line.
"""

import math

import numpy as np


def whole_periods(start, stop, grid):
    """The last window inside [start, stop] that spans a whole number of periods of the grid frequency."""
    if stop <= start:
        raise ValueError(f"the window ends at {stop:g} s, before its start at {start:g} s")
    period = 1.0 / grid
    count = math.floor((stop - start) / period + 1e-9)
    if count < 1:
        raise ValueError(f"{stop - start:g} s holds no whole period of {grid:g} Hz")
    return stop - count * period, stop


def _waveform(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("time and value must be vectors of the same length, two points or more")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    return time, value


def _window(time, value, start, stop):
    time, value = _waveform(time, value)
    if stop <= start:
        raise ValueError(f"the window ends at {stop:g} s, before its start at {start:g} s")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise ValueError(f"the window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    return np.concatenate(([start], time[inside], [stop])), np.concatenate(([edges[0]], value[inside], [edges[1]]))


def tone(time, value, frequency, start, stop):
    """Complex amplitude of a frequency over [start, stop]: A such that value holds Re(A exp(j w t)).

    Its magnitude is the peak amplitude. The window must hold whole periods of the
    frequency, or other tones leak in.
    """
    t, v = _window(time, value, start, stop)
    omega = 2 * math.pi * frequency
    step = np.diff(t)
    slope = np.diff(v) / np.where(step > 0, step, 1.0)
    a, b = t[:-1], t[1:]
    if omega == 0:
        return complex(np.sum((v[:-1] + v[1:]) * step / 2) / (stop - start))
    # Integral of (v_a + s (t - a)) exp(-j w t) over [a, b], in closed form
    ea, eb = np.exp(-1j * omega * a), np.exp(-1j * omega * b)
    constant = (v[:-1] - slope * a) * (eb - ea) / (-1j * omega)
    ramp = slope * ((eb * (b / (-1j * omega) + 1 / omega**2)) - (ea * (a / (-1j * omega) + 1 / omega**2)))
    return complex(2 * np.sum(constant + ramp) / (stop - start))


def mean_over(time, value, start, stop):
    """Mean of the waveform over [start, stop], by the trapezoid rule that is exact for straight lines."""
    t, v = _window(time, value, start, stop)
    return float(np.sum((v[:-1] + v[1:]) * np.diff(t)) / 2 / (stop - start))


def window_drift(time, value, start, stop):
    """Mean over [start, stop] less the mean over the window of the same length just before it."""
    return mean_over(time, value, start, stop) - mean_over(time, value, 2 * start - stop, start)


def integral_to(time, value, points):
    """Integral of the waveform from its first point to each of the given points."""
    time, value, points = np.asarray(time, float), np.asarray(value, float), np.asarray(points, float)
    area = np.concatenate(([0.0], np.cumsum((value[1:] + value[:-1]) * np.diff(time) / 2)))
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    level = np.interp(points, time, value)
    return area[index] + (points - time[index]) * (value[index] + level) / 2


def settled_since(time, value, period, final, band, start=0.0):
    """End of the last whole period after start whose mean lies more than band from final.

    Returns start if no period does, and None if the last whole period of the run does.
    """
    time, value = _waveform(time, value)
    if start < time[0] - 1e-15:
        raise ValueError(f"the start at {start:g} s lies before the run, which starts at {time[0]:g} s")
    count = math.floor((time[-1] - start) / period + 1e-9)
    if count < 1:
        raise ValueError(f"the run holds no whole period of {period:g} s after {start:g} s")
    edges = start + period * np.arange(count + 1)
    means = np.diff(integral_to(time, value, edges)) / period
    outside = np.flatnonzero(np.abs(means - final) > band)
    if outside.size == 0:
        return float(start)
    if outside[-1] == count - 1:
        return None
    return float(edges[outside[-1] + 1])


def crossing(time, value, level, rising=True, after=None):
    """Time of the first crossing of level in the given sense, after a time if given; None if there is none."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    sign = 1 if rising else -1
    above = sign * (value - level) > 0
    begin = 0 if after is None else int(np.searchsorted(time, after))
    for index in range(max(begin, 1), time.size):
        if above[index] and not above[index - 1]:
            v0, v1 = value[index - 1], value[index]
            return float(time[index - 1] + (level - v0) * (time[index] - time[index - 1]) / (v1 - v0))
    return None


def start_up_events(plot):
    """(supply, VDD at 90%, reset release, cal_done after it) of a run from a supply ramp.

    A time is None where its edge never came, and cal_done is None without a release.
    """
    time, vdd = plot["time"], plot["v(vdd)"]
    supply = float(np.max(vdd))
    ninety = crossing(time, vdd, 0.9 * supply)
    release = crossing(time, plot["v(rst_n)"], supply / 2)
    done = None if release is None else crossing(time, plot["v(cal_done)"], supply / 2, after=release)
    return supply, ninety, release, done
