"""Setpoint sweep through the sequencer, in two halves run side by side.

    python3 -m renvra.sweep

Runs as a signoff command bench. benches/sweep_up.sp starts from the
settled state at SET = 12 and steps to 25, 38 and 50, and
benches/sweep_down.sp starts from SET = 50 and steps back to 38, 25 and 12,
both at 200 uA. The halves are two ngspice runs of one thread each, so
neither takes as long as the whole sweep. Each setpoint's settled mean is
taken over the whole regulation cycles of its window, and a window fails
unless it holds three whole cycles, the comparator skips in it and no node
between stages drifts. It prints the worst settled error of each half and
of both, and joins their waveforms into waves.txt.
"""

import sys
from pathlib import Path

import numpy as np

from . import cycles, efficiency, modestep, runner, waveform

HALVES = ("up", "down")

# Settled windows as (SET, start, stop), the last 0.6 us of each setpoint
# Each stop is the deck's next SET change or the end of its run.
WINDOWS = {
    "up": ((12, 0.9e-6, 1.5e-6), (25, 4.4e-6, 5.0e-6), (38, 7.9e-6, 8.5e-6), (50, 11.4e-6, 12.0e-6)),
    "down": ((50, 0.9e-6, 1.5e-6), (38, 8.4e-6, 9.0e-6), (25, 15.4e-6, 16.0e-6), (12, 22.4e-6, 23.0e-6)),
}
COLUMNS = efficiency.NODES + ("pump", "stages")


def window_error(time, columns, setcode, start, stop, level):
    """Settled mean, whole cycles and percent error of one setpoint's window.

    level is the comparator's pump level over the whole run. A window in
    which the comparator never skips is still on its way to the setpoint.
    """
    if time[-1] < stop:
        raise cycles.CycleError(f"the run ends at {1e6 * time[-1]:.3f} us, before the window ends at {1e6 * stop:g} us")
    inside = (time >= start) & (time <= stop)
    if not np.any(inside & (columns["pump"] < 0.5 * level)):
        raise cycles.CycleError("not regulating: the comparator pumps at every decision in the window")
    mean, count = modestep.settled_mean(time, columns, start, stop)
    target = -0.1 * setcode
    stages = int(np.round(np.median(columns["stages"][inside])))
    return {"mean_v": mean, "cycles": count, "stages": stages, "error_pct": 100 * abs(mean - target) / abs(target)}


def half_errors(half, time, columns, windows):
    """The error of every window of one half, each printed as it is judged, and the reasons of those that fail."""
    level = float(np.max(columns["pump"]))
    errors, failures = [], []
    for setcode, start, stop in windows:
        span = f"{1e6 * start:g} to {1e6 * stop:g} us"
        try:
            result = window_error(time, columns, setcode, start, stop, level)
        except cycles.CycleError as error:
            print(f"sweep {half} SET {setcode}, {span}: no figure, {error}", file=sys.stderr)
            failures.append(f"{half} SET {setcode} ({span}): {error}")
            continue
        print(f"sweep {half} SET {setcode}, {span}: mean {result['mean_v']:.4f} V, error {result['error_pct']:.3f} %, "
              f"{result['cycles']} whole cycles, {result['stages']} stages", file=sys.stderr)
        errors.append(result["error_pct"])
    return errors, failures


def figures(records, windows=WINDOWS):
    """The worst settled error of each half and of both, or CycleError if any window fails."""
    worst, failures = {}, []
    for half in HALVES:
        time, columns = records[half]
        errors, failed = half_errors(half, time, columns, windows[half])
        failures += failed
        if errors:
            worst[half] = max(errors)
    if failures:
        count = sum(len(windows[half]) for half in HALVES)
        raise cycles.CycleError(f"{len(failures)} of {count} windows have no settled figure: " + "; ".join(failures))
    return {"worst_error_up_pct": worst["up"], "worst_error_down_pct": worst["down"],
            "worst_error_pct": max(worst.values())}


def join(folder, records):
    """Write the two halves one after the other into waves.txt, for the plot."""
    (time_up, up), (time_down, down) = records["up"], records["down"]
    time = np.concatenate((time_up, time_up[-1] + 1e-9 + time_down))
    rows = np.column_stack((time, np.concatenate((up["vout"], down["vout"])),
                            np.concatenate((up["stages"], down["stages"]))))
    np.savetxt(Path(folder) / "waves.txt", rows, header="time vout stages", comments="", fmt="%.9e")


def main():
    folder, netlist, header_text = runner.bench_inputs()
    started = {half: runner.start_deck(runner.ROOT / "benches" / f"sweep_{half}.sp", Path(folder) / half,
                                       header_text, netlist) for half in HALVES}
    for half, process in started.items():
        runner.finish_deck(process, Path(folder) / half)

    records = {half: waveform.read(Path(folder) / half / "waves.txt", COLUMNS) for half in HALVES}
    join(folder, records)
    for name, value in figures(records).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    runner.command(main, "renvra.sweep")
