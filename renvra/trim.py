"""Production trim of the output gain.

    python3 -m renvra.trim

Runs as a signoff command bench. It simulates the macro from its settled
state (benches/states/deep.inc) once at mid-code, 27 C and 1.8 V on the
corner's process and mismatch sample, computes the trim code from that one
measurement, then simulates the corner with the computed code, where that
run differs from the measurement, and prints error_pct and code. Where the
corner is the test condition itself (tt and its mismatch samples), the
measurement is the untrimmed output and it also prints untrimmed_error_pct.
At the other corners the untrimmed output is not simulated here: the mode
step's settled -5.0 V part at mid-code gives it (error_deep_pct).
"""

import sys

import numpy as np

from . import cycles, efficiency, runner, waveform

TARGET = -5.0
MID_CODE = 16
CODES = 32
# |VOUT| falls by 0.4 % of 5.0 V for each TRIM step up at SET = 50.
STEP_FRACTION = 0.004
TEST_TEMP = 27.0
TEST_VDD = 1.8
# Each run starts from the corner's settled state at TRIM 16 and 200 uA. A
# changed code or test condition moves the output by up to about 0.1 V, which
# the pump or the 200 uA load carries on C_OUT within about 0.5 us, so the
# average starts after 0.7 us and runs 0.8 us. That is about six or more
# whole cycles wherever the stages regulate, estimated from the 60 ns to
# 130 ns cycles of the efficiency runs at 200 uA; the post checks for three.
SETTLE = 0.7e-6
STOP = 1.5e-6


def compute_code(vout, target=TARGET, step_fraction=STEP_FRACTION, mid=MID_CODE):
    """The TRIM code that brings a mid-code output to the target.

    A deeper output than the target needs a larger VT, so a larger code.
    """
    if not np.isfinite(vout) or vout >= 0:
        raise ValueError(f"measured VOUT {vout!r} V is not a negative output")
    if step_fraction <= 0:
        raise ValueError("the trim step must be positive")
    error = abs(vout) / abs(target) - 1
    return int(min(max(mid + round(error / step_fraction), 0), CODES - 1))


def error_pct(vout, target=TARGET):
    return 100 * abs(vout - target) / abs(target)


def mean_output(path, start):
    """Mean VOUT over the whole regulation cycles from start to the end of the run.

    The run fails unless VOUT regulates: at least three whole cycles, and no
    node's cycle mean drifts.
    """
    time, columns = waveform.read(path, efficiency.NODES)
    time, columns = efficiency.window(time, columns, start)
    edges = cycles.whole_cycles(time, columns["vout"], efficiency.hysteresis(columns["vout"]), 3)
    cycles.steady(time, columns, edges, efficiency.settled_nodes(columns), efficiency.DRIFT)
    return cycles.cycle_average(time, columns["vout"], edges)


def output(name, folder, netlist, header_text, code):
    """Mean VOUT over whole cycles of one settled run at SET 50 and the given code."""
    waves = runner.settled(name, folder, header_text, netlist, setcode=50, trimcode=code, stop=STOP, state="deep")
    return mean_output(waves, SETTLE)


def measure(folder, netlist, corner_header):
    """The production measurement at mid-code, 27 C and 1.8 V, and the code it gives."""
    test_header = runner.header(corner_header, TEST_TEMP, TEST_VDD)
    measured = output("measure", folder, netlist, test_header, MID_CODE)
    code = compute_code(measured)
    print(f"measured {measured:.4f} V at mid-code, 27 C, 1.8 V: code {code}", file=sys.stderr)
    return test_header, measured, code


def main():
    folder, netlist, corner_header = runner.bench_inputs()
    test_header, measured, code = measure(folder, netlist, corner_header)

    # At the test condition itself the mid-code run is the untrimmed one, and
    # a computed code of 16 there makes it the trimmed one as well.
    at_test = test_header == corner_header
    if at_test and code == MID_CODE:
        trimmed = measured
    else:
        trimmed = output("trimmed", folder, netlist, corner_header, code)

    print(f"measured_v = {measured:.6g}")
    print(f"code = {code}")
    print(f"vout_trimmed_v = {trimmed:.6g}")
    print(f"error_pct = {error_pct(trimmed):.6g}")
    if at_test:
        print(f"untrimmed_error_pct = {error_pct(measured):.6g}")


if __name__ == "__main__":
    runner.command(main, "renvra.trim")
