"""Datasheet plots from the start-up and sweep benches.

    python3 -m renvra.plots SPEC DOC

SPEC is the spec folder of a signoff run that holds startup/tt and
sweep/tt (build/sim/spec after make sim, or build/signoff/renvra/spec after
signoff run), and DOC the folder that receives startup.png and sweep.png.
"""

import sys
from pathlib import Path

from . import waveform


def plot(spec, doc, bench, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(spec) / bench / "tt" / "waves.txt"
    time, columns = waveform.read(path, ["vout", "stages"])
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time * 1e6, columns["vout"], color="tab:blue", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)", color="tab:blue")
    axis.grid(alpha=0.3)
    stages = axis.twinx()
    stages.step(time * 1e6, columns["stages"], color="tab:orange", linewidth=0.8, where="post")
    stages.set_ylabel("active stages", color="tab:orange")
    stages.set_ylim(-0.2, 4.5)
    axis.set_title(title, fontsize=10)
    figure.tight_layout()
    out = Path(doc) / f"{bench}.png"
    figure.savefig(out)
    print(f"wrote {out}", file=sys.stderr)


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    spec, doc = argv
    plot(spec, doc, "startup", "Start-up to SET = 50 at 200 uA and TRIM 16, tt, extracted stage")
    plot(spec, doc, "sweep", "SET 12, 25, 38, 50 (one run), then 50, 38, 25, 12 (a second run),\n200 uA, tt, extracted stage")


if __name__ == "__main__":
    main(sys.argv[1:])
