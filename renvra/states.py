"""Settled states of the whole macro, one long run for each case and corner.

    python3 -m renvra.states trim
    python3 -m renvra.states codes FOLDER
    python3 -m renvra.states run CASE
    python3 -m renvra.states collect FOLDER CASE...

`trim` is a signoff command bench that takes the production trim
measurement on the corner's process and writes the code it gives, and
`codes` gathers those codes into benches/states/ship.inc, the control lines
by which a deck runs at its process's production code. `make states` runs
them first, so every state is taken at the code that the part ships with.

`run` is a signoff command bench (states/renvra.toml). It starts the macro
from the rough preset of benches/settled.inc, runs it long enough for the
nodes between stages to stop moving, and writes every node voltage at the
last time point to CASE.state in the run folder. A case may start from
another case's committed state instead. `collect` gathers the states of
all corners from a `signoff sim` output folder into
benches/states/CASE.inc and writes benches/states/pick.inc, the control
lines by which a deck selects its corner's state. `make states` runs both.
"""

import argparse
import hashlib
import os
import re
import sys
from pathlib import Path

from . import runner

STATES = runner.ROOT / "benches" / "states"

# Corners that have settled states, told apart by supply and temperature,
# because a deck sees only those two. The number is the deck's state parameter.
# The state at 1.98 V and 85 C is taken with typical devices and also starts
# the fast-device runs there.
CORNERS = {"tt": (1, 1.8, 27), "ss_hot": (2, 1.62, 85), "ss_cold": (3, 1.62, 0), "ff_cold": (4, 1.98, 0),
           "tt_hot_high": (5, 1.98, 85)}
ALL = tuple(CORNERS)

# The production trim is measured at 27 C and 1.8 V, so a corner that differs
# from a trimmed one only in supply and temperature takes that corner's code.
TRIMMED_AS = {"tt_hot_high": "tt"}

# Each run ends on a clock period boundary, so the clock phase at time zero
# of a deck matches the state. At no load a start from the rough preset
# overshoots to about -5.5 V, and only the 5 uA of the divider lifts VOUT
# back, at about 10 mV/us, so that case starts from the loaded state at
# -5.0 V, made first, instead.
CASES = {
    "deep": {"setcode": 50, "load": 200e-6, "all_stages": 0, "stop": 12e-6, "corners": ALL,
             "about": "SET 50, 200 uA, four stages"},
    "shallow": {"setcode": 12, "load": 200e-6, "all_stages": 0, "stop": 12e-6, "corners": ALL,
                "about": "SET 12, 200 uA, one stage"},
    "shallow_all": {"setcode": 12, "load": 200e-6, "all_stages": 1, "stop": 12e-6, "corners": ("tt",),
                    "about": "SET 12, 200 uA, ALL_STAGES high"},
    "idle": {"setcode": 50, "load": 0.0, "all_stages": 0, "stop": 20e-6, "corners": ("tt",), "start": "deep",
             "about": "SET 50, no load, four stages"},
}

# Nodes that a source holds, and the trim pins, which a bench sets itself
HELD = re.compile(r"(_source\d*|^0|^vdd|^vref|^clock_in|^clock_mid|^clk|^trim\d)$")
CAPTURE = """
.control
set wr_singlescale
set wr_vecnames
run
wrdata $STATE all
quit
.endc
"""


# Files whose change makes the states stale
SOURCES = ("cells/*.spice", "layout/*", "rtl/*.sv", "tb/sequencer_settled.sv", "benches/fixture.inc",
           "benches/pins_static.inc", "benches/settled.inc", "benches/settled_run.inc")


def source_digest():
    """A digest of every file that the settled runs simulate."""
    digest = hashlib.sha256()
    for pattern in SOURCES:
        for path in sorted(runner.ROOT.glob(pattern)):
            if path.is_file():
                digest.update(path.relative_to(runner.ROOT).as_posix().encode())
                digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


def recorded_digest(path):
    for line in Path(path).read_text().splitlines():
        if line.startswith("* sources "):
            return line.split()[2]
    raise RuntimeError(f"{path} records no digest of its sources")


# A header's supply and temperature pick the corner's state within these
# tolerances, in the decks (pick.inc) and in the command benches alike.
SUPPLY_MATCH = 0.005
TEMP_MATCH = 0.5


def corner_at(supply, temperature):
    """The state number of the corner at this supply (V) and temperature (C)."""
    for index, vdd, temp in CORNERS.values():
        if abs(supply - vdd) < SUPPLY_MATCH and abs(temperature - temp) < TEMP_MATCH:
            return index
    raise RuntimeError(f"no settled state at {supply:g} V and {temperature:g} C")


