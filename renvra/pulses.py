"""Transfer-start pulses that are too short to be a transfer."""

import numpy as np

# A registered decision holds the transfer start from about 2.6 ns after one
# clock edge to the next, 22 ns at 20 MHz. A pulse under 15 ns can only come
# from a decision that arrived late in its half period, and it ends before
# the boost and the delivery of the transfer it starts.
SHORTEST = 15e-9


class PulseError(ValueError):
    """A transfer-start signal that can't be read."""


def pulses(time, signal, level):
    """Start and end times of every whole high pulse of a signal.

    Each edge is placed by linear interpolation at the level. A pulse that is
    already high at the first sample or still high at the last is not whole
    and is left out.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2:
        raise PulseError("time and signal must be equal one-dimensional arrays of at least two samples")
    if not np.all(np.isfinite(signal)) or not np.all(np.isfinite(time)):
        raise PulseError("the signal holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise PulseError("time does not increase")

    high = signal > level
    changes = np.flatnonzero(high[1:] != high[:-1])
    fraction = (level - signal[changes]) / (signal[changes + 1] - signal[changes])
    crossings = time[changes] + fraction * (time[changes + 1] - time[changes])
    rising = high[changes + 1]
    starts = crossings[rising]
    ends = crossings[~rising]
    if len(ends) and (len(starts) == 0 or ends[0] < starts[0]):
        ends = ends[1:]
    starts = starts[:len(ends)]
    return starts, ends


def short_pulses(time, signal, level, shortest=SHORTEST):
    """The number of whole pulses shorter than shortest, and the width of every pulse."""
    if shortest <= 0:
        raise PulseError("the shortest transfer must be positive")
    starts, ends = pulses(time, signal, level)
    widths = ends - starts
    return int(np.count_nonzero(widths < shortest)), widths


def figures(time, signal, supply):
    """The figures that a post prints for a transfer-start signal."""
    count, widths = short_pulses(time, signal, 0.5 * float(np.mean(supply)))
    if len(widths) == 0:
        return {"short_pulses": count, "transfers": 0}
    return {"short_pulses": count, "transfers": len(widths), "pulse_min_ns": 1e9 * float(widths.min())}
