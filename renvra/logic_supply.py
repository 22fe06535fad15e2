"""Supply current of the sequencer, estimated on the kit's standard cells.

    python3 -m renvra.logic_supply DECK FOLDER --set N [--all 0|1]

DECK is a signoff run deck (run.sp), whose corner header the estimate uses.
The sequencer, synthesised by make rtl into build/rtl/sequencer_cells.json,
is simulated at transistor level in FOLDER for 0.45 us with the free clock
at 20 MHz and the gated clock held low, as in regulation with nothing
pending. The mean supply current over the whole clock periods from 0.2 us
to 0.45 us is printed in uA.

This is an estimate of the sequencer's supply in regulation, not a
measurement of the product. The registers of the gated domain sit at their
reset values, because the run does not wait out the 40-cycle start. The
kit's cell netlists carry no junction areas, and the run has no wire loads
and no clock tree beyond one inv_4 on the free clock.

Outside signoff, ngspice should read signoff's .spiceinit (for example with
SPICE_USERINIT_DIR set to the spice folder of a signoff output). Without
its hsa compatibility mode the same deck takes minutes in place of about
35 s.
"""

import argparse
import json
import os
import sys
from pathlib import Path

from . import runner

NETLIST = runner.ROOT / "build" / "rtl" / "sequencer_cells.json"
MODULE = "sequencer"
SUBCIRCUIT = "sequencer_cells"
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}
CLOCK_CELLS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4")
INPUTS = ("clk", "clk_free", "rst_n", "en", *(f"set{bit}" for bit in range(6)), "all_stages", "pump")
PERIOD = 50e-9
START = 0.2e-6
STOP = 0.45e-6
CLOCK_EDGES = round((STOP - START) / PERIOD)


class LogicSupplyError(ValueError):
    """A netlist, kit file or deck that the estimate can't use."""


def kit_spice():
    """The kit's SPICE file of the hd standard cells."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicSupplyError("PDK_ROOT is not set, so the kit's cells can't be found")
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise LogicSupplyError(f"{path}: no such kit file")
    return path


def kit_cells(path):
    """Each subcircuit of a kit file, as its pin list and its text."""
    cells = {}
    lines = Path(path).read_text().splitlines()
    index = 0
    while index < len(lines):
        if not lines[index].lower().startswith(".subckt"):
            index += 1
            continue
        start = index
        words = lines[index].split()[1:]
        while index + 1 < len(lines) and lines[index + 1].startswith("+"):
            index += 1
            words += lines[index][1:].split()
        while index < len(lines) and not lines[index].lower().startswith(".ends"):
            index += 1
        if index == len(lines):
            raise LogicSupplyError(f"{path}: subcircuit {words[0]} has no .ends")
        cells[words[0]] = ([word for word in words[1:] if "=" not in word], "\n".join(lines[start:index + 1]))
        index += 1
    return cells


def read_netlist(path, module=MODULE):
    """The named module of a Yosys JSON netlist."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise LogicSupplyError(f"{path}: no such netlist; run make rtl first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LogicSupplyError(f"{path}: not a readable JSON netlist ({error})") from None
    found = data.get("modules", {}).get(module) if isinstance(data, dict) else None
    if not (isinstance(found, dict) and isinstance(found.get("ports"), dict) and isinstance(found.get("cells"), dict)):
        raise LogicSupplyError(f"{path}: no module {module} with ports and cells")
    return found


def port_bits(module):
    """The module's port bits in order, as (name, direction, bit).

    A bus bit is named by its index in the HDL, so clken[1] is clken1.
    """
    found = []
    for name, port in module["ports"].items():
        bits = port.get("bits")
        if not bits or port.get("direction") not in ("input", "output", "inout"):
            raise LogicSupplyError(f"port {name} has no bits or no direction")
        if len(bits) == 1:
            found.append((name, port["direction"], bits[0]))
            continue
        offset = port.get("offset", 0)
        for position, bit in enumerate(bits):
            index = offset + (len(bits) - 1 - position if port.get("upto") else position)
            found.append((f"{name}{index}", port["direction"], bit))
    return found


