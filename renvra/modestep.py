"""Settled output before and after a setpoint step.

    python3 -m renvra.modestep FILE --step SECONDS --deep VOLTS --shallow VOLTS

FILE is the wrdata file of benches/modestep.sp, with the columns time,
vout, vl2, vl3, vl4, ready and pump. The deep mean is taken over the whole
cycles before the step, and the shallow mean over the whole cycles from
0.5 us after the loop's first skip that comes 0.5 us or more after READY
returns, to the end of the run. Each fails unless its window holds three
whole cycles and no node between stages drifts.
"""

import argparse
import sys

import numpy as np

from . import cycles, efficiency, runner, waveform

# READY falls within a few clock cycles of the SET change, once the new word
# has been sampled twice, and rises when CODE and the stage count are home.
READY_LEVEL = 0.5
RESETTLE = 0.5e-6


def settled_mean(time, columns, start, stop, least=3):
    """Mean VOUT over the whole cycles between start and stop, checked for drift."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise cycles.CycleError(f"no samples between {start:g} s and {stop:g} s")
    part = {name: values[keep] for name, values in columns.items()}
    vout = part["vout"]
    edges = cycles.whole_cycles(time[keep], vout, efficiency.hysteresis(vout), least)
    cycles.steady(time[keep], part, edges, efficiency.settled_nodes(part), efficiency.DRIFT)
    return cycles.cycle_average(time[keep], vout, edges), len(edges) - 1


def ready_return(time, ready, step, level):
    """The time at which READY rises again after falling past the step."""
    after = time > step
    low = np.flatnonzero(after & (ready < level * READY_LEVEL))
    if low.size == 0:
        raise ValueError("READY never fell after the setpoint step")
    rising = np.flatnonzero((ready >= level * READY_LEVEL) & (np.arange(len(time)) > low[0]))
    if rising.size == 0:
        raise ValueError("READY did not return after the setpoint step: CODE or the stage count never arrived")
    return float(time[rising[0]])


def first_skip(time, pump, after):
    """The first time after the given one at which the comparator skips a transfer.

    While the output is still on its way to the new setpoint every decision
    pumps; the loop regulates from its first skip on. The search starts a
    little after READY, because the last stage change kicks the output
    shallower and may come just after a skip.
    """
    level = float(np.max(pump))
    skips = np.flatnonzero((time >= after) & (pump < 0.5 * level))
    if skips.size == 0:
        raise ValueError("the loop never skipped a transfer after READY returned: the output did not reach its new setpoint")
    return float(time[skips[0]])


def step_errors(time, columns, step, deep, shallow):
    """Percent errors of the settled means before and after the step."""
    level = float(np.max(columns["ready"]))
    deep_mean, deep_cycles = settled_mean(time, columns, 0.0, step)
    arrived = ready_return(time, columns["ready"], step, level)
    regulating = first_skip(time, columns["pump"], arrived + RESETTLE)
    shallow_mean, shallow_cycles = settled_mean(time, columns, regulating + RESETTLE, float(time[-1]))
    error_deep = 100 * abs(deep_mean - deep) / abs(deep)
    error_shallow = 100 * abs(shallow_mean - shallow) / abs(shallow)
    return {"mean_deep_v": deep_mean, "cycles_deep": deep_cycles, "ready_us": 1e6 * arrived,
            "regulating_us": 1e6 * regulating,
            "mean_shallow_v": shallow_mean, "cycles_shallow": shallow_cycles,
            "error_deep_pct": error_deep, "error_shallow_pct": error_shallow,
            "worst_error_pct": max(error_deep, error_shallow)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="renvra.modestep")
    parser.add_argument("file")
    parser.add_argument("--step", type=float, required=True, help="time of the SET change, s")
    parser.add_argument("--deep", type=float, required=True, help="target before the step, V")
    parser.add_argument("--shallow", type=float, required=True, help="target after the step, V")
    options = parser.parse_args(argv)
    print(f"reading {options.file}", file=sys.stderr)
    time, columns = waveform.read(options.file, efficiency.NODES + ("ready", "pump"))
    for name, value in step_errors(time, columns, options.step, options.deep, options.shallow).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    runner.command(main, "renvra.modestep")
