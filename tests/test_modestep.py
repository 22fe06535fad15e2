"""Settled means around a setpoint step."""

from pathlib import Path

import numpy as np
import pytest

from renvra import cycles, modestep, waveform

CASES = Path(__file__).parent / "cases"
PERIOD = 200e-9
STEP = 1.5e-6


def sawtooth(time, mean, ripple=0.04):
    """A pulse-skipping output: a quick deepening, then a ramp back at the load."""
    phase = ((time / PERIOD) + 0.37) % 1.0
    return np.where(phase < 0.02, mean + ripple / 2 - ripple * phase / 0.02,
                    mean - ripple / 2 + ripple * (phase - 0.02) / 0.98)


def step_run(deep=-5.0, shallow=-1.2, arrive=9e-6, stop=11e-6, ready_back=True, pumping=0.0):
    """VOUT settled at deep, stepped at STEP, walking up, settled at shallow after arrive.

    The comparator skips now and then while the output regulates, and pumps
    at every decision for `pumping` seconds after READY returns.
    """
    time = np.linspace(0, stop, int(stop / 1e-10) + 1)
    walk = np.clip((time - STEP) / (arrive - STEP), 0, 1)
    vout = np.where(time < STEP, sawtooth(time, deep),
                    np.where(time < arrive, deep + (shallow - deep) * walk, sawtooth(time, shallow)))
    ready = np.where((time > STEP + 0.2e-6) & ((time < arrive) | (not ready_back)), 0.0, 1.8)
    skipping = ((time / PERIOD) % 1.0) > 0.5
    pump = np.where(skipping & ((time < STEP) | (time > arrive + pumping)), 0.0, 1.8)
    columns = {"vout": vout, "vl2": np.full_like(time, -3.6), "vl3": np.full_like(time, -2.3),
               "vl4": np.full_like(time, -1.1), "ready": ready, "pump": pump}
    return time, columns


def test_known_answer():
    time, columns = step_run(deep=-5.05, shallow=-1.23)
    result = modestep.step_errors(time, columns, STEP, -5.0, -1.2)
    assert result["error_deep_pct"] == pytest.approx(1.0, abs=0.02)
    assert result["error_shallow_pct"] == pytest.approx(2.5, abs=0.05)
    assert result["worst_error_pct"] == pytest.approx(2.5, abs=0.05)
    assert result["ready_us"] == pytest.approx(9.0, abs=0.01)


def test_worst_in_both_orders():
    time, columns = step_run(deep=-5.10, shallow=-1.21)
    first = modestep.step_errors(time, columns, STEP, -5.0, -1.2)
    assert first["worst_error_pct"] == pytest.approx(first["error_deep_pct"])
    time, columns = step_run(deep=-5.01, shallow=-1.25)
    second = modestep.step_errors(time, columns, STEP, -5.0, -1.2)
    assert second["worst_error_pct"] == pytest.approx(second["error_shallow_pct"])


def test_ready_that_never_returns_fails():
    time, columns = step_run(ready_back=False)
    with pytest.raises(ValueError, match="did not return"):
        modestep.step_errors(time, columns, STEP, -5.0, -1.2)


def test_window_starts_at_the_first_skip():
    time, columns = step_run(shallow=-1.23, pumping=0.5e-6)
    result = modestep.step_errors(time, columns, STEP, -5.0, -1.2)
    assert result["ready_us"] == pytest.approx(9.0, abs=0.01)
    assert result["regulating_us"] == pytest.approx(9.5, abs=0.11)
    assert result["error_shallow_pct"] == pytest.approx(2.5, abs=0.05)


def test_a_loop_that_never_skips_fails():
    time, columns = step_run(pumping=5e-6)
    with pytest.raises(ValueError, match="never skipped"):
        modestep.step_errors(time, columns, STEP, -5.0, -1.2)


def test_too_short_a_settled_window_fails():
    time, columns = step_run(arrive=10.2e-6, stop=10.9e-6)
    with pytest.raises(cycles.CycleError):
        modestep.step_errors(time, columns, STEP, -5.0, -1.2)


def test_garbled_file_fails():
    with pytest.raises(waveform.WaveformError):
        modestep.main([str(CASES / "garbled.txt"), "--step", "1.5e-6", "--deep", "-5", "--shallow", "-1.2"])
