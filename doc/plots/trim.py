import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
CORNERS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SUPPLY = 1.2
TARGET_UA = 20.0
LIMIT = 0.08
ROW = re.compile(r"^trimrow\s+(\d+)\s+(\S+)\s+(\S+)\s+(up|dn)\s+(\S+)\s*$", re.M)
LOCKS = re.compile(r"^lock voltages at 1\.2 V: (\S+) V, (\S+) V, (\S+) V", re.M)
CODE = re.compile(r"^code = (\d+)", re.M)


def pump_currents(folder):
    """Mean of the up and down currents at each code, 1.2 V, mid lock voltage (uA), and the code picked."""
    summary = (folder / "command.log").read_text()
    mid = float(LOCKS.search(summary).group(2))
    picked = int(CODE.search(summary).group(1))
    sides = {}
    for code, supply, level, mode, amps in ROW.findall((folder / "trim_27.log").read_text()):
        if abs(float(supply) - SUPPLY) < 1e-6 and abs(float(level) - mid) < 1e-6:
            sides.setdefault(int(code), {})[mode] = float(amps)
    codes = sorted(sides)
    means = [1e6 * (sides[code]["up"] + sides[code]["dn"]) / 2 for code in codes]
    return codes, means, mid, picked


def main():
    parser = argparse.ArgumentParser(description="pump current against trim code at 27 C (trim runs)")
    parser.add_argument("runs", nargs="?", type=Path, default=ROOT / "build/signoff/osatune/spec")
    parser.add_argument("-o", "--output", type=Path, default=ROOT / "doc/plots/trim.png")
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    drawn = 0
    for corner, colour in CORNERS.items():
        folder = args.runs / "trim" / f"{corner}_temp_27"
        if not (folder / "trim_27.log").is_file():
            print(f"trim.py: no trim run in {folder}, left out", file=sys.stderr)
            continue
        codes, means, mid, picked = pump_currents(folder)
        axes.plot(codes, means, "o-", color=colour, markersize=4, linewidth=1,
                  label=f"{corner}, VCTRL {mid:.3f} V, code {picked} picked")
        axes.plot(picked, means[codes.index(picked)], "o", color=colour, markersize=10, fillstyle="none")
        drawn += 1
    if not drawn:
        sys.exit(f"trim.py: no trim runs under {args.runs}")

    axes.axhspan(TARGET_UA * (1 - LIMIT), TARGET_UA * (1 + LIMIT), color="grey", alpha=0.25, linewidth=0,
                 label="20 uA +/- 8%")
    axes.set_xlabel("TRIM[2:0]")
    axes.set_ylabel("pump current, mean of up and down (uA)")
    axes.set_title("27 C, 1.2 V, mid lock voltage (250 MHz)", fontsize=10)
    axes.set_xticks(range(8))
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"trim.py: wrote {args.output}")


if __name__ == "__main__":
    main()
