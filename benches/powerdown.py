import math

import numpy as np

from .measure import MeasureError


def mean_over(time_s, values, start_s, stop_s):
    """Time average of a waveform over [start, stop], by the trapezoid rule on its own points."""
    time = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("mean: time and values must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("mean: non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("mean: time is not strictly increasing")
    if not stop_s > start_s:
        raise MeasureError(f"mean: window {start_s:g} to {stop_s:g} s is empty")
    slack = 1e-6 * (stop_s - start_s)
    if time[0] > start_s + slack or time[-1] < stop_s - slack:
        raise MeasureError(f"mean: waveform spans {time[0]:g} to {time[-1]:g} s, "
                           f"not the window {start_s:g} to {stop_s:g} s")

    inside = (time > start_s) & (time < stop_s)
    grid = np.concatenate(([start_s], time[inside], [stop_s]))
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (stop_s - start_s))


def value_at(time_s, values, at_s):
    """Waveform value at one time, interpolated; the time must lie inside the waveform."""
    time = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) < 2 or time.shape != values.shape:
        raise MeasureError("value: time and values must be equal arrays of two points or more")
    if not time[0] <= at_s <= time[-1]:
        raise MeasureError(f"value: {at_s:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    level = float(np.interp(at_s, time, values))
    if not math.isfinite(level):
        raise MeasureError(f"value: non-finite level at {at_s:g} s")
    return level


def difference_pct(value, reference):
    """Magnitude of value against reference, in percent."""
    if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0 or value <= 0:
        raise MeasureError(f"difference: {value:g} against {reference:g} is not a pair of positive numbers")
    return abs(100 * (value / reference - 1))


def read_code(levels, supply):
    """Binary code of logic levels, most significant first, each judged against half the supply.

    A level within a tenth of the supply of the threshold reads as no code at all.
    """
    if not (math.isfinite(supply) and supply > 0):
        raise MeasureError(f"code: supply {supply:g} V is not positive")
    code = 0
    for level in levels:
        if not math.isfinite(level) or abs(level - supply / 2) < 0.1 * supply:
            raise MeasureError(f"code: level {level:g} V is undecided at a {supply:g} V supply")
        code = 2 * code + (level > supply / 2)
    return code


def selectivity_db(centre, rejected, floor):
    """Centre tone over the larger of the rejected tones and a floor, in dB."""
    levels = (centre, *rejected, floor)
    if not all(math.isfinite(level) and level > 0 for level in levels):
        raise MeasureError(f"selectivity: levels {levels} are not all positive")
    return 20 * math.log10(centre / max(*rejected, floor))
