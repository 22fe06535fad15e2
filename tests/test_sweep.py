"""Settled windows of the setpoint sweep."""

import numpy as np
import pytest

from renvra import cycles, runner, sweep

PERIOD = 100e-9
STEP = 0.25e-9
# Percent offsets of each settled mean from its setpoint, deeper when positive
UP_OFFSETS = (0.5, -2.0, 1.0, 0.25)
DOWN_OFFSETS = (-0.75, 0.4, 1.5, -0.1)


def sawtooth(time, mean, period, ripple=0.04):
    """A pulse-skipping output: a quick deepening, then a ramp back at the load."""
    phase = ((time / period) + 0.37) % 1.0
    return np.where(phase < 0.02, mean + ripple / 2 - ripple * phase / 0.02,
                    mean - ripple / 2 + ripple * (phase - 0.02) / 0.98)


def half_run(windows, offsets, slow=None, pumping=None, drifting=None):
    """One half of the sweep, each setpoint settled at its offset until its window ends.

    The setpoint numbered slow regulates with cycles twice as long, two in
    its window, the one numbered pumping never skips, and in the one
    numbered drifting vl3 moves by 80 mV over its window.
    """
    time = np.arange(0, windows[-1][2] + STEP / 2, STEP)
    vout = np.zeros_like(time)
    vl3 = np.full_like(time, -2.3)
    stages = np.zeros_like(time)
    pump = np.where(((time / PERIOD) % 1.0) > 0.5, 0.0, 1.8)
    begin = -1.0
    for index, ((setcode, start, stop), offset) in enumerate(zip(windows, offsets)):
        part = (time > begin) & (time <= stop)
        period = 2 * PERIOD if index == slow else PERIOD
        vout[part] = sawtooth(time[part], -0.1 * setcode * (1 + offset / 100), period)
        stages[part] = runner.stage_count(setcode, 0)
        if index == pumping:
            pump[part] = 1.8
        if index == drifting:
            vl3[part] += 0.08 * np.clip((time[part] - start) / (stop - start), 0, 1)
        begin = stop
    columns = {"vout": vout, "vl2": np.full_like(time, -3.6), "vl3": vl3, "vl4": np.full_like(time, -1.1),
               "pump": pump, "stages": stages}
    return time, columns


def records(**faults):
    return {"up": half_run(sweep.WINDOWS["up"], UP_OFFSETS, **faults),
            "down": half_run(sweep.WINDOWS["down"], DOWN_OFFSETS)}


def test_known_errors():
    result = sweep.figures(records())
    print(result)
    assert result["worst_error_up_pct"] == pytest.approx(2.0, abs=0.02)
    assert result["worst_error_down_pct"] == pytest.approx(1.5, abs=0.02)
    assert result["worst_error_pct"] == pytest.approx(2.0, abs=0.02)


def test_every_window_is_judged(capsys):
    time, columns = half_run(sweep.WINDOWS["down"], DOWN_OFFSETS)
    errors, failures = sweep.half_errors("down", time, columns, sweep.WINDOWS["down"])
    assert failures == []
    assert errors == pytest.approx([abs(offset) for offset in DOWN_OFFSETS], abs=0.02)
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 4
    assert all("whole cycles" in line for line in lines)


def test_too_few_cycles_fail():
    with pytest.raises(cycles.CycleError, match="1 of 8 windows.*up SET 25.*2 whole regulation cycles found"):
        sweep.figures(records(slow=1))


def test_drifting_window_fails():
    with pytest.raises(cycles.CycleError, match="up SET 38.*not settled: the mean of vl3"):
        sweep.figures(records(drifting=2))


def test_window_that_never_skips_fails():
    with pytest.raises(cycles.CycleError, match="up SET 50.*not regulating"):
        sweep.figures(records(pumping=3))


def test_run_that_ends_early_fails():
    time, columns = half_run(sweep.WINDOWS["up"], UP_OFFSETS)
    keep = time < 11.8e-6
    short = {"up": (time[keep], {name: values[keep] for name, values in columns.items()}),
             "down": half_run(sweep.WINDOWS["down"], DOWN_OFFSETS)}
    with pytest.raises(cycles.CycleError, match="up SET 50.*before the window ends"):
        sweep.figures(short)
