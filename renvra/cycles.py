"""Whole regulation cycles of a pulse-skipping output."""

import numpy as np


class CycleError(ValueError):
    """The window holds too few whole cycles to average over."""


# The crossing level is VOUT's mean over this many cycles around each point,
# so it follows a drifting output. Over whole cycles of a steady output it is
# the window's mean.
SPAN_CYCLES = 2


def check_record(time, signal):
    """Reject a record that is too short, of unequal length, not finite or not in time order."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError(f"time and signal differ in shape: {time.shape} and {signal.shape}")
    if len(time) < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, signal


def turning_points(vout, hysteresis):
    """Indices of the tops and bottoms of VOUT.

    Each is confirmed once VOUT has moved back from it by hysteresis, so the
    small rise between two transfers of one burst is no turning point. The
    first one can be the record's first sample.
    """
    tops, bottoms = [], []
    high = low = 0
    heading = 0
    for index in range(1, len(vout)):
        if heading >= 0 and vout[index] > vout[high]:
            high = index
        if heading <= 0 and vout[index] < vout[low]:
            low = index
        if heading >= 0 and vout[index] < vout[high] - hysteresis:
            tops.append(high)
            heading = -1
            low = index
        elif heading <= 0 and vout[index] > vout[low] + hysteresis:
            bottoms.append(low)
            heading = 1
            high = index
    return np.array(tops, dtype=int), np.array(bottoms, dtype=int)


def running_mean(time, signal, span):
    """Mean of a signal over span seconds centred on each sample.

    Near the ends the span is kept inside the record, so it still averages
    span seconds. A span as long as the record gives its mean everywhere.
    """
    span = min(span, time[-1] - time[0])
    area = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))))
    start = np.clip(time - span / 2, time[0], time[-1] - span)
    return (np.interp(start + span, time, area) - np.interp(start, time, area)) / span


def crossing_level(time, vout, tops):
    """VOUT's mean over SPAN_CYCLES cycles around each sample.

    The cycle is the median time from one top to the next. With fewer than two
    tops the level is the mean of the whole record.
    """
    span = time[-1] - time[0]
    if len(tops) >= 2:
        span = SPAN_CYCLES * float(np.median(np.diff(time[tops])))
    return running_mean(time, vout, span)


def deepening_crossings(time, vout, hysteresis):
    """Times at which VOUT falls through its local mean, once per burst.

    A negative pump deepens VOUT when a burst of transfers runs, so one
    falling crossing marks the start of each regulation cycle. The level
    crossed is a running mean that follows a drifting output. Each burst
    starts at a top of VOUT that is confirmed by a fall of hysteresis, and
    gives the first crossing after that top and before the next bottom, so
    the ripple of a single burst is never counted twice.
    """
    if hysteresis <= 0:
        raise ValueError("hysteresis must be positive")
    time, vout = check_record(time, vout)
    tops, bottoms = turning_points(vout, hysteresis)
    above = vout - crossing_level(time, vout, tops)

    found = []
    for top in tops:
        later = bottoms[bottoms > top]
        stop = later[0] if len(later) else len(vout) - 1
        falls = np.nonzero((above[top:stop] >= 0) & (above[top + 1:stop + 1] < 0))[0]
        if len(falls):
            index = top + falls[0] + 1
            fraction = above[index - 1] / (above[index - 1] - above[index])
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return np.array(found)


def cycle_average(time, signal, edges):
    """Average of a signal from the first to the last cycle edge."""
    start, stop = edges[0], edges[-1]
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (stop - start))


def whole_cycles(time, vout, hysteresis, least):
    """The cycle edges in the window, or CycleError if fewer than least cycles."""
    edges = deepening_crossings(time, vout, hysteresis)
    cycles = len(edges) - 1
    if cycles < least:
        raise CycleError(f"{max(cycles, 0)} whole regulation cycles found, at least {least} needed")
    return edges


def drift(time, signal, edges):
    """Change of a signal's mean from the first half of the whole cycles to the last half.

    With an odd count the middle cycle is left out, so the two halves never
    share a cycle.
    """
    count = len(edges) - 1
    if count < 2:
        raise CycleError(f"{max(count, 0)} whole cycles found, at least 2 needed to judge drift")
    half = count // 2
    first = cycle_average(time, signal, edges[:half + 1])
    last = cycle_average(time, signal, edges[count - half:])
    return last - first


def steady(time, columns, edges, names, limit):
    """The drift of each named column, or CycleError if any moves by more than limit volts."""
    moved = {name: drift(time, columns[name], edges) for name in names}
    for name, change in moved.items():
        if abs(change) > limit:
            raise CycleError(f"not settled: the mean of {name} moves by {1e3 * change:+.1f} mV from the first "
                             f"half of the whole cycles to the last, more than {1e3 * limit:g} mV")
    return moved
