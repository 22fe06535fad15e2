"""Whole-cycle efficiency and idle current."""

from pathlib import Path

import numpy as np
import pytest

from renvra import cycles, efficiency, ripple, waveform

CASES = Path(__file__).parent / "cases"
PERIOD = 100e-9


def limit_cycle(count, phase_offset=0.37, charge=60e-12, load=200e-6, vout_mean=-5.0):
    """A settled pulse-skipping output with a known answer.

    Each cycle starts with a 2 ns transfer that deepens VOUT by 40 mV and
    draws the given charge from VDD, then VOUT ramps back at the load. The
    window starts and ends part-way through a cycle.
    """
    time = np.linspace(0, (count + 2 * phase_offset) * PERIOD, int((count + 2 * phase_offset) * 2000) + 1)
    phase = ((time / PERIOD) - phase_offset) % 1.0
    ripple = 0.04
    vout = np.where(phase < 0.02, vout_mean + ripple / 2 - ripple * phase / 0.02,
                    vout_mean - ripple / 2 + ripple * (phase - 0.02) / 0.98)
    idd = np.where(phase < 0.02, charge / (0.02 * PERIOD), 0.0)
    columns = {"vout": vout, "vl2": np.full_like(time, 0.72 * vout_mean), "vl3": np.full_like(time, 0.46 * vout_mean),
               "vl4": np.full_like(time, 0.22 * vout_mean), "iload": np.full_like(time, load), "idd": idd,
               "iref": np.full_like(time, 1e-6), "vdd": np.full_like(time, 1.8), "vref": np.full_like(time, 1.2)}
    return time, columns


def expected_efficiency(charge=60e-12, load=200e-6, vout_mean=-5.0):
    power_out = -vout_mean * load
    power_in = 1.8 * charge / PERIOD + 1.2 * 1e-6
    return 100 * power_out / power_in


def test_efficiency_known_answer():
    time, columns = limit_cycle(6)
    result = efficiency.efficiency(time, columns)
    assert result["cycles"] == 6
    assert result["efficiency_pct"] == pytest.approx(expected_efficiency(), rel=2e-3)


def test_efficiency_tracks_input_charge():
    time, columns = limit_cycle(6, charge=120e-12)
    result = efficiency.efficiency(time, columns)
    assert result["efficiency_pct"] == pytest.approx(expected_efficiency(charge=120e-12), rel=2e-3)
    assert result["efficiency_pct"] < 0.6 * efficiency.efficiency(*limit_cycle(6))["efficiency_pct"]


def test_partial_cycles_are_left_out():
    time, columns = limit_cycle(6)
    naive = 100 * np.mean(-columns["vout"] * columns["iload"]) / np.mean(
        columns["vdd"] * columns["idd"] + columns["vref"] * columns["iref"])
    assert abs(naive - expected_efficiency()) > 0.5
    assert efficiency.efficiency(time, columns)["efficiency_pct"] == pytest.approx(expected_efficiency(), rel=2e-3)


def test_cycle_edges_are_the_deepening_crossings():
    time, columns = limit_cycle(4)
    edges = cycles.deepening_crossings(time, columns["vout"], 0.01)
    starts = (np.arange(0, 5) + 0.37) * PERIOD
    assert edges == pytest.approx(starts + 0.01 * PERIOD, abs=0.002 * PERIOD)


def test_swapped_supply_sign_fails():
    time, columns = limit_cycle(6)
    columns["idd"] = -columns["idd"]
    columns["iref"] = -columns["iref"]
    with pytest.raises(ValueError, match="input power"):
        efficiency.efficiency(time, columns)


def test_swapped_load_sign_fails():
    time, columns = limit_cycle(6)
    columns["iload"] = -columns["iload"]
    with pytest.raises(ValueError, match="output power"):
        efficiency.efficiency(time, columns)


def test_too_few_cycles_fail():
    time, columns = limit_cycle(2)
    with pytest.raises(cycles.CycleError, match="2 whole"):
        efficiency.efficiency(time, columns, least=3)


