"""Production trim code."""

import numpy as np
import pytest

from renvra import runner, trim


def test_exact_output_keeps_mid_code():
    assert trim.compute_code(-5.0) == 16


def test_deep_output_raises_code():
    assert trim.compute_code(-5.1) == 21


def test_shallow_output_lowers_code():
    assert trim.compute_code(-4.92) == 12


def test_step_size_sets_code_distance():
    assert trim.compute_code(-5.12) == 22
    assert trim.compute_code(-5.12, step_fraction=0.008) == 19


def test_code_clamps_at_both_ends():
    assert trim.compute_code(-6.0) == 31
    assert trim.compute_code(-4.0) == 0


def test_error_is_symmetric():
    assert trim.error_pct(-5.05) == pytest.approx(1.0)
    assert trim.error_pct(-4.95) == pytest.approx(1.0)


@pytest.mark.parametrize("vout", [0.2, 0.0, float("nan")])
def test_positive_or_missing_output_fails(vout):
    with pytest.raises(ValueError):
        trim.compute_code(vout)


def test_header_replaces_temperature_and_supply():
    text = "* x\n.temp 85\n.param vdd=1.62\n.param vref=1.2\n"
    changed = runner.header(text, 27, 1.8)
    assert ".temp 27\n" in changed and ".param vdd=1.8\n" in changed and ".param vref=1.2" in changed


def test_header_without_temperature_fails():
    with pytest.raises(ValueError, match="temp"):
        runner.header("* x\n.param vdd=1.8\n", 27, 1.8)


def write_regulated(path, count, ramp=0.0):
    """A pulse-skipping output around -5.0 V, with whole cycles of 400 ns and an optional ramp on VL2."""
    time = np.linspace(0, (count + 0.5) * 400e-9, int((count + 0.5) * 800) + 1)
    phase = (time / 400e-9 - 0.25) % 1.0
    vout = np.where(phase < 0.05, -4.98 - 0.04 * phase / 0.05, -5.02 + 0.04 * (phase - 0.05) / 0.95)
    vl2 = -3.6 + ramp * time / time[-1]
    rows = [f"{t:.9e} {v:.9e} {n:.9e} -2.3 -1.1" for t, v, n in zip(time, vout, vl2)]
    path.write_text("time vout vl2 vl3 vl4\n" + "\n".join(rows) + "\n")


def test_mean_output_is_the_whole_cycle_average(tmp_path):
    path = tmp_path / "run.txt"
    write_regulated(path, 5)
    assert trim.mean_output(path, 0) == pytest.approx(-5.0, abs=1e-3)


def test_mean_output_with_a_drifting_inner_node_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_regulated(path, 6, ramp=0.08)
    with pytest.raises(ValueError, match="not settled"):
        trim.mean_output(path, 0)


def test_mean_output_without_whole_cycles_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_regulated(path, 2)
    with pytest.raises(ValueError, match="whole regulation cycles"):
        trim.mean_output(path, 0)


def test_mean_output_without_samples_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_regulated(path, 2)
    with pytest.raises(ValueError, match="no samples"):
        trim.mean_output(path, 2e-6)
