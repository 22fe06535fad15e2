"""Efficiency and supply current over whole regulation cycles.

    python3 -m renvra.efficiency FILE [--from SECONDS] [--least N] [--fire COLUMN] [--target VOLTS]
        [--logic-set N [--logic-all 0|1]]
    python3 -m renvra.efficiency FILE --idle [--from SECONDS] [--least N] [--target VOLTS]
        [--logic-set N [--logic-all 0|1]]

FILE is an ngspice wrdata file with the columns time, vout, iload, idd,
iref, vdd and vref. The deck writes the currents as delivered: idd and
iref out of the supply and the reference, iload into the load. With --fire,
the named column is the clock generator's transfer start, and its short
pulses in the window are counted as well.

The co-simulated sequencer draws no supply current. With --logic-set, its
supply is estimated at that SET and ALL_STAGES (renvra.logic_supply) in the
signoff run folder $SIGNOFF_DIR, at the corner of the folder's run.sp, and
counted: VDD times the estimate joins the input power over the same whole
cycles, or the estimate joins the supply current. The estimate is printed as
logic_supply_ua, and the figure without it as efficiency_without_logic_pct
or idd_without_logic_ua.
"""

import argparse
import os
import sys

import numpy as np

from . import cycles, logic_supply, pulses, waveform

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


def check_logic(logic_current):
    if logic_current is not None and not logic_current >= 0:
        raise ValueError(f"the sequencer's supply current {logic_current:.4g} A is negative")


def efficiency(time, columns, least=3, logic_current=None):
    """Output power over input power, in percent, and the cycles it spans.

    logic_current is the sequencer's supply current in A, which the
    waveform leaves out. Given, it is drawn from VDD over the same cycles and
    counted in the efficiency.
    """
    check_logic(logic_current)
    edges = cycles.whole_cycles(time, columns["vout"], hysteresis(columns["vout"]), least)
    moved = cycles.steady(time, columns, edges, settled_nodes(columns), DRIFT)
    power_out = cycles.cycle_average(time, -columns["vout"] * columns["iload"], edges)
    power_in = cycles.cycle_average(time, columns["vdd"] * columns["idd"] + columns["vref"] * columns["iref"], edges)
    if power_out <= 0:
        raise ValueError(f"output power {power_out:.4g} W is not positive: check the sign of iload and vout")
    if power_in <= 0:
        raise ValueError(f"input power {power_in:.4g} W is not positive: check the sign of idd and iref")
    power_logic = 0.0 if logic_current is None else logic_current * cycles.cycle_average(time, columns["vdd"], edges)
    result = {"efficiency_pct": 100 * power_out / (power_in + power_logic), "cycles": len(edges) - 1,
              "vout_mean_v": cycles.cycle_average(time, columns["vout"], edges),
              "pin_uw": 1e6 * (power_in + power_logic), "pout_uw": 1e6 * power_out,
              "drift_mv": 1e3 * max(moved.values(), key=abs)}
    if logic_current is not None:
        result |= {"logic_supply_ua": 1e6 * logic_current, "efficiency_without_logic_pct": 100 * power_out / power_in}
    return result


def idle_current(time, columns, least=3, logic_current=None):
    """Supply current in uA over whole regulation cycles, and how many.

    logic_current, if given, is the sequencer's supply current in A, and it
    is added to the supply current.
    """
    check_logic(logic_current)
    edges = cycles.whole_cycles(time, columns["vout"], hysteresis(columns["vout"]), least)
    moved = cycles.steady(time, columns, edges, settled_nodes(columns), DRIFT)
    current = cycles.cycle_average(time, columns["idd"], edges)
    if current <= 0:
        raise ValueError(f"supply current {current:.4g} A is not positive: check the sign of idd")
    result = {"idd_ua": 1e6 * (current + (logic_current or 0.0)), "cycles": len(edges) - 1,
              "vout_mean_v": cycles.cycle_average(time, columns["vout"], edges),
              "drift_mv": 1e3 * max(moved.values(), key=abs)}
    if logic_current is not None:
        result |= {"logic_supply_ua": 1e6 * logic_current, "idd_without_logic_ua": 1e6 * current}
    return result


def run_folder_estimate(setcode, all_stages):
    """The sequencer's supply current, estimated in the signoff run folder at its corner."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("--logic-set needs the signoff run folder in SIGNOFF_DIR")
    return logic_supply.estimate(folder, logic_supply.deck_header(folder), setcode, all_stages)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="renvra.efficiency")
    parser.add_argument("file")
    parser.add_argument("--idle", action="store_true", help="supply current at no load")
    parser.add_argument("--from", dest="start", type=float, default=0.0, help="start of the window, s")
    parser.add_argument("--least", type=int, help="fewest whole cycles accepted")
    parser.add_argument("--fire", help="column of the transfer start, to count short pulses")
    parser.add_argument("--target", type=float, help="regulation target, V; the mean must lie in its 2 % band")
    parser.add_argument("--logic-set", type=int, help="count the sequencer's supply, estimated at this SET")
    parser.add_argument("--logic-all", type=int, choices=(0, 1), help="ALL_STAGES of the estimate, 0 if not given")
    options = parser.parse_args(argv)
    if options.logic_all is not None and options.logic_set is None:
        parser.error("--logic-all needs --logic-set")

    print(f"reading {options.file}", file=sys.stderr)
    extra = (options.fire,) if options.fire else ()
    time, columns = waveform.read(options.file, COLUMNS + NODES[1:] + extra)
    time, columns = window(time, columns, options.start)
    measure = idle_current if options.idle else efficiency
    result = measure(time, columns, options.least or 3)
    if options.target is not None:
        on_target(result["vout_mean_v"], options.target)

    # Count the sequencer's supply
    # The waveform is judged first, so a run off its target fails before the
    # estimate's own simulation.
    if options.logic_set is not None:
        logic_current = run_folder_estimate(options.logic_set, options.logic_all or 0)
        result = measure(time, columns, options.least or 3, logic_current)
    if options.fire:
        result.update(pulses.figures(time, columns[options.fire], columns["vdd"]))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, RuntimeError) as error:
        print(f"renvra.efficiency: {error}", file=sys.stderr)
        sys.exit(1)
