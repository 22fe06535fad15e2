"""Results table for the README from a signoff run.

    python3 -m renvra.results build/signoff/renvra/spec/values.csv

Prints one Markdown row for each [[spec]] row of signoff/renvra.toml and
its included limits: the limit, the value at each corner (the worst of
the mismatch samples where the row draws them), and whether the row is
met or open in signoff/pending. Where a run of a row's bench gave no
figure, signoff leaves the whole row out of values.csv, so the figure is
read from the log that each run printed it to (post.log, run.log or
command.log in the run's folder beside values.csv), and a run that printed
none reads "no figure".
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def rows():
    config = tomllib.loads((ROOT / "signoff" / "renvra.toml").read_text())
    included = config["include"]
    specs = []
    for path in [included] if isinstance(included, str) else included:
        specs += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return specs + config.get("spec", [])


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = [f"min {row['min']:g}{unit}" if "min" in row else "", f"max {row['max']:g}{unit}" if "max" in row else ""]
    return " and ".join(part for part in parts if part)


LOGS = ("post.log", "run.log", "command.log")


def logged(spec, figure, where):
    """The figure as one run printed it, None if that run printed none, or "" if it did not run."""
    bench, name = figure.split(".", 1)
    folder = Path(spec) / bench / where
    if not folder.is_dir():
        return ""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    for log in LOGS:
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                found = pattern.match(line)
                if found:
                    return float(found.group(1))
    return None


def cell(value):
    if value is None:
        return "no figure"
    return f"{value:.3g}" if value != "" else ""


def main(argv):
    if len(argv) != 1:
        raise SystemExit(__doc__)
    values = {}
    with open(argv[0], newline="") as file:
        for entry in csv.DictReader(file):
            values.setdefault(entry["row"], {})[entry["where"]] = float(entry["value"])
    pending = (ROOT / "signoff" / "pending").read_text()

    spec = Path(argv[0]).parent
    for row in rows():
        found = values.get(row["name"], {})
        samples = [value for where, value in found.items() if where.startswith("tt sample")]
        if row.get("samples") and samples:
            worst = max(samples) if "max" in row else min(samples)
            cells = [f"{worst:.3g} (worst of {len(samples)})"] + ["" for _ in CORNERS[1:]]
        else:
            judged = row.get("corners", CORNERS)
            cells = [cell(found[corner]) if corner in found
                     else cell(logged(spec, row["figure"], corner)) if corner in judged else ""
                     for corner in CORNERS]
        outside = [value for value in found.values()
                   if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])]
        if row.get("stretch"):
            status = "stretch"
        elif f"renvra:spec:{row['name']} " in pending:
            status = "open"
        elif outside:
            status = "missed, not in signoff/pending"
        elif "no figure" in cells or not any(cells):
            status = "not measured"
        else:
            status = "met"
        print(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + f" | {status} |")


if __name__ == "__main__":
    main(sys.argv[1:])
