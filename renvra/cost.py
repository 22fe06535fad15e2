"""Cost of each bench in a sign-off run.

    python3 -m renvra.cost build/signoff/renvra/spec

Every ngspice run leaves its deck (X.sp) and its log (X.log) in its run
folder, so the log's last write less the deck's is the run's wall time.
Each run is one ngspice thread, so on a machine with a free core for each
run that is also its CPU time. The simulated time is the last time point of
the waveform file that the run wrote beside its deck, where it wrote one. It prints a markdown
table of each bench's runs, CPU minutes and simulated microseconds.
"""

import argparse
from pathlib import Path

from . import runner

WAVES = ("waves.txt",)


def last_time(path):
    """The first value of the last row of a wrdata file, or None."""
    with open(path, "rb") as handle:
        handle.seek(0, 2)
        size = handle.tell()
        handle.seek(max(0, size - 4096))
        rows = handle.read().decode(errors="replace").strip().splitlines()
    try:
        return float(rows[-1].split()[0])
    except (IndexError, ValueError):
        return None


def runs(folder):
    """(deck, seconds, simulated seconds or None) for every ngspice run below folder."""
    found = []
    for deck in sorted(Path(folder).rglob("*.sp")):
        log = deck.with_suffix(".log")
        if not log.is_file():
            continue
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        waves = [deck.parent / name for name in WAVES] + [deck.with_suffix(".txt")]
        simulated = next((last_time(path) for path in waves if path.is_file()), None)
        found.append((deck, seconds, simulated))
    return found


def table(spec):
    spec = Path(spec)
    benches = sorted(path for path in spec.iterdir() if path.is_dir())
    if not benches:
        raise ValueError(f"{spec} holds no bench folders")
    lines = ["| Bench | Runs | CPU minutes | Longest run, minutes | Simulated us | CPU s per simulated us |",
             "|---|---|---|---|---|---|"]
    total_seconds = total_simulated = timed_seconds = 0.0
    total_runs = 0
    for bench in benches:
        found = runs(bench)
        if not found:
            continue
        seconds = sum(run[1] for run in found)
        longest = max(run[1] for run in found)
        timed = [run for run in found if run[2] is not None]
        simulated = sum(run[2] for run in timed)
        per_us = sum(run[1] for run in timed) / (1e6 * simulated) if simulated > 0 else None
        shown = f"{1e6 * simulated:.1f}" if timed else ""
        lines.append(f"| {bench.name} | {len(found)} | {seconds / 60:.1f} | {longest / 60:.1f} | "
                     f"{shown} | {'' if per_us is None else f'{per_us:.0f}'} |")
        total_runs += len(found)
        total_seconds += seconds
        total_simulated += simulated
        timed_seconds += sum(run[1] for run in timed)
    per_us = timed_seconds / (1e6 * total_simulated) if total_simulated > 0 else 0
    lines.append(f"| all | {total_runs} | {total_seconds / 60:.1f} | | {1e6 * total_simulated:.1f} | {per_us:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="renvra.cost")
    parser.add_argument("spec", help="the spec folder of a signoff run")
    options = parser.parse_args(argv)
    print(table(options.spec))


if __name__ == "__main__":
    runner.command(main, "renvra.cost")