def node(bit, where):
    if bit in CONSTANTS:
        return CONSTANTS[bit]
    if isinstance(bit, int):
        return f"n{bit}"
    raise LogicSupplyError(f"{where} is tied to {bit!r}, neither a net nor a constant")


def subcircuit(module, cells):
    """The module as a SPICE subcircuit on the kit's cells, and the cell names it uses.

    The ports are the module's port bits, then VDD and VSS.
    """
    ports = port_bits(module)
    names = {}
    lines = [f".subckt {SUBCIRCUIT} {' '.join(name for name, _, _ in ports)} VDD VSS"]

    # Name each net by its port
    # A port bit that is a constant or repeats another port's bit is joined to
    # it through a 0 V source, because a subcircuit port can't be renamed.
    for name, _, bit in ports:
        if isinstance(bit, int) and bit not in names:
            names[bit] = name
        else:
            lines.append(f"Vtie_{name} {name} {names.get(bit) or node(bit, f'port {name}')} 0")

    # Place the cells
    used = []
    for number, (label, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell.get("type")
        if kind not in cells:
            raise LogicSupplyError(f"cell {label} is a {kind}, which the kit does not hold")
        pins, _ = cells[kind]
        connections = cell.get("connections", {})
        signals = [pin for pin in pins if pin not in SUPPLY_PINS]
        missing = [pin for pin in signals if pin not in connections]
        unknown = [pin for pin in connections if pin not in signals]
        if missing or unknown:
            raise LogicSupplyError(f"cell {label} ({kind}) leaves {missing or 'no pin'} unconnected "
                                   f"and connects {unknown or 'no pin'} that the kit cell lacks")
        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = connections[pin]
            if len(bits) != 1:
                raise LogicSupplyError(f"pin {pin} of cell {label} carries {len(bits)} bits")
            bit = bits[0]
            nodes.append(names.get(bit) or node(bit, f"pin {pin} of cell {label}"))
        lines.append(f"X{number} {' '.join(nodes)} {kind}")
        if kind not in used:
            used.append(kind)

    lines.append(f".ends {SUBCIRCUIT}")
    return "\n".join(lines) + "\n", used


def header_from_deck(text):
    """The corner header of a signoff run deck: every line after the title up to its cells."""
    lines = text.splitlines()
    if ".include cells.spice" not in lines:
        raise LogicSupplyError("the run deck has no line .include cells.spice, so its header can't be told apart")
    return "\n".join(lines[1:lines.index(".include cells.spice")]) + "\n"


def deck(header, ports, setcode, all_stages, kit_file, netlist_file):
    """The estimate's deck at one SET and ALL_STAGES."""
    inputs = [name for name, direction, _ in ports if direction == "input"]
    missing = [name for name in INPUTS if name not in inputs]
    extra = [name for name in inputs if name not in INPUTS]
    if missing or extra:
        raise LogicSupplyError(f"the netlist lacks the inputs {missing or 'none'} and has inputs {extra or 'none'} "
                               f"that the estimate does not drive")
    if not 0 <= setcode < 64 or all_stages not in (0, 1):
        raise LogicSupplyError(f"SET {setcode} or ALL_STAGES {all_stages} is out of range")
    levels = {f"set{bit}": (setcode >> bit) & 1 for bit in range(6)} | {"all_stages": all_stages, "en": 1, "clk": 0,
                                                                        "pump": 0}
    pins = "\n".join(f"V{name} {name} 0 {'{vdd}' if level else 0}" for name, level in levels.items())
    return f"""* Sequencer supply at SET {setcode}, ALL_STAGES {all_stages}
{header.rstrip()}
.include {kit_file}
.include {netlist_file}

.options klu

* supplies
* Vlogic feeds only the sequencer and its clock inverter, so it is the ammeter.
Vlogic logic_vdd 0 {{vdd}}
Vbench bench_vdd 0 {{vdd}}

* free clock at 20 MHz, buffered as in the fixture
* The last inverter runs from the sequencer's supply and stands for its clock tree.
Vclock clock_source 0 pulse(0 {{vdd}} 0 0.3n 0.3n 24.7n 50n)
Rclock clock_source clock_in 100
XCLOCK1 clock_in 0 0 bench_vdd bench_vdd clock_mid sky130_fd_sc_hd__inv_2
XCLOCK2 clock_mid 0 0 logic_vdd logic_vdd clk_free sky130_fd_sc_hd__inv_4

* pins in regulation
* The gated clock stays low, because the clock gate is closed while nothing is pending.
Vrst_n rst_n 0 pwl(0 0 20n 0 20.3n {{vdd}})
{pins}

XSEQUENCER {' '.join(name for name, _, _ in ports)} logic_vdd 0 {SUBCIRCUIT}

.tran 5n {STOP:g}
.meas tran logic_current avg i(Vlogic) from={START:g} to={STOP:g}
.meas tran clock_rise_last when v(clk_free)={{vdd/2}} rise={CLOCK_EDGES} td={START:g}
.meas tran clock_fall_last when v(clk_free)={{vdd/2}} fall={CLOCK_EDGES} td={START:g}

.control
set num_threads=1
run
quit
.endc
.end
"""


def estimate(folder, header, setcode, all_stages=0, netlist=NETLIST):
    """Run the estimate in folder and return the sequencer's mean supply current in A."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"logic_set{setcode}_all{all_stages}"
    module = read_netlist(netlist)
    cells = kit_cells(kit_spice())
    text, used = subcircuit(module, cells)
    for kind in CLOCK_CELLS:
        if kind not in cells:
            raise LogicSupplyError(f"the kit holds no {kind} for the clock buffer")
        if kind not in used:
            used.append(kind)

    # Copy the kit's cells beside the deck
    kit_file = folder / "logic_kit_cells.spice"
    kit_file.write_text("* Kit cells of the sequencer estimate, copied from the PDK\n\n"
                        + "\n\n".join(cells[kind][1] for kind in used) + "\n")
    netlist_file = folder / "sequencer_cells.spice"
    netlist_file.write_text(f"* Sequencer on the kit's cells, written from {netlist}\n\n{text}")
    deck_file = folder / f"{name}.sp"
    deck_file.write_text(deck(header, port_bits(module), setcode, all_stages, kit_file.name, netlist_file.name))

    # Run and read the window
    print(f"running the sequencer supply estimate at SET {setcode}, ALL_STAGES {all_stages} in {folder}",
          file=sys.stderr)
    log = folder / f"{name}.log"
    return read_log(runner.finish(runner.spawn(deck_file, log, folder), log), log)


def read_log(text, log):
    """The mean supply current in A from an estimate's ngspice log, or RuntimeError."""
    rise = runner.measure(text, "clock_rise_last")
    fall = runner.measure(text, "clock_fall_last")
    if not (START < rise < STOP and START < fall < STOP):
        raise RuntimeError(f"the free clock did not make {CLOCK_EDGES} edges each way from {START:g} s to {STOP:g} s; "
                           f"see {log}")
    current = -runner.measure(text, "logic_current")
    if not current > 0:
        raise RuntimeError(f"the sequencer's supply current reads {current:.4g} A, not positive; see {log}")
    return current


def deck_header(folder):
    """The corner header of the signoff run deck in folder."""
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise LogicSupplyError(f"{path}: no run deck to take the corner's header from")
    return header_from_deck(path.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="renvra.logic_supply")
    parser.add_argument("deck", help="signoff run deck whose corner header is used")
    parser.add_argument("folder", help="folder to run in")
    parser.add_argument("--set", dest="setcode", type=int, required=True, help="SET code")
    parser.add_argument("--all", dest="all_stages", type=int, choices=(0, 1), default=0, help="ALL_STAGES")
    options = parser.parse_args(argv)

    header = header_from_deck(Path(options.deck).read_text())
    current = estimate(options.folder, header, options.setcode, options.all_stages)
    print(f"logic_supply_ua = {1e6 * current:.6g}")


if __name__ == "__main__":
    runner.command(main, "renvra.logic_supply")
