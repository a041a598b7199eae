import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
CORNERS = {"tt": 1.20, "ss_cold": 1.08, "ff_hot": 1.32}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
EDGE_V = 0.30
TABLE = re.compile(r"^tuning table: (.*)$", re.M)
POINT = re.compile(r"(\S+) V (\S+) MHz")


def tuning_table(runs, corner):
    """(volts, MHz) from the first model run of the corner; every run of a corner measures the same table."""
    for log in sorted(runs.glob(f"model/{corner}_n_*/command.log")):
        found = TABLE.search(log.read_text())
        if found:
            points = sorted((float(volts), float(mhz)) for volts, mhz in POINT.findall(found.group(1)))
            return [volts for volts, _ in points], [mhz for _, mhz in points], log.parent.name
    return None


def main():
    parser = argparse.ArgumentParser(description="vco frequency against VCTRL at the three corners (model runs)")
    parser.add_argument("runs", nargs="?", type=Path, default=ROOT / "build/signoff/osatune/spec")
    parser.add_argument("-o", "--output", type=Path, default=ROOT / "doc/plots/tuning.png")
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    drawn = 0
    for corner, vdd in CORNERS.items():
        table = tuning_table(args.runs, corner)
        if table is None:
            print(f"tuning.py: no tuning table for {corner} under {args.runs / 'model'}, left out", file=sys.stderr)
            continue
        volts, mhz, _ = table
        axes.plot(volts, mhz, "o-", color=COLOURS[corner], markersize=3, linewidth=1,
                  label=f"{corner}, {vdd:.2f} V")

        # Control window
        axes.axvline(vdd - EDGE_V, color=COLOURS[corner], linestyle=":", linewidth=0.8)
        drawn += 1
    if not drawn:
        sys.exit(f"tuning.py: no model runs under {args.runs}")

    axes.axvline(EDGE_V, color="black", linestyle=":", linewidth=0.8)
    axes.axhspan(200, 300, color="grey", alpha=0.2, linewidth=0, label="lock range, N = 20 to 30")
    axes.set_xlabel("VCTRL (V); dotted: window edges 0.30 V and VDD - 0.30 V")
    axes.set_ylabel("vco frequency (MHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"tuning.py: wrote {args.output}")


if __name__ == "__main__":
    main()