def corner_index(name):
    if name not in CORNERS:
        raise RuntimeError(f"no settled states are made at corner {name}")
    return CORNERS[name][0]


def state_file(case):
    path = STATES / f"{case}.inc"
    if not path.is_file():
        raise RuntimeError(f"{path} is missing: run make states")
    return path


def node_voltages(path):
    """The last row of a wrdata file of every vector, as node voltages."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise RuntimeError(f"{path}: no time point was written")
    names = lines[0].split()
    values = lines[-1].split()
    if len(values) != len(names):
        raise RuntimeError(f"{path}: the last row has {len(values)} values for {len(names)} names")
    voltages = {}
    for name, value in zip(names, values):
        if name == "time" or "#" in name or HELD.search(name):
            continue
        voltages[name] = float(value)
    return voltages


SHIP = STATES / "ship.inc"


def ship_codes():
    """The production trim code of each corner, from benches/states/ship.inc."""
    if not SHIP.is_file():
        raise RuntimeError(f"{SHIP} is missing: run make states")
    codes = {}
    for line in SHIP.read_text().splitlines():
        if line.startswith("* code "):
            _, _, corner, value = line.split()
            codes[corner] = int(value)
    missing = [corner for corner in CORNERS if corner not in codes]
    if missing:
        raise RuntimeError(f"{SHIP} records no code for {', '.join(missing)}: run make states")
    return codes


def ship_code(header_text):
    """The production trim code at the corner that a header sets up."""
    index = runner.state_index(header_text)
    corner = next(name for name, (number, _, _) in CORNERS.items() if number == index)
    return ship_codes()[corner]


def trim():
    from . import trim as production

    folder, netlist, header_text = runner.bench_inputs()
    corner = os.environ["SIGNOFF_CORNER"]
    corner_index(corner)
    (Path(folder) / "sources.txt").write_text(source_digest() + "\n")
    _, measured, code = production.measure(folder, netlist, header_text)
    (Path(folder) / "code.txt").write_text(f"{code}\n")
    print(f"production code at {corner}: {code}", file=sys.stderr)
    print(f"measured_v = {measured:.6g}")
    print(f"code = {code}")


def collect_codes(folder):
    """Write benches/states/ship.inc from the trim runs of a signoff sim folder."""
    STATES.mkdir(parents=True, exist_ok=True)
    digest = run_digest(folder)
    codes = {}
    for corner in CORNERS:
        trimmed = TRIMMED_AS.get(corner, corner)
        path = Path(folder) / "spec" / "state_trim" / trimmed / "code.txt"
        if not path.is_file():
            raise RuntimeError(f"{path} is missing: the trim run at {trimmed} did not finish")
        codes[corner] = int(path.read_text().strip())
    lines = ["* Renvra production trim codes",
             "* Generated by `make states` (renvra/states.py) from the production trim measurement at",
             "* 27 C and 1.8 V on each corner's process; edit the generator, not this file.",
             *(f"* {corner} takes the code of {trimmed}, trimmed on the same process" for corner, trimmed in TRIMMED_AS.items()),
             f"* sources {digest}",
             *(f"* code {corner} {code}" for corner, code in codes.items()),
             "",
             "* Set trimcode to the corner's production code, and stop if the corner has none",
             "let ship_temp = $temp", "let ship_found = 0"]
    for corner, (index, vdd, temp) in CORNERS.items():
        lines += [f"if abs(supply - {vdd:g}) < {SUPPLY_MATCH:g} & abs(ship_temp - {temp:g}) < {TEMP_MATCH:g}",
                  f"  alterparam trimcode={codes[corner]}", "  let ship_found = 1", "end"]
    lines += ["if ship_found = 0", "  echo Error: no production trim code at this supply and temperature",
              "  quit 1", "end", ""]
    SHIP.write_text("\n".join(lines))
    print(f"wrote {SHIP}: " + ", ".join(f"{corner} {code}" for corner, code in codes.items()))


def run(case):
    folder, netlist, header_text = runner.bench_inputs()
    corner = os.environ["SIGNOFF_CORNER"]
    settings = CASES[case]
    if corner not in settings["corners"]:
        raise RuntimeError(f"{case} has no settled bench at {corner}; run it at {', '.join(settings['corners'])}")

    # Run long, keeping only the last 2 ns
    (Path(folder) / "sources.txt").write_text(source_digest() + "\n")
    if recorded_digest(SHIP) != source_digest():
        raise RuntimeError(f"{SHIP} was made from other sources: run make states")
    code = ship_codes()[corner]
    stop = settings["stop"]
    output = Path(folder) / f"{case}.state"
    capture = CAPTURE.replace("$STATE", str(output))
    runner.settled(case, folder, header_text, netlist, setcode=settings["setcode"], trimcode=code,
                   all_stages=settings["all_stages"], load=settings["load"], stop=stop,
                   start=stop - 2e-9, control=capture, waves=output, state=settings.get("start"))
    voltages = node_voltages(output)
    print(f"{case} at {corner}, TRIM {code}: {len(voltages)} nodes, VOUT {voltages['vout']:.4f} V", file=sys.stderr)
    print(f"nodes = {len(voltages)}")
    print(f"vout_v = {voltages['vout']:.6g}")


def run_digest(folder):
    """The source digest that the runs in a folder recorded, which must be one and current."""
    found = {path.read_text().strip() for path in Path(folder).glob("spec/state_*/*/sources.txt")}
    if len(found) != 1:
        raise RuntimeError(f"the runs in {folder} record {len(found)} source digests, one needed")
    digest = found.pop()
    if digest != source_digest():
        raise RuntimeError(f"the runs in {folder} simulated other sources than the work tree holds: run make states")
    return digest


def choice(values):
    """A value, or an expression that picks one by the deck's state parameter."""
    *earlier, last = values
    text = f"{last[1]:.4f}"
    if all(f"{value:.4f}" == text for _, value in earlier):
        return text
    for index, value in reversed(earlier):
        text = f"(state == {index} ? {value:.4f} : {text})"
    return text if not earlier else "{" + text[1:-1] + "}"


