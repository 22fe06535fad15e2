"""Efficiency and supply current over whole regulation cycles.

    python3 -m renvra.efficiency FILE [--from SECONDS] [--least N] [--fire COLUMN] [--target VOLTS]
    python3 -m renvra.efficiency FILE --idle [--from SECONDS] [--least N] [--target VOLTS]

FILE is an ngspice wrdata file with the columns time, vout, iload, idd,
iref, vdd and vref. The deck writes the currents as delivered: idd and
iref out of the supply and the reference, iload into the load. With --fire,
the named column is the clock generator's transfer start, and its short
pulses in the window are counted as well.
"""

import argparse
import sys

import numpy as np

from . import cycles, pulses, waveform

COLUMNS = ("vout", "iload", "idd", "iref", "vdd", "vref")
NODES = ("vout", "vl2", "vl3", "vl4")
# Whole cycles start and end VOUT at the same crossing, so only the nodes
# between stages can hand stored charge to the window. A settled window moves
# none of their cycle means by more than 25 mV. On 60 pF of node capacitance
# and up to 60 pF of flying capacitance that is 3 pC, 0.6 % of what 200 uA
# delivers in a 2.5 us window, and it still catches the 0.2 V offsets of an
# unsettled start.
DRIFT = 0.025


# A settled bench measures the part where it regulates: the output's mean
# over the whole cycles must lie within the specification's 2 % band.
BAND_PCT = 2.0


def on_target(vout_mean, target, band_pct=BAND_PCT):
    """Raise CycleError unless the mean output lies within band_pct of the target."""
    if target >= 0 or band_pct <= 0:
        raise ValueError("the target must be negative and the band positive")
    error = 100 * abs(vout_mean - target) / abs(target)
    if error > band_pct:
        raise cycles.CycleError(f"not regulating: VOUT averages {vout_mean:.4f} V over the whole cycles, "
                                f"{error:.2f} % from {target:g} V, outside the {band_pct:g} % band")
    return error


def window(time, columns, start):
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise cycles.CycleError(f"no samples after {start:g} s")
    return time[keep], {name: values[keep] for name, values in columns.items()}


def hysteresis(vout):
    return max(0.25 * float(np.ptp(vout)), 1e-6)


def settled_nodes(columns):
    return [name for name in NODES[1:] if name in columns]


def efficiency(time, columns, least=3):
    """Output power over input power, in percent, and the cycles it spans."""
    edges = cycles.whole_cycles(time, columns["vout"], hysteresis(columns["vout"]), least)
    moved = cycles.steady(time, columns, edges, settled_nodes(columns), DRIFT)
    power_out = cycles.cycle_average(time, -columns["vout"] * columns["iload"], edges)
    power_in = cycles.cycle_average(time, columns["vdd"] * columns["idd"] + columns["vref"] * columns["iref"], edges)
    if power_out <= 0:
        raise ValueError(f"output power {power_out:.4g} W is not positive: check the sign of iload and vout")
    if power_in <= 0:
        raise ValueError(f"input power {power_in:.4g} W is not positive: check the sign of idd and iref")
    return {"efficiency_pct": 100 * power_out / power_in, "cycles": len(edges) - 1,
            "vout_mean_v": cycles.cycle_average(time, columns["vout"], edges),
            "pin_uw": 1e6 * power_in, "pout_uw": 1e6 * power_out,
            "drift_mv": 1e3 * max(moved.values(), key=abs)}


def idle_current(time, columns, least=3):
    """Supply current in uA over whole regulation cycles, and how many."""
    edges = cycles.whole_cycles(time, columns["vout"], hysteresis(columns["vout"]), least)
    moved = cycles.steady(time, columns, edges, settled_nodes(columns), DRIFT)
    current = cycles.cycle_average(time, columns["idd"], edges)
    if current <= 0:
        raise ValueError(f"supply current {current:.4g} A is not positive: check the sign of idd")
    return {"idd_ua": 1e6 * current, "cycles": len(edges) - 1,
            "vout_mean_v": cycles.cycle_average(time, columns["vout"], edges),
            "drift_mv": 1e3 * max(moved.values(), key=abs)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="renvra.efficiency")
    parser.add_argument("file")
    parser.add_argument("--idle", action="store_true", help="supply current at no load")
    parser.add_argument("--from", dest="start", type=float, default=0.0, help="start of the window, s")
    parser.add_argument("--least", type=int, help="fewest whole cycles accepted")
    parser.add_argument("--fire", help="column of the transfer start, to count short pulses")
    parser.add_argument("--target", type=float, help="regulation target, V; the mean must lie in its 2 % band")
    options = parser.parse_args(argv)

    print(f"reading {options.file}", file=sys.stderr)
    extra = (options.fire,) if options.fire else ()
    time, columns = waveform.read(options.file, COLUMNS + NODES[1:] + extra)
    time, columns = window(time, columns, options.start)
    if options.idle:
        result = idle_current(time, columns, options.least or 3)
    else:
        result = efficiency(time, columns, options.least or 3)
    if options.target is not None:
        on_target(result["vout_mean_v"], options.target)
    if options.fire:
        result.update(pulses.figures(time, columns[options.fire], columns["vdd"]))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"renvra.efficiency: {error}", file=sys.stderr)
        sys.exit(1)
