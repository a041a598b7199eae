"""Power of the locked loop at N x 10 MHz, from a vco search and one run of the macro."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import rawfile
from .settle import SettleError, rising_crossings
from .trim import HOLD_S, TrimError, lock_voltage, run, step_frequencies, sweep_deck, sweep_levels

ROOT = Path(__file__).resolve().parents[1]
REFERENCE_HZ = 10e6
TARGET_HZ = 250e6
RATIO = 25
FINE_STEP_V = 0.01
FINE_STEPS = 1                  # on each side of the coarse estimate

# LOOP RUN
START_S = 0.0
WINDOW_START_S = 0.3e-6
WINDOW_S = 1e-6
# With the counter cleared, the first feedback edge follows about 30.5 vco periods after the ring starts
FIRST_FEEDBACK_PERIODS = 30.5
RING_START_NODE = "v(xdut.xvco.n1)"
FLOP = re.compile(r"(?im)^x\S+\s+(\S+)\s.*\ssg13g2_dfrbp\w*\s*$")
# Caps of 0.2 and 1 ns stopped the run with 'timestep too small' while the pump wakes up, at times that
# moved with every option tried. A cap of 50 ps runs through.
MAX_STEP_S = 50e-12
LINES = ("v(xdut.iref)", "v(xdut.icp)", "v(xdut.xcp.vbn)")
LINE_SHARE = 0.01                # of the supply
LOCK_TOLERANCE = 0.01


class PowerError(ValueError):
    pass


# MEASURES

def _waveform(time, values):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.ndim != 1 or time.size < 2:
        raise PowerError("time and values need the same length, two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise PowerError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise PowerError("time runs backwards in the waveform")
    return time, values


def window_mean(time, values, start, stop):
    """Time average of a sampled waveform over [start, stop], trapezoidal, with both ends interpolated."""
    time, values = _waveform(time, values)
    if not start < stop:
        raise PowerError(f"empty window from {start:g} to {stop:g} s")
    slack = 1e-6 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise PowerError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(moments)) / 2 / (stop - start))


def supply_power(time, current, supply, start, stop):
    """Mean power in W drawn from a voltage source over the window. ngspice gives a delivering source negative current."""
    drawn = -window_mean(time, current, start, stop)
    if drawn <= 0:
        raise PowerError(f"the supply takes {-drawn:g} A back over the window instead of delivering current")
    return drawn * supply


def period_means(time, values, start, stop, period):
    """Mean of the waveform over each whole period from start to stop."""
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise PowerError(f"no whole period of {period:g} s between {start:g} and {stop:g} s")
    return np.array([window_mean(time, values, start + k * period, start + (k + 1) * period) for k in range(count)])


def settled_after(time, values, start, stop, period, tolerance):
    """Time from start to the first period after which every period mean lies within tolerance of the last one.

    Means over whole reference periods hide the pump's kick at each reference edge."""
    means = period_means(time, values, start, stop, period)
    off = np.nonzero(np.abs(means - means[-1]) > tolerance)[0]
    return 0.0 if off.size == 0 else (off[-1] + 1) * period


