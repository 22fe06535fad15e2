"""Whole regulation cycles of a pulse-skipping output."""

import numpy as np


class CycleError(ValueError):
    """The window holds too few whole cycles to average over."""


def deepening_crossings(time, vout, hysteresis):
    """Times at which VOUT falls through its mean, with hysteresis.

    A negative pump deepens VOUT when a burst of transfers runs, so one
    falling crossing marks the start of each regulation cycle. The output
    must first rise above mean + hysteresis before the next crossing counts,
    so the ripple of a single burst is never counted twice.
    """
    if hysteresis <= 0:
        raise ValueError("hysteresis must be positive")
    mean = float(np.mean(vout))
    armed = False
    found = []
    for index in range(1, len(time)):
        if vout[index] > mean + hysteresis:
            armed = True
        elif armed and vout[index - 1] >= mean > vout[index]:
            fraction = (vout[index - 1] - mean) / (vout[index - 1] - vout[index])
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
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