def collect(folder, cases):
    STATES.mkdir(parents=True, exist_ok=True)
    digest = run_digest(folder)
    for case in cases:
        settings = CASES[case]
        corners = settings["corners"]
        found = {}
        for corner in corners:
            path = Path(folder) / "spec" / f"state_{case}" / corner / f"{case}.state"
            found[corner] = node_voltages(path)
        nodes = sorted(set.intersection(*(set(voltages) for voltages in found.values())))
        pairs = [f"v({node})=" + choice([(corner_index(corner), found[corner][node]) for corner in corners])
                 for node in nodes]
        held = " ".join(f"state_at{index}={int(name in corners)}" for name, (index, _, _) in CORNERS.items())
        text = [f"* Renvra settled state, {settings['about']}",
                "* Generated by `make states` (renvra/states.py) from one run of "
                f"{settings['stop'] * 1e6:g} us at {', '.join(corners)}; edit the generator, not this file.",
                f"* sources {digest}",
                "* TRIM at each corner's production code: "
                + ", ".join(f"{corner} {code}" for corner, code in ship_codes().items() if corner in corners),
                "",
                "* corners held here",
                *(f".csparam {pair}" for pair in held.split()),
                "",
                "* node voltages, picked by the deck's state parameter (benches/states/pick.inc)",
                *(".ic " + " ".join(pairs[index:index + 3]) for index in range(0, len(pairs), 3)),
                ""]
        target = STATES / f"{case}.inc"
        target.write_text("\n".join(text))
        print(f"wrote {target}: {len(nodes)} nodes at {len(corners)} corners")

    lines = ["* Renvra settled state selection",
             "* Generated by renvra/states.py; edit that script, not this file.",
             "",
             "* Set state from the corner's supply and temperature, and stop if the state file lacks it",
             "let state_temp = $temp", "let state_found = 0"]
    for corner, (index, vdd, temp) in CORNERS.items():
        lines += [f"if abs(supply - {vdd:g}) < {SUPPLY_MATCH:g} & abs(state_temp - {temp:g}) < {TEMP_MATCH:g}",
                  f"  alterparam state={index}", f"  let state_found = state_at{index}", "end"]
    lines += ["if state_found = 0", "  echo Error: the settled state holds no state at this supply and temperature",
              "  quit 1", "end", "reset", ""]
    target = STATES / "pick.inc"
    target.write_text("\n".join(lines))
    print(f"wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="renvra.states")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("trim", help="the production code at the corner of the signoff environment")
    codes = commands.add_parser("codes", help="write benches/states/ship.inc from a signoff sim folder")
    codes.add_argument("folder")
    one = commands.add_parser("run", help="one long run at the corner of the signoff environment")
    one.add_argument("case", choices=sorted(CASES))
    many = commands.add_parser("collect", help="write benches/states from a signoff sim folder")
    many.add_argument("folder")
    many.add_argument("cases", nargs="+", choices=sorted(CASES))
    options = parser.parse_args(argv)
    if options.command == "trim":
        trim()
    elif options.command == "codes":
        collect_codes(options.folder)
    elif options.command == "run":
        run(options.case)
    else:
        collect(options.folder, options.cases)


if __name__ == "__main__":
    runner.command(main, "renvra.states")
