"""Plot VCTRL and the N-period mean frequency of CLKOUT from loop runs (pll.raw) into a PNG."""

import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from osatune import rawfile, settle


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", type=Path)
    parser.add_argument("runs", nargs="+", help="LABEL:N:PATH to a pll.raw")
    args = parser.parse_args()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    for run in args.runs:
        label, ratio, path = run.split(":", 2)
        ratio = int(ratio)
        wave = rawfile.read(path)
        time = wave["time"]
        top.plot(time * 1e6, wave["v(xdut.vctrl)"], label=label, linewidth=1)
        edges = settle.rising_crossings(time, wave["v(clkout)"], wave["v(clkout)"].max() / 2)
        mean = ratio / (edges[ratio:] - edges[:-ratio])
        bottom.plot(edges[ratio:] * 1e6, mean / (ratio * settle.REFERENCE_HZ), label=label, linewidth=1)
    top.set_ylabel("VCTRL (V)")
    top.legend(fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.set_ylabel("f / (N x 10 MHz)")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(0.9, 1.1)
    bottom.axhspan(0.99, 1.01, color="green", alpha=0.15)
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
