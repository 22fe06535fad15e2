"""Setpoint sweep through the sequencer, in two halves run side by side.

    python3 -m renvra.sweep

Runs as a signoff command bench. benches/sweep_up.sp starts from the
settled state at SET = 12 and steps to 25, 38 and 50, and
benches/sweep_down.sp starts from SET = 50 and steps back to 38, 25 and 12,
both at 200 uA. The halves are two ngspice runs of one thread each, so
neither takes as long as the whole sweep. It prints the worst settled error
of both and joins their waveforms into waves.txt.
"""

import sys
from pathlib import Path

import numpy as np

from . import runner, waveform

HALVES = ("up", "down")


def main():
    folder, netlist, header_text = runner.bench_inputs()
    started = {half: runner.start_deck(runner.ROOT / "benches" / f"sweep_{half}.sp", Path(folder) / half,
                                       header_text, netlist) for half in HALVES}
    logs = {half: runner.finish_deck(process, Path(folder) / half) for half, process in started.items()}

    worst = {half: runner.measure(logs[half], "worst_error_pct") for half in HALVES}
    for half in HALVES:
        print(f"sweep {half}: worst error {worst[half]:.3f} %", file=sys.stderr)
        print(f"worst_error_{half}_pct = {worst[half]:.6g}")
    print(f"worst_error_pct = {max(worst.values()):.6g}")

    # Join the halves for the plot
    time_up, up = waveform.read(Path(folder) / "up" / "waves.txt", ["vout", "stages"])
    time_down, down = waveform.read(Path(folder) / "down" / "waves.txt", ["vout", "stages"])
    time = np.concatenate((time_up, time_up[-1] + 1e-9 + time_down))
    rows = np.column_stack((time, np.concatenate((up["vout"], down["vout"])), np.concatenate((up["stages"], down["stages"]))))
    np.savetxt(Path(folder) / "waves.txt", rows, header="time vout stages", comments="", fmt="%.9e")


if __name__ == "__main__":
    runner.command(main, "renvra.sweep")
