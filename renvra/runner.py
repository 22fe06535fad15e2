"""Settled whole-macro runs for command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "settled_run.inc"
FAILURE = re.compile(r"(?m)^(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|mismatched XSPICE")
# Stage outputs at a settled start, as shares of VOUT. Stages nearer the input
# carry less: a scratch run at SET = 50 and tt settled near these four-stage
# shares. The two- and three-stage shares follow the same slope, unmeasured.
STARTS = {1: (1.0, 0, 0, 0), 2: (1.0, 0.47, 0, 0), 3: (1.0, 0.63, 0.30, 0), 4: (1.0, 0.72, 0.46, 0.22)}


def bench_inputs():
    """The run folder, the cells' netlist and the corner's header that signoff gives a command bench."""
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_HEADER"]).read_text()


def command(main, name):
    """Run a command bench's main, and exit non-zero with the reason when it fails."""
    try:
        main()
    except (KeyError, ValueError, RuntimeError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def header(text, temp=None, vdd=None):
    """A corner's header, with its temperature and supply replaced if given."""
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temp:g}", text)
        if count != 1:
            raise ValueError("the header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", text)
        if count != 1:
            raise ValueError("the header has no single .param vdd line")
    return text


def link_logic(folder):
    """A copy of the settled logic wrapper that loads its Icarus file from the run folder.

    ngspice lowers the case of a path in sim_args, so the compiled file is
    linked into the run folder and named there by a lower-case relative path.
    """
    compiled = ROOT / "build" / "rtl" / "sequencer_settled.vvp"
    source = ROOT / "build" / "rtl" / "logic_settled.spice"
    for path in (compiled, source):
        if not path.is_file():
            raise RuntimeError(f"{path} is missing: run make rtl first")
    link = Path(folder) / "sequencer_settled.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(compiled)
    copy = Path(folder) / "logic_settled.spice"
    copy.write_text(source.read_text().replace('"$ROOT/build/rtl/sequencer_settled.vvp"', '"./sequencer_settled.vvp"'))
    return copy


def start_deck(deck, folder, header_text, netlist):
    """Start a plain bench deck in its own folder with the corner's header and cells, and return the process.

    Includes named relative to the deck are made absolute, and the logic
    wrapper is linked into the folder.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = Path(deck).read_text().splitlines()
    body = "\n".join(lines[1:])
    body = re.sub(r"(?m)^\.include (?![$/])(\S+)", lambda match: f".include {Path(deck).parent.resolve() / match.group(1)}", body)
    body = body.replace("$ROOT/build/rtl/logic_settled.spice", str(link_logic(folder)))
    body = body.replace("$ROOT", str(ROOT))
    text = f"{lines[0]}\n{header_text}\n.include {netlist}\n{body}\n"
    run = folder / "run.sp"
    run.write_text(text)
    print(f"running {deck} in {folder}", file=sys.stderr)
    return spawn(run, folder / "run.log", folder)


def finish_deck(process, folder):
    """Wait for a deck started by start_deck and return its log, or raise if ngspice failed."""
    return finish(process, Path(folder) / "run.log")


def spawn(deck, log, folder):
    """Start ngspice in batch mode on a deck, its output into log, and return the process."""
    # The included files name their paths from $ROOT, which ngspice reads from the environment
    environment = os.environ | {"ROOT": str(ROOT)}
    with open(log, "w") as out:
        return subprocess.Popen(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT, cwd=folder,
                                env=environment)


def finish(process, log):
    """Wait for ngspice and return its log, or raise if it failed."""
    process.wait()
    text = Path(log).read_text(errors="replace")
    if process.returncode != 0 or FAILURE.search(text):
        raise RuntimeError(f"ngspice failed; see {log}")
    return text


def measure(text, name):
    """The value of one .meas result in an ngspice log."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise RuntimeError(f"the log has no measure {name}")
    return float(found[-1])


def stage_count(setcode, all_stages):
    return 4 if all_stages else 1 if setcode <= 12 else 2 if setcode <= 25 else 3 if setcode <= 38 else 4


def state_index(header_text):
    """The settled-state number of the corner that a header sets up, from its supply and temperature."""
    from . import states

    temp = re.search(r"(?m)^\.temp (\S+)", header_text)
    vdd = re.search(r"(?m)^\.param vdd=(\S+)", header_text)
    if not temp or not vdd:
        raise ValueError("the header sets no .temp or no .param vdd")
    return states.corner_at(float(vdd.group(1)), float(temp.group(1)))


def settled(name, folder, header_text, netlist, setcode, trimcode=16, all_stages=0, load=200e-6, stop=2e-6,
            state=None, start=0.0, control=None, waves=None):
    """Run the macro from a settled start and return the waveform file.

    With state, the run starts from that case of the committed settled
    states (benches/states) at the header's corner. Without it, it starts
    from the rough preset of benches/settled.inc.
    """
    count = stage_count(setcode, all_stages)
    vout = -0.1 * setcode
    levels = [vout * share for share in STARTS[count]]
    params = {"setcode": setcode, "trimcode": trimcode, "all": all_stages, "load": load, "aggressor": 0}
    params |= {f"v{index}": f"{level:.4f}" for index, level in enumerate(levels, start=1)}
    params |= {f"on{index}": int(index <= count) for index in range(1, 5)}
    if state is None:
        start_file = ROOT / "benches" / "settled.inc"
    else:
        from . import states

        start_file = states.state_file(state)
        params["state"] = state_index(header_text)
        if f"state_at{params['state']}=1" not in start_file.read_text():
            raise RuntimeError(f"{start_file} holds no state for this corner: run make states")
    waves = Path(waves) if waves else Path(folder) / f"{name}.txt"
    logic = link_logic(folder)
    body = TEMPLATE.read_text().replace("$ROOT/build/rtl/logic_settled.spice", str(logic))
    body = body.replace("$ROOT/benches/settled.inc", str(start_file))
    if control is not None:
        body = body[:body.index(".control")] + control.strip() + "\n"
    body = body.replace("$ROOT", str(ROOT)).replace("$WAVES", str(waves))
    body = body.replace("$STOP", f"{stop:g}").replace("$START", f"{start:g}").replace("$LOAD", f"{load:g}")
    lines = " ".join(f"{key}={value}" for key, value in params.items())
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"* {name}\n{header_text}\n.include {netlist}\n.param {lines}\n{body}\n.end\n")

    print(f"running {name}: SET {setcode}, TRIM {trimcode}, ALL_STAGES {all_stages}, {stop * 1e6:g} us", file=sys.stderr)
    log = deck.with_suffix(".log")
    finish(spawn(deck, log, folder), log)
    if not waves.is_file():
        raise RuntimeError(f"{name} wrote no waveform; see {log}")
    return waves