def mean_frequency(time, clock, supply, start, stop):
    """Mean frequency of the rising crossings at half supply inside the window."""
    try:
        edges = rising_crossings(time, clock, supply / 2)
    except SettleError as error:
        raise PowerError(str(error)) from None
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise PowerError(f"{edges.size} clock edges from {start:g} to {stop:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def period_frequencies(time, clock, supply, start, stop, period):
    """Mean frequency of the rising crossings inside each whole period from start to stop."""
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise PowerError(f"no whole period of {period:g} s between {start:g} and {stop:g} s")
    return np.array([mean_frequency(time, clock, supply, start + k * period, start + (k + 1) * period)
                     for k in range(count)])


def figures(vectors, supply, ratio, start=START_S + WINDOW_START_S, span=WINDOW_S):
    """Power, VCTRL drift, output frequency and the pump lines' settling, from the loop run's vectors.

    CLKOUT must lie within LOCK_TOLERANCE of N x 10 MHz in every reference period of the window."""
    try:
        time, current, vctrl, clock = (vectors[name] for name in ("time", "i(vdd)", "v(xdut.vctrl)", "v(clkout)"))
        lines = {name: vectors[name] for name in LINES}
    except KeyError as missing:
        raise PowerError(f"the loop run wrote no vector {missing}") from None
    stop = start + span
    period = 1 / REFERENCE_HZ
    if time[-1] < stop * (1 - 1e-9):
        raise PowerError(f"the loop run ends at {time[-1]:g} s, before the window ends at {stop:g} s")
    drift = period_means(time, vctrl, stop - period, stop, period)[0] - period_means(time, vctrl, start, start + period, period)[0]
    frequency = mean_frequency(time, clock, supply, start, stop)
    target = ratio * REFERENCE_HZ
    deviation = np.abs(period_frequencies(time, clock, supply, start, stop, period) / target - 1)
    if deviation.max() > LOCK_TOLERANCE:
        worst = int(np.argmax(deviation))
        raise PowerError(f"CLKOUT runs {100 * deviation[worst]:.2f}% off {target / 1e6:g} MHz in the reference period "
                         f"from {(start + worst * period) * 1e6:.2f} us")
    settled = {name: settled_after(time, values, START_S, stop, period, LINE_SHARE * supply) for name, values in lines.items()}
    late = [name for name, after in settled.items() if START_S + after > start]
    if late:
        raise PowerError("the window opens before {} settled ({})".format(
            ", ".join(late), ", ".join(f"{settled[name] * 1e6:.2f} us" for name in late)))
    return {
        "p_mw": supply_power(time, current, supply, start, stop) * 1e3,
        "vctrl_moved_mv": drift * 1e3,
        "f_out_mhz": frequency / 1e6,
        "f_dev_max_pct": 100 * deviation.max(),
        "lines_up_us": max(settled.values()) * 1e6,
    }


# DECKS

def fine_levels(estimate, step=FINE_STEP_V, steps=FINE_STEPS):
    return [round(estimate + step * k, 4) for k in range(-steps, steps + 1)]


def flop_outputs(text):
    """Output nets of the kit flip-flops in a gate netlist, in netlist order."""
    found = FLOP.findall(text)
    if not found:
        raise PowerError("the gate netlist holds no sg13g2_dfrbp flip-flop")
    return found


def loop_deck(header, netlist, temp, supply, ratio, vlock, flops, max_step=MAX_STEP_S):
    """The macro with the divider gates, started in lock with REF in phase with the first FB edge."""
    stop = START_S + WINDOW_START_S + WINDOW_S
    first_edge = START_S + FIRST_FEEDBACK_PERIODS / TARGET_HZ
    saved = " ".join(("i(vdd)", "v(xdut.vctrl)", "v(clkout)") + LINES)
    cleared = " ".join(f"v(xdut.xdiv.{net})=0" for net in flops)
    return "\n".join([
        f"* power at lock, N = {ratio}, divider as gates",
        f".include {header}", f".include {netlist}",
        f".include {ROOT}/spice/osatune.spice", f".include {ROOT}/build/gates/divider.spice",
        f".temp {temp}", f".param n={ratio}",
        "",
        "* SUPPLY",
        f"vdd VDD 0 {supply}",
        f"vbench VBENCH 0 {supply}",
        "",
        "* LOCKED START",
        "* PD stays low, so no wake-up runs: the operating point holds the bias, trim and pump lines at their",
        "* settled levels and VCTRL and C1 at the searched voltage. Every flip-flop of the divider starts",
        "* cleared, the pfd starts with UP and DN low, and one ring node is set to start the ring. The first",
        "* reference edge is placed on the first feedback edge.",
        "vpd pdsrc 0 0",
        "xpdbuf PD pdsrc VBENCH 0 sg13g2_buf_1",
        f".ic v(xdut.vctrl)={vlock:.5f} v(xdut.xlpf.nz)={vlock:.5f}",
        f".ic {cleared}",
        f".ic v(xdut.up)=0 v(xdut.dn)=0 {RING_START_NODE}={supply}",
        "",
        "* REFERENCE",
        f"vref refsrc 0 pulse(0 {supply} {first_edge - 0.25e-9:.6g} 0.5n 0.5n 49.5n 100n)",
        "xrefbuf REF refsrc VBENCH 0 sg13g2_buf_1",
        f".include {ROOT}/benches/pins.inc",
        "",
        "* MACRO AND CLOCK TREE",
        "xdut VDD 0 REF PD N0 N1 N2 N3 N4 TRIM0 TRIM1 TRIM2 CLKOUT osatune",
        "ctree CLKOUT 0 200f",
        "",
        ".option method=gear",
        f".save {saved}",
        ".control",
        "set filetype=binary",
        f"tran {max_step:.4g} {stop:.6g} 0 {max_step:.4g}",
        f"write loop.raw {saved}",
        ".endc",
        ".end",
        ""])


# SIMULATION

def read_raw(path):
    try:
        return rawfile.read(path)
    except rawfile.RawError as error:
        raise PowerError(str(error)) from None


def search(folder, header, netlist, temp, supply):
    """VCTRL of the vco alone at TARGET_HZ: a coarse staircase, then a fine one around its estimate."""
    coarse = sweep_levels(supply)
    run(folder, "vco_coarse", sweep_deck(header, netlist, temp, supply), temp)
    vectors = read_raw(Path(folder, f"sweep_{supply}.raw"))
    estimate = lock_voltage(coarse, step_frequencies(vectors["time"], vectors["v(ckv)"], supply, coarse), TARGET_HZ)

    fine = fine_levels(estimate)
    run(folder, "vco_fine", sweep_deck(header, netlist, temp, supply, fine, "vco_fine"), temp)
    vectors = read_raw(Path(folder, "vco_fine.raw"))
    return lock_voltage(fine, step_frequencies(vectors["time"], vectors["v(ckv)"], supply, fine), TARGET_HZ)


def main():
    try:
        header, netlist, folder, supply, temp = (os.environ[name] for name in (
            "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"))
    except KeyError as missing:
        print(f"power: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    try:
        supply, temp = float(supply), float(temp)
        ratio = int(round(float(os.environ.get("SIGNOFF_N", RATIO))))
        flops = flop_outputs(Path(ROOT, "build", "gates", "divider.spice").read_text())
        vlock = search(folder, header, netlist, temp, supply)
        print(f"vctrl_start_v = {vlock:.4f}", flush=True)
        run(folder, "loop", loop_deck(header, netlist, temp, supply, ratio, vlock, flops), temp)
        found = figures(read_raw(Path(folder, "loop.raw")), supply, ratio)
    except (PowerError, TrimError, OSError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
