"""Output ripple over whole regulation cycles.

    python3 -m renvra.ripple FILE [--from SECONDS] [--least N] [--fire COLUMN]

FILE is the wrdata file of a settled deck, with the columns time, vout and
the nodes between stages (vl2, vl3, vl4). The peak-to-peak figure is taken
from the first to the last deepening crossing of VOUT, and only when the
window holds enough whole cycles and no node has drifted. With --fire, the
named column is the clock generator's transfer start, read with the vdd
column, and its short pulses in the window are counted as well.
"""

import argparse
import sys

import numpy as np

from . import cycles, efficiency, pulses, runner, waveform


def ripple(time, columns, least=3):
    """Peak-to-peak VOUT in mV over whole regulation cycles, with the cycle count and the drift."""
    vout = columns["vout"]
    edges = cycles.whole_cycles(time, vout, efficiency.hysteresis(vout), least)
    moved = cycles.steady(time, columns, edges, efficiency.settled_nodes(columns), efficiency.DRIFT)
    inside = (time >= edges[0]) & (time <= edges[-1])
    return {"vpp_mv": 1e3 * float(np.ptp(vout[inside])), "cycles": len(edges) - 1,
            "vout_mean_v": cycles.cycle_average(time, vout, edges),
            "drift_mv": 1e3 * max(moved.values(), key=abs)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="renvra.ripple")
    parser.add_argument("file")
    parser.add_argument("--from", dest="start", type=float, default=0.0, help="start of the window, s")
    parser.add_argument("--least", type=int, default=3, help="fewest whole cycles accepted")
    parser.add_argument("--fire", help="column of the transfer start, to count short pulses")
    parser.add_argument("--target", type=float, help="regulation target, V; the mean must lie in its 2 % band")
    options = parser.parse_args(argv)

    print(f"reading {options.file}", file=sys.stderr)
    extra = ("vdd", options.fire) if options.fire else ()
    time, columns = waveform.read(options.file, efficiency.NODES + extra)
    time, columns = efficiency.window(time, columns, options.start)
    result = ripple(time, columns, options.least)
    if options.target is not None:
        efficiency.on_target(result["vout_mean_v"], options.target)
    if options.fire:
        result.update(pulses.figures(time, columns[options.fire], columns["vdd"]))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    runner.command(main, "renvra.ripple")
