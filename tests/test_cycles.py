"""Regulation cycles of a drifting output."""

import numpy as np
import pytest

from renvra import cycles, efficiency, trim

PERIOD = 100e-9
OFFSET = 0.37


def sawtooth(count, drift=0.0, settle=None, points=2000):
    """A pulse-skipping output around -5.0 V with a known cycle start.

    Each cycle starts with a 2 ns fall of 40 mV, then VOUT ramps back. The
    window starts and ends part-way through a cycle. The output moves by
    drift volts over the window, along a line, or along an exponential with
    the time constant settle.
    """
    length = (count + 2 * OFFSET) * PERIOD
    time = np.linspace(0, length, int((count + 2 * OFFSET) * points) + 1)
    phase = ((time / PERIOD) - OFFSET) % 1.0
    vout = np.where(phase < 0.02, -4.98 - 0.04 * phase / 0.02, -5.02 + 0.04 * (phase - 0.02) / 0.98)
    if settle is None:
        vout = vout + drift * time / length
    else:
        vout = vout + drift * (1 - np.exp(-time / settle)) / (1 - np.exp(-length / settle))
    return time, vout


def starts(count):
    """The falling crossings of the local mean, 0.01 of a period into each cycle."""
    return (np.arange(count + 1) + OFFSET + 0.01) * PERIOD


def hysteresis(vout):
    return efficiency.hysteresis(vout)


@pytest.mark.parametrize("drift", [0.05, -0.05])
def test_drifting_output_keeps_every_cycle(drift):
    time, vout = sawtooth(6, drift=drift)
    edges = cycles.whole_cycles(time, vout, hysteresis(vout), 6)
    print(f"drift {1e3 * drift:+.0f} mV: {len(edges) - 1} cycles")
    assert len(edges) == 7
    assert edges[1:-1] == pytest.approx(starts(6)[1:-1], abs=0.002 * PERIOD)
    assert edges == pytest.approx(starts(6), abs=0.01 * PERIOD)


def test_the_window_mean_misses_cycles_of_a_drifting_output():
    time, vout = sawtooth(6, drift=0.05)
    level = float(np.mean(vout))
    falls = np.count_nonzero((vout[:-1] >= level) & (vout[1:] < level))
    assert falls < 6


def test_settling_output_keeps_every_cycle():
    time, vout = sawtooth(8, drift=0.06, settle=300e-9)
    edges = cycles.whole_cycles(time, vout, hysteresis(vout), 8)
    assert len(edges) == 9
    assert edges == pytest.approx(starts(8), abs=0.01 * PERIOD)


def test_steady_output_crosses_its_mean():
    time, vout = sawtooth(5)
    level = cycles.crossing_level(time, vout, cycles.turning_points(vout, 0.01)[0])
    assert level == pytest.approx(np.full_like(time, -5.0), abs=1e-4)
    assert cycles.deepening_crossings(time, vout, 0.01) == pytest.approx(starts(5), abs=0.002 * PERIOD)


def test_burst_of_transfers_is_one_cycle():
    # three transfers of 20 mV, 25 ns apart, in every 400 ns cycle
    cycle = 400e-9
    time = np.linspace(0, 6.5 * cycle, 26001)
    phase = (time / cycle) % 1.0
    steps = sum(np.clip((phase - start) / 0.005, 0, 1) for start in (0.0, 0.0625, 0.125))
    vout = -4.97 - 0.02 * steps + 0.06 * phase + 0.04 * time / time[-1]
    edges = cycles.whole_cycles(time, vout, hysteresis(vout), 5)
    assert len(edges) == 7
    assert np.diff(edges) == pytest.approx(np.full(6, cycle), rel=0.02)


def test_turning_points_of_a_sawtooth():
    time, vout = sawtooth(3)
    tops, bottoms = cycles.turning_points(vout, 0.01)
    assert time[tops] == pytest.approx((np.arange(4) + OFFSET) * PERIOD, abs=0.001 * PERIOD)
    # the record starts on a rise, so its first sample counts as a bottom
    assert bottoms[0] == 0
    assert time[bottoms[1:]] == pytest.approx((np.arange(4) + OFFSET + 0.02) * PERIOD, abs=0.001 * PERIOD)


def test_drift_check_is_kept():
    time, vout = sawtooth(6, drift=0.05)
    columns = {"vout": vout, "vl3": np.full_like(time, -2.3) + 0.08 * time / time[-1]}
    edges = cycles.whole_cycles(time, vout, hysteresis(vout), 3)
    with pytest.raises(cycles.CycleError, match="not settled: the mean of vl3"):
        cycles.steady(time, columns, edges, ["vl3"], efficiency.DRIFT)


def test_trim_reads_a_drifting_output(tmp_path):
    time, vout = sawtooth(6, drift=0.05)
    rows = [f"{t:.9e} {v:.9e} -3.6 -2.3 -1.1" for t, v in zip(time, vout)]
    (tmp_path / "waves.txt").write_text("time vout vl2 vl3 vl4\n" + "\n".join(rows) + "\n")
    mean = trim.mean_output(tmp_path / "waves.txt", 0.0)
    edges = starts(6)
    assert mean == pytest.approx(-5.0 + 0.05 * 0.5 * (edges[0] + edges[-1]) / time[-1], abs=1e-3)


def test_flat_output_has_no_cycle():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(cycles.CycleError, match="0 whole"):
        cycles.whole_cycles(time, np.full_like(time, -5.0), 0.01, 3)


@pytest.mark.parametrize("case", ["nan", "short", "unequal", "backwards"])
def test_garbled_record_fails(case):
    time, vout = sawtooth(4)
    if case == "nan":
        vout[100] = np.nan
    elif case == "short":
        time, vout = time[:1], vout[:1]
    elif case == "unequal":
        vout = vout[:-1]
    else:
        time = time[::-1]
    with pytest.raises(ValueError):
        cycles.deepening_crossings(time, vout, 0.01)
