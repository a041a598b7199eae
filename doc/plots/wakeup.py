import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from osatune import rawfile, settle  # noqa: E402

CORNERS = {"tt": 1.20, "ss_cold": 1.08, "ff_hot": 1.32}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
RATIOS = {30: "-", 20: "--"}


def main():
    parser = argparse.ArgumentParser(description="wake-up from PD at the three corners, N = 20 and 30 (pll runs)")
    parser.add_argument("runs", nargs="?", type=Path, default=ROOT / "build/signoff/osatune/spec")
    parser.add_argument("-o", "--output", type=Path, default=ROOT / "doc/plots/wakeup.png")
    args = parser.parse_args()

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    drawn = 0
    for corner, vdd in CORNERS.items():
        for ratio, style in RATIOS.items():
            path = args.runs / "pll" / f"{corner}_n_{ratio}" / "pll.raw"
            if not path.is_file():
                print(f"wakeup.py: no {path}, left out", file=sys.stderr)
                continue
            wave = rawfile.read(path)
            time = wave["time"]
            label = f"{corner}, N = {ratio}"
            top.plot(time * 1e6, wave["v(xdut.vctrl)"], style, color=COLOURS[corner], label=label, linewidth=0.8)

            # N-period mean, as the settling time is judged
            edges = settle.rising_crossings(time, wave["v(clkout)"], vdd / 2)
            mean = ratio / (edges[ratio:] - edges[:-ratio])
            bottom.plot(edges[ratio:] * 1e6, mean / 1e6, style, color=COLOURS[corner], linewidth=0.8)
            drawn += 1
    if not drawn:
        sys.exit(f"wakeup.py: no pll runs under {args.runs}")

    for ratio in RATIOS:
        bottom.axhspan(0.99 * ratio * settle.REFERENCE_HZ / 1e6, 1.01 * ratio * settle.REFERENCE_HZ / 1e6,
                       color="grey", alpha=0.3, linewidth=0)
    top.set_ylabel("VCTRL (V)")
    top.legend(fontsize=7, ncol=3, loc="lower right")
    top.grid(True, alpha=0.3)
    bottom.set_ylabel("N-period mean (MHz)")
    bottom.set_xlabel("time (us), PD falls at 0.1 us")
    bottom.set_ylim(0, 450)
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wakeup.py: wrote {args.output}")


if __name__ == "__main__":
    main()
