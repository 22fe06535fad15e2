"""Stage-selection gain at -1.2 V.

    python3 -m renvra.ratio

Runs as a signoff command bench. It simulates the macro from its settled
states at SET = 12 and 200 uA twice, at the corner's production trim
code, with one stage and with ALL_STAGES high, and prints each efficiency over whole regulation cycles and their
ratio. Each efficiency counts the sequencer's supply, estimated at the same
SET and ALL_STAGES (renvra.logic_supply), and each estimate is printed too.
"""

from . import efficiency, logic_supply, runner, states, waveform

SETTLE = 0.5e-6


def measure(name, folder, header_text, netlist, all_stages):
    state = "shallow_all" if all_stages else "shallow"
    waves = runner.settled(name, folder, header_text, netlist, setcode=12, all_stages=all_stages, stop=1.75e-6,
                           trimcode=states.ship_code(header_text),
                           state=state)
    time, columns = waveform.read(waves, efficiency.COLUMNS + efficiency.NODES[1:])
    time, columns = efficiency.window(time, columns, SETTLE)

    # Judge the run before the estimate's own simulation
    efficiency.efficiency(time, columns)
    logic_current = logic_supply.estimate(folder, header_text, 12, all_stages)
    return efficiency.efficiency(time, columns, logic_current=logic_current)


def main():
    folder, netlist, header_text = runner.bench_inputs()
    one = measure("one_stage", folder, header_text, netlist, 0)
    four = measure("all_stages", folder, header_text, netlist, 1)
    print(f"logic_supply_one_ua = {one['logic_supply_ua']:.6g}")
    print(f"logic_supply_all_ua = {four['logic_supply_ua']:.6g}")
    print(f"efficiency_one_pct = {one['efficiency_pct']:.6g}")
    print(f"efficiency_all_pct = {four['efficiency_pct']:.6g}")
    print(f"ratio = {one['efficiency_pct'] / four['efficiency_pct']:.6g}")


if __name__ == "__main__":
    runner.command(main, "renvra.ratio")
