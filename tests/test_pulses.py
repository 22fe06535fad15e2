"""Short transfer-start pulses."""

import numpy as np
import pytest

from renvra import pulses

STEP = 0.05e-9


def pulse_train(widths, gap=10e-9, supply=1.8, edge=0.2e-9):
    """Trapezoid pulses of the given widths at half supply, in order, with low time before and after."""
    points = [(0.0, 0.0)]
    now = gap
    for width in widths:
        points += [(now - edge / 2, 0.0), (now + edge / 2, supply),
                   (now + width - edge / 2, supply), (now + width + edge / 2, 0.0)]
        now += width + gap
    points.append((now, 0.0))
    corner_time, corner_value = zip(*points)
    time = np.arange(0.0, now, STEP)
    return time, np.interp(time, corner_time, corner_value)


def test_known_widths():
    print("counting three whole transfers and two glitches")
    time, signal = pulse_train([22e-9, 0.8e-9, 22.4e-9, 1.2e-9, 21.5e-9])
    count, widths = pulses.short_pulses(time, signal, 0.9)
    assert count == 2
    assert widths == pytest.approx([22e-9, 0.8e-9, 22.4e-9, 1.2e-9, 21.5e-9], abs=0.02e-9)


def test_order_does_not_matter():
    print("counting the same pulses in both orders")
    forward = pulses.short_pulses(*pulse_train([12e-9, 22e-9, 3e-9]), 0.9)[0]
    backward = pulses.short_pulses(*pulse_train([3e-9, 22e-9, 12e-9]), 0.9)[0]
    assert forward == backward == 2


def test_threshold_splits_close_widths():
    print("a pulse of 14 ns is short and one of 16 ns is not")
    assert pulses.short_pulses(*pulse_train([14e-9]), 0.9)[0] == 1
    assert pulses.short_pulses(*pulse_train([16e-9]), 0.9)[0] == 0


def test_cut_pulses_at_the_window_ends_are_left_out():
    print("leaving out pulses cut by the window")
    time, signal = pulse_train([22e-9, 22e-9, 22e-9])
    inside = (time > 15e-9) & (time < 80e-9)
    count, widths = pulses.short_pulses(time[inside], signal[inside], 0.9)
    assert count == 0
    assert len(widths) == 1


def test_figures_use_half_supply():
    print("reading the figures at half the supply column")
    time, signal = pulse_train([22e-9, 1e-9], supply=1.98)
    result = pulses.figures(time, signal, np.full_like(time, 1.98))
    assert result["short_pulses"] == 1
    assert result["transfers"] == 2
    assert result["pulse_min_ns"] == pytest.approx(1.0, abs=0.02)


def test_garbled_signal_fails():
    print("refusing a signal with a value that is not finite")
    time, signal = pulse_train([22e-9])
    signal[10] = np.nan
    with pytest.raises(pulses.PulseError):
        pulses.short_pulses(time, signal, 0.9)


def test_unequal_lengths_fail():
    print("refusing a signal shorter than its time axis")
    time, signal = pulse_train([22e-9])
    with pytest.raises(pulses.PulseError):
        pulses.short_pulses(time, signal[:-1], 0.9)
