import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from osatune import rawfile, settle  # noqa: E402

CORNER = "tt"
VDD = 1.20
RATIO = 24


def windows(edges, ratio):
    """End time and mean frequency of every window of ratio periods."""
    return edges[ratio:], ratio / (edges[ratio:] - edges[:-ratio])


def main():
    parser = argparse.ArgumentParser(description="model against transistors, wake-up at tt, N = 24 (model and pll runs)")
    parser.add_argument("runs", nargs="?", type=Path, default=ROOT / "build/signoff/osatune/spec")
    parser.add_argument("-o", "--output", type=Path, default=ROOT / "doc/plots/model.png")
    args = parser.parse_args()

    model_edges = args.runs / "model" / f"{CORNER}_n_{RATIO}" / f"edges_n{RATIO}.txt"
    transistor_raw = args.runs / "pll" / f"{CORNER}_n_{RATIO}" / "pll.raw"
    for path in (model_edges, transistor_raw):
        if not path.is_file():
            sys.exit(f"model.py: no {path}")

    wave = rawfile.read(transistor_raw)
    start = settle.pd_fall_time(wave["time"], wave["v(pd)"], VDD)
    traces = {
        "transistors (pll, drawn core extracted)": settle.rising_crossings(wave["time"], wave["v(clkout)"], VDD / 2),
        "real-number model (model)": np.loadtxt(model_edges, ndmin=1),
    }

    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    target = RATIO * settle.REFERENCE_HZ / 1e6
    for (label, edges), colour in zip(traces.items(), ("tab:blue", "tab:orange")):
        end, mean = windows(edges, RATIO)
        try:
            settled = settle.settling_time(edges, RATIO, start) * 1e6
            label += f", settles in {settled:.2f} us"
        except settle.SettleError:
            pass
        axes.plot(end * 1e6, mean / 1e6, color=colour, linewidth=1, label=label)

    axes.axhspan(0.99 * target, 1.01 * target, color="grey", alpha=0.3, linewidth=0, label="240 MHz +/- 1%")
    axes.set_xlim(0, 6)
    axes.set_ylim(0, 450)
    axes.set_xlabel("time (us), PD falls at 0.1 us")
    axes.set_ylabel("N-period mean frequency (MHz)")
    axes.set_title("tt, N = 24", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"model.py: wrote {args.output}")


if __name__ == "__main__":
    main()
