"""Settling time and period spread of CLKOUT in a loop run."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import rawfile

REFERENCE_HZ = 10e6
TOLERANCE = 0.01
LAST_WINDOW_S = 1e-6


class SettleError(ValueError):
    pass


def rising_crossings(time, volts, level):
    """Times at which the waveform rises through level, by linear interpolation."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.shape != volts.shape or time.size < 2:
        raise SettleError("time and voltage need the same length, two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(volts)):
        raise SettleError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise SettleError("time runs backwards in the waveform")
    below = volts[:-1] < level
    above = volts[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + share * (time[index + 1] - time[index])


def settling_time(edges, ratio, start, reference=REFERENCE_HZ, tolerance=TOLERANCE):
    """Time from start to the end of the last N-period window whose mean frequency is off by more than tolerance.

    Every window of ratio consecutive periods is judged. Where none is off, the loop had settled by the end of the
    first window. A run whose last window is still off has not settled, and that is an error, not a figure."""
    edges = np.asarray(edges, float)
    edges = edges[edges > start]
    if ratio < 1:
        raise SettleError(f"division ratio {ratio} is not a positive whole number")
    if edges.size < ratio + 1:
        raise SettleError(f"{edges.size} rising edges after the start, fewer than one window of {ratio} periods")
    target = ratio * reference
    span = edges[ratio:] - edges[:-ratio]
    frequency = ratio / span
    off = np.abs(frequency / target - 1) > tolerance
    if off[-1]:
        raise SettleError(f"not settled: the last {ratio}-period window reads {frequency[-1] / 1e6:.2f} MHz against {target / 1e6:.1f} MHz")
    ends = edges[ratio:]
    last_off = np.nonzero(off)[0]
    end = ends[last_off[-1]] if last_off.size else ends[0]
    return end - start


def period_spread(edges, stop, window=LAST_WINDOW_S):
    """(max - min) / mean of the periods that lie wholly in the last window before stop, in percent."""
    edges = np.asarray(edges, float)
    inside = edges[(edges >= stop - window) & (edges <= stop)]
    if inside.size < 3:
        raise SettleError(f"{inside.size} rising edges in the last {window * 1e6:g} us, too few for a period spread")
    periods = np.diff(inside)
    return 100 * (periods.max() - periods.min()) / periods.mean(), 1 / periods.mean()


def pd_fall_time(time, pd, vdd):
    """The first time PD falls through half the supply."""
    time, pd = np.asarray(time, float), np.asarray(pd, float)
    falling = np.nonzero((pd[:-1] >= vdd / 2) & (pd[1:] < vdd / 2))[0]
    if not falling.size:
        raise SettleError("PD never falls through half the supply")
    k = falling[0]
    return time[k] + (pd[k] - vdd / 2) / (pd[k] - pd[k + 1]) * (time[k + 1] - time[k])


def measure(vectors, ratio, vdd):
    """The figures of one loop run, from its vectors time, v(clkout) and v(pd)."""
    for name in ("time", "v(clkout)", "v(pd)"):
        if name not in vectors:
            raise SettleError(f"the run saved no {name}")
    time = vectors["time"]
    start = pd_fall_time(time, vectors["v(pd)"], vdd)
    edges = rising_crossings(time, vectors["v(clkout)"], vdd / 2)
    settle = settling_time(edges, ratio, start)
    spread, frequency = period_spread(edges, time[-1])
    return {"t_settle_us": settle * 1e6, "period_pp_pct": spread, "f_last_mhz": frequency / 1e6, "edges": edges.size}


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise SettleError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise SettleError(f"{name} = {text!r} is not a number") from None


def post_figures(measure, default_raw, argv=None, ratio=True):
    """Figures of a bench's post script: measure(vectors, [N,] VDD) on the raw file that the run wrote in SIGNOFF_DIR."""
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", nargs="?", default=default_raw)
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    inputs = []
    if ratio:
        value = environment_number("SIGNOFF_N")
        if value != int(value):
            raise SettleError(f"N = {value:g} is not a whole number")
        inputs.append(int(value))
    return measure(rawfile.read(folder / args.raw), *inputs, environment_number("SIGNOFF_VDD"))


def post_main(name, measure, default_raw, ratio=True):
    """Print a post script's figures as name = value; a missing or garbled input exits non-zero."""
    try:
        figures = post_figures(measure, default_raw, ratio=ratio)
    except (SettleError, rawfile.RawError) as error:
        sys.exit(f"{name}: {error}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def main(argv=None):
    return post_figures(measure, "pll.raw", argv)


if __name__ == "__main__":
    post_main("settle", measure, "pll.raw")