def test_idle_current_known_answer():
    time, columns = limit_cycle(7, charge=30e-12, load=5e-6)
    result = efficiency.idle_current(time, columns)
    assert result["cycles"] == 7
    assert result["idd_ua"] == pytest.approx(1e6 * 30e-12 / PERIOD, rel=2e-3)


def test_idle_needs_three_whole_cycles():
    time, columns = limit_cycle(2, charge=30e-12, load=5e-6)
    with pytest.raises(cycles.CycleError, match="2 whole"):
        efficiency.idle_current(time, columns)


def test_drifting_inner_node_fails():
    time, columns = limit_cycle(6)
    columns["vl3"] = columns["vl3"] + 0.08 * time / time[-1]
    with pytest.raises(cycles.CycleError, match="not settled: the mean of vl3"):
        efficiency.efficiency(time, columns)


def test_drifting_inner_node_fails_the_idle_current():
    time, columns = limit_cycle(7, charge=30e-12, load=5e-6)
    columns["vl4"] = columns["vl4"] - 0.08 * time / time[-1]
    with pytest.raises(cycles.CycleError, match="not settled: the mean of vl4"):
        efficiency.idle_current(time, columns)


def test_output_that_wanders_between_cycles_is_settled():
    time, columns = limit_cycle(6)
    columns["vout"] = columns["vout"] - 0.008 * (time > time[-1] / 2)
    assert efficiency.efficiency(time, columns)["cycles"] >= 5


def test_small_drift_is_reported():
    time, columns = limit_cycle(6)
    columns["vl2"] = columns["vl2"] - 0.012 * time / time[-1]
    result = efficiency.efficiency(time, columns)
    assert result["drift_mv"] == pytest.approx(-12 * 3 / 6.74, rel=0.05)


def write_case(path, columns, time):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_command_prints_figures(tmp_path, capsys):
    time, columns = limit_cycle(6)
    write_case(tmp_path / "run.txt", columns, time)
    efficiency.main([str(tmp_path / "run.txt")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["efficiency_pct"]) == pytest.approx(expected_efficiency(), rel=2e-3)


def test_missing_column_fails():
    with pytest.raises(waveform.WaveformError, match="no column iref"):
        waveform.read(CASES / "missing_column.txt", efficiency.COLUMNS)


def test_garbled_row_fails():
    with pytest.raises(waveform.WaveformError, match="not a row of numbers"):
        waveform.read(CASES / "garbled.txt", efficiency.COLUMNS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no such waveform file"):
        waveform.read(tmp_path / "absent.txt", efficiency.COLUMNS)


def test_ripple_known_answer():
    time, columns = limit_cycle(5)
    result = ripple.ripple(time, columns)
    assert result["cycles"] == 5
    assert result["vpp_mv"] == pytest.approx(40, rel=0.01)


def test_ripple_with_a_drifting_inner_node_fails():
    time, columns = limit_cycle(5)
    columns["vl2"] = columns["vl2"] + 0.08 * time / time[-1]
    with pytest.raises(cycles.CycleError, match="not settled"):
        ripple.ripple(time, columns)


def test_on_target_band():
    assert efficiency.on_target(-5.05, -5.0) == pytest.approx(1.0)
    assert efficiency.on_target(-4.95, -5.0) == pytest.approx(1.0)
    with pytest.raises(cycles.CycleError, match="not regulating"):
        efficiency.on_target(-4.705, -5.0)
    with pytest.raises(cycles.CycleError, match="not regulating"):
        efficiency.on_target(-1.25, -1.2)
    with pytest.raises(ValueError):
        efficiency.on_target(-5.0, 5.0)


def test_efficiency_prints_the_mean_output():
    time, columns = limit_cycle(6)
    assert efficiency.efficiency(time, columns)["vout_mean_v"] == pytest.approx(-5.0, abs=2e-3)
