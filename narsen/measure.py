"""Waveform measurements"""
import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, signal, level, direction):
    """Times where signal crosses level, rising (+1) or falling (-1), interpolated."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal arrays of two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not run backwards")
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def first_crossing(time, signal, level, direction, after=0.0):
    """First crossing after a time, or None."""
    found = crossings(time, signal, level, direction)
    found = found[found >= after]
    return float(found[0]) if found.size else None


def count_edges(time, signal, level, direction, after=0.0):
    """Number of crossings after a time."""
    found = crossings(time, signal, level, direction)
    return int(np.count_nonzero(found >= after))


def release_ratio(time, current, output, level):
    """Falling-to-rising threshold ratio of a comparator swept by a current triangle.

    The output rises on the way up at the rise threshold and falls on the way
    down at the release threshold; both are read off the current at the edges.
    """
    time, current, output = (np.asarray(x, float) for x in (time, current, output))
    if not (time.shape == current.shape == output.shape):
        raise MeasureError("time, current and output must be equal arrays")
    rise = crossings(time, output, level, +1)
    fall = crossings(time, output, level, -1)
    if rise.size != 1 or fall.size != 1:
        raise MeasureError(f"expected one rising and one falling edge, got {rise.size} and {fall.size}")
    if fall[0] < rise[0]:
        raise MeasureError("the output fell before it rose")
    peak = time[np.argmax(current)]
    if not rise[0] <= peak <= fall[0]:
        raise MeasureError("the edges do not straddle the triangle's peak")
    rise_current = float(np.interp(rise[0], time, current))
    fall_current = float(np.interp(fall[0], time, current))
    if rise_current <= 0 or fall_current <= 0:
        raise MeasureError("thresholds must be positive currents")
    return fall_current / rise_current, rise_current, fall_current


def hold_time(time, signal, reference, band, edge, settle_by):
    """Hold and settling of a signal after an edge.

    Returns (hold, settle, peak). hold runs from the edge until the signal first
    leaves the band after settle_by: 0 when it is not back in the band by then,
    and the run length when it never leaves. settle runs from the edge until the
    signal last entered the band; peak is the largest excursion after the edge.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal arrays of two points or more")
    if time[-1] < edge + settle_by:
        raise MeasureError("the run ends before the settling time")
    after = time >= edge
    peak = float(np.max(np.abs(signal[after] - reference)))
    inside = np.abs(signal - reference) <= band
    check = int(np.nonzero(time >= edge + settle_by)[0][0])
    if not inside[check]:
        entries = np.nonzero(inside[check:])[0]
        settle = time[check + entries[0]] - edge if entries.size else time[-1] - edge
        return 0.0, float(settle), peak
    outside_before = np.nonzero(~inside[:check] & after[:check])[0]
    settle = time[outside_before[-1] + 1] - edge if outside_before.size else 0.0
    leaves = np.nonzero(~inside[check:])[0]
    hold = time[check + leaves[0]] - edge if leaves.size else time[-1] - edge
    return float(hold), float(settle), peak
