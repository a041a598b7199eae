"""The loop's real-number model, with its parameters measured on the blocks at the corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import margin, rawfile
from .power import PowerError, window_mean
from .settle import SettleError, settling_time
from .trim import TrimError, run, step_frequencies, sweep_deck

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / f"{name}.sv" for name in ("pfd", "pump", "filter", "vco", "loop_tb")] + [ROOT / "rtl" / "divider.sv"]
REFERENCE_HZ = 10e6
RATIOS = (24, 20, 30)
EDGE_V = 0.30

# MODEL RUN
PD_FALL_S = 100.25e-9           # as in the transistor bench: PD's 0.5 ns edge starts at 0.1 us
STOP_S = 10e-6
STEP_S = 20e-12

# TUNING TABLE
TABLE_STEP_V = 0.10
BELOW_WINDOW_V = (0.20, 0.10)   # the loop starts from VSS and crosses these on its way up
ABOVE_WINDOW_V = (0.0, 0.1, 0.2)    # below the supply: the wake-up kick takes VCTRL above the window

# PUMP
PULSE_S = 300e-12
WINDOW_S = 100e-9               # one pulse a window as in lock, the first of each side unmeasured

# FILTER
FIT_TOLERANCE = 0.01

# WAKE-UP
WAKE_SHARE = 0.02               # of each current's final value
WAKE_PD_S = 0.1e-6
WAKE_STOP_S = 3.3e-6
FINAL_SPAN_S = 0.3e-6
WAKE_BIN_S = 10e-9
WAKE_SPAN_S = 1.5e-6

# V-TO-I
VTOI_BAND_HZ = (10e3, 10e9)
VTOI_PER_DECADE = 40

# JITTER
NOISE_BAND_HZ = (100e6, 1e9)
SHARED_BAND_HZ = (10e3, 10e9)
SHARED_PER_DECADE = 20
GRID_PER_DECADE = 2000
BIAS_STEP_V = 5e-3
BOLTZMANN = 1.380649e-23

ROW = re.compile(r"^modelrow\s+(\S+)\s+(\S+)\s*$", re.M)


class ModelError(ValueError):
    pass


# PARAMETERS

def table_levels(supply, step=TABLE_STEP_V):
    """VCTRL levels of the tuning table in time order: the levels above the window, the window from its top
    down, then the levels below it."""
    top = round(supply - EDGE_V, 3)
    above = [round(supply - below, 3) for below in ABOVE_WINDOW_V]
    count = int(math.floor((top - EDGE_V) / step + 1e-9))
    window = [round(top - step * k, 3) for k in range(count + 1)]
    if window[-1] > EDGE_V + 1e-9:
        window.append(EDGE_V)
    return above + window + list(BELOW_WINDOW_V)


def tuning_table(levels, frequencies):
    """(volts, hertz) in rising order. Every point from the window's bottom up must run, and the curve must rise there."""
    volts, hertz = np.asarray(levels, float), np.asarray(frequencies, float)
    if volts.size != hertz.size or volts.size < 2:
        raise ModelError("the tuning table needs two points or more, each with a frequency")
    order = np.argsort(volts)
    volts, hertz = volts[order], hertz[order]
    if np.any(np.diff(volts) <= 0):
        raise ModelError("a VCTRL level appears twice in the tuning table")
    window = volts >= EDGE_V - 1e-9
    if np.any(hertz[window] <= 0):
        raise ModelError(f"the vco did not run at {volts[window][hertz[window] <= 0].tolist()} V")
    if np.any(np.diff(hertz[window]) <= 0):
        raise ModelError(f"the vco frequency does not rise over the window: {np.round(hertz / 1e6, 1).tolist()} MHz")
    return volts, hertz


def lock_point(volts, hertz, target):
    """(VCTRL, gain in Hz/V) where the piecewise-linear table crosses target, the gain being the slope of that segment."""
    volts, hertz = np.asarray(volts, float), np.asarray(hertz, float)
    above = np.nonzero(hertz >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise ModelError(f"the tuning table does not cross {target / 1e6:g} MHz "
                         f"({hertz[0] / 1e6:.1f} to {hertz[-1] / 1e6:.1f} MHz)")
    k = above[0] - 1
    slope = (hertz[k + 1] - hertz[k]) / (volts[k + 1] - volts[k])
    return float(volts[k] + (target - hertz[k]) / slope), float(slope)


def filter_elements(low_hz, low_admittance, high_hz, high_admittance, checks=()):
    """(R, C1, C2) from the admittance of the filter at a frequency far below its zero and one above it.

    Far below, the filter is C1 + C2. Above, the admittance less that of C2 is R in series with C1, and C2 is
    the value for which that series C1 and C2 add up to the total. The two readings, and any further
    (frequency, admittance) pairs in checks, are then checked against the three elements found."""
    if not 0 < low_hz < high_hz:
        raise ModelError(f"the filter frequencies {low_hz:g} and {high_hz:g} Hz are not in rising order")
    omega = 2 * math.pi * high_hz
    total = low_admittance.imag / (2 * math.pi * low_hz)
    if not (high_admittance.real > 0 and 0 < high_admittance.imag / omega < total):
        raise ModelError(f"the filter admittance reads {low_admittance:.4g} S at {low_hz:g} Hz and "
                         f"{high_admittance:.4g} S at {high_hz:g} Hz, not a series RC with a capacitor across")

    def series(c2):
        impedance = 1 / (high_admittance - 1j * omega * c2)
        reactance = impedance.imag
        return impedance.real, (-1 / (omega * reactance) if reactance < 0 else math.inf)

    def excess(c2):
        return series(c2)[1] + c2 - total

    # the C2 for which the series branch and C2 add up to the total, by bisection on a change of sign
    low, high = 0.0, high_admittance.imag / omega * (1 - 1e-12)
    if (excess(low) > 0) == (excess(high) > 0):
        raise ModelError(f"no C2 makes the filter readings at {low_hz:g} and {high_hz:g} Hz agree")
    for _ in range(200):
        middle = (low + high) / 2
        if (excess(middle) > 0) == (excess(low) > 0):
            low = middle
        else:
            high = middle
    c2 = (low + high) / 2
    found = (series(c2)[0], total - c2, c2)
    for hz, reading in ((low_hz, low_admittance), (high_hz, high_admittance), *checks):
        fitted = 1 / margin.impedance(hz, *found)
        if abs(fitted / reading - 1) > FIT_TOLERANCE:
            raise ModelError(f"R = {found[0]:.4g} Ohm, C1 = {found[1]:.4g} F and C2 = {found[2]:.4g} F give "
                             f"{fitted:.4g} S at {hz:g} Hz, where the filter reads {reading:.4g} S")
    return found


def read_columns(path):
    """(first column, second column) of a wrdata file; a missing, empty or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name}: the run wrote no such file")
    first, second = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 2:
                raise ValueError
            first.append(float(words[0]))
            second.append(float(words[1]))
        except ValueError:
            raise ModelError(f"{path.name}, line {number}: garbled: {line.strip()[:80]}") from None
    if len(first) < 2:
        raise ModelError(f"{path.name}: fewer than two points")
    return np.array(first), np.array(second)


def checked_spectrum(hz, values, what, each):
    """(frequencies, values) as arrays: two points or more, every one positive and finite, frequencies rising."""
    hz, values = np.asarray(hz, float), np.asarray(values, float)
    if hz.shape != values.shape or hz.ndim != 1 or hz.size < 2:
        raise ModelError(f"{what} needs two points or more, each with {each}")
    if not (np.all(np.isfinite(hz)) and np.all(np.isfinite(values)) and np.all(hz > 0) and np.all(values > 0)):
        raise ModelError(f"{what} holds a value that is not a positive number")
    if np.any(np.diff(hz) <= 0):
        raise ModelError(f"{what}'s frequencies do not rise")
    return hz, values


def pole_frequency(hz, gain):
    """-3 dB frequency of a response against its value at the lowest frequency, interpolated in log f and dB.

    The first fall through -3 dB counts, after any peaking; a response that never falls that far is an error."""
    hz, gain = checked_spectrum(hz, gain, "the V-to-I response", "a gain")
    level = 20 * np.log10(gain / gain[0]) + 10 * math.log10(2)
    below = np.nonzero(level < 0)[0]
    if below.size == 0:
        raise ModelError(f"the V-to-I response does not fall by 3 dB below {hz[-1]:g} Hz")
    k = below[0]
    if k == 0:
        raise ModelError("the V-to-I response starts below its own -3 dB level")
    share = level[k - 1] / (level[k - 1] - level[k])
    return float(10 ** (math.log10(hz[k - 1]) + share * (math.log10(hz[k]) - math.log10(hz[k - 1]))))


def settled_after(time, values, start, final, share):
    """Time from start to the last sample outside share x |final| of final; zero if none is."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.size < 2 or not np.all(np.isfinite(values)):
        raise ModelError("the wake-up waveform is empty, ragged or not finite")
    if not time[0] <= start < time[-1]:
        raise ModelError(f"the wake-up starts at {start:g} s, outside the run")
    outside = np.nonzero((time >= start) & (np.abs(values - final) > share * abs(final)))[0]
    if outside.size and outside[-1] == time.size - 1:
        raise ModelError("the waveform is still off its final level at the end of the run")
    return 0.0 if outside.size == 0 else float(time[outside[-1] + 1] - start)


def wake_profile(time, current, start, final, span=WAKE_SPAN_S, step=WAKE_BIN_S):
    """Mean current over each bin from start on, as a share of the final current.

    Bin means keep the charge of the spikes at PD falling, which point samples would miss or magnify."""
    if not (math.isfinite(final) and abs(final) > 0):
        raise ModelError(f"the final pump current reads {final:g} A")
    count = int(round(span / step))
    try:
        return [window_mean(time, current, start + k * step, start + (k + 1) * step) / final for k in range(count)]
    except PowerError as error:
        raise ModelError(f"wake-up profile: {error}") from None


def period_jitter(period_s, noise_up, current_up, noise_dn, current_dn):
    """rms period jitter from the stage's output noise current while it pulls up and while it pulls down.

    Each edge integrates white noise S over its own delay td, which gives a time error of
    sqrt(S td / 2) / I. A ring of M stages has M rising and M falling edges of td = T / (2M) in a
    period, so M drops out: var(T) = T / 4 (S_up / I_up^2 + S_dn / I_dn^2), S one-sided in A^2/Hz."""
    for name, value in (("period", period_s), ("up noise", noise_up), ("up current", current_up),
                        ("down noise", noise_dn), ("down current", current_dn)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"the jitter estimate needs a positive {name}, not {value:g}")
    return math.sqrt(period_s / 4 * (noise_up / current_up ** 2 + noise_dn / current_dn ** 2))


def relative_gain(low_a, high_a, middle_a, step_v):
    """d ln I / dV of a stage current from readings at V - step, V + step and V."""
    for name, value in (("lower", low_a), ("upper", high_a), ("middle", middle_a), ("step", step_v)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ModelError(f"the bias gain needs a {name} value, not {value!r}")
    if not (middle_a > 0 and step_v > 0):
        raise ModelError(f"the bias gain needs a positive current and step, not {middle_a:g} A and {step_v:g} V")
    return (high_a - low_a) / (2 * step_v) / middle_a


def shared_jitter(period_s, hz, density, low_hz):
    """rms period jitter from a relative frequency noise that all stages share, one-sided S_y in 1/Hz.

    var(T) / T^2 is the integral of S_y(f) sinc^2(f T) from low_hz to the last frequency given. The
    spectrum is interpolated in log-log on a fine grid, so that the sinc's lobes above 1 / T are
    resolved whatever the analysis's own spacing."""
    if not (math.isfinite(period_s) and period_s > 0 and math.isfinite(low_hz) and low_hz > 0):
        raise ModelError(f"the shared jitter needs a positive period and band edge, not {period_s:g} s and {low_hz:g} Hz")
    hz, density = checked_spectrum(hz, density, "the shared noise", "a density")
    if not hz[0] <= low_hz < hz[-1]:
        raise ModelError(f"the band edge {low_hz:g} Hz lies outside the noise run ({hz[0]:g} to {hz[-1]:g} Hz)")
    count = max(2, int(math.ceil(math.log10(hz[-1] / low_hz) * GRID_PER_DECADE)) + 1)
    grid = np.geomspace(low_hz, hz[-1], count)
    spectrum = 10 ** np.interp(np.log10(grid), np.log10(hz), np.log10(density))
    integrand = spectrum * np.sinc(grid * period_s) ** 2 * grid
    variance = float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(np.log(grid))))
    return period_s * math.sqrt(variance)


def parameter_text(found, volts, hertz, wake):
    lines = [f"{name} {found[name]:.9e}" for name in
             ("i_up_a", "i_dn_a", "t_reset_up_s", "t_reset_dn_s", "r_ohm", "c1_f", "c2_f", "vtoi_pole_hz")]
    lines += [f"vco {v:.6f} {f:.9e}" for v, f in zip(volts, hertz)]
    up, dn = wake
    if len(up) != len(dn) or not up:
        raise ModelError("the up and down wake-up profiles need the same number of bins, one or more")
    lines += [f"wake {k * WAKE_BIN_S:.6e} {a:.6f} {b:.6f}" for k, (a, b) in enumerate(zip(up, dn))]
    return "\n".join(lines) + "\n"


# DECKS

def _header(title, header, netlist, temp):
    return [f"* {title}", f".include {header}", f".include {netlist}", f".temp {temp}"]


def _trim_sources(supply, code):
    return [f"vt{bit} trim{bit} 0 {supply * ((code >> bit) & 1)}" for bit in range(3)]


def pulse_deck(header, netlist, temp, supply, code, vout):
    """One unmeasured and one measured 300 ps pulse on each side, OUT held at the lock voltage."""
    def pulses(first):
        corners = []
        for start in (first, first + WINDOW_S):
            corners += [f"{start:.6g} 0", f"{start + 50e-12:.6g} {supply}",
                        f"{start + 50e-12 + PULSE_S:.6g} {supply}", f"{start + 100e-12 + PULSE_S:.6g} 0"]
        return " ".join(["0 0"] + corners)

    return "\n".join(_header("pump pulse charge", header, netlist, temp) + [
        f"vdd vdd 0 {supply}", "vpd pd 0 0",
        "xbias vdd 0 pd iref bias", *_trim_sources(supply, code),
        "xtrim vdd 0 pd iref trim0 trim1 trim2 icp itrim",
        "xcp vdd 0 pd up upb dn dnb icp out cp",
        f"vups ups 0 pwl({pulses(WINDOW_S)})",
        f"vdns dns 0 pwl({pulses(3 * WINDOW_S)})",
        "xiu1 upx ups vdd 0 sg13g2_inv_1", "xiu2 upy upx vdd 0 sg13g2_inv_1",
        "xiu3 upb upy vdd 0 sg13g2_inv_2", "xiu4 up upb vdd 0 sg13g2_inv_2",
        "xid1 dnx dns vdd 0 sg13g2_inv_1", "xid2 dny dnx vdd 0 sg13g2_inv_1",
        "xid3 dnb dny vdd 0 sg13g2_inv_2", "xid4 dn dnb vdd 0 sg13g2_inv_2",
        f"vout out 0 {vout:.4f}",
        "* The current into OUT is integrated on 1 nF by the simulator itself, step for step with the",
        "* pump's own charges. The 1 MOhm holds the operating point and its share is added back.",
        "fcharge 0 qout vout 1", "cq qout 0 1n", "rq qout 0 1meg",
        "* The step follows the truncation error at a tenth of the default tolerance, with no fixed cap.",
        "* The charges then read within 0.1% of a run with a 4 ps cap, at a fourteenth of its cost.",
        ".option method=gear reltol=1e-4 trtol=0.1",
        ".control",
        f"tran 1n {5 * WINDOW_S:.6g} 0 1n",
        f"let half = {supply / 2}",
        "meas tran w_up trig v(upb) val=$&half fall=2 targ v(upb) val=$&half rise=2",
        "meas tran w_dn trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2",
        f"meas tran i_idle avg i(vout) from={0.1 * WINDOW_S:.6g} to={0.9 * WINDOW_S:.6g}",
        *[line for side, start in (("up", 2 * WINDOW_S - 1e-9), ("dn", 4 * WINDOW_S - 1e-9)) for line in (
            f"meas tran {side}_start find v(qout) at={start:.6g}",
            f"meas tran {side}_end find v(qout) at={start + WINDOW_S:.6g}",
            f"meas tran {side}_leak integ v(qout) from={start:.6g} to={start + WINDOW_S:.6g}",
            f"let q_{side} = ({side}_end - {side}_start) * 1e-9 + {side}_leak / 1e6 - i_idle * {WINDOW_S:.6g}")],
        "let i_up = q_up / w_up",
        "let i_dn = -q_dn / w_dn",
        "echo modelrow i_up_a $&i_up", "echo modelrow i_dn_a $&i_dn",
        "echo modelrow w_up_s $&w_up", "echo modelrow w_dn_s $&w_dn",
        ".endc", ".end", ""])


def pfd_deck(header, netlist, temp, supply):
    """REF and FB rise together twice after PD falls; the second pair gives the reset pulse."""
    rise = lambda at: f"{at}n 0 {at}.5n {supply} {at + 10}n {supply} {at + 10}.5n 0"
    return "\n".join(_header("pfd reset pulse", header, netlist, temp) + [
        f"vdd vdd 0 {supply}", f"vdp vddp 0 {supply}",
        f"vpds pds 0 pwl(0 {supply} 10n {supply} 10.5n 0)",
        f"vrefs refs 0 pwl(0 0 {rise(20)} {rise(40)})",
        f"vfbs fbs 0 pwl(0 0 {rise(20)} {rise(40)})",
        "xbpd pd pds vdd 0 sg13g2_buf_1", "xbref ref refs vdd 0 sg13g2_buf_1", "xbfb fb fbs vdd 0 sg13g2_buf_1",
        "xdut vddp 0 pd ref fb up upb dn dnb pfd",
        "cup up 0 20f", "cupb upb 0 20f", "cdn dn 0 20f", "cdnb dnb 0 20f",
        ".option method=gear reltol=1e-4 trtol=0.1",
        ".control",
        "tran 1n 60n 0 1n",
        f"let half = {supply / 2}",
        "meas tran w_up trig v(up) val=$&half rise=1 td=35n targ v(up) val=$&half fall=1 td=35n",
        "meas tran w_dn trig v(dn) val=$&half rise=1 td=35n targ v(dn) val=$&half fall=1 td=35n",
        "echo modelrow t_reset_up_s $&w_up", "echo modelrow t_reset_dn_s $&w_dn",
        ".endc", ".end", ""])


def filter_deck(header, netlist, temp, vbias, low_hz, high_hz, mid_hz):
    """The filter cell driven at its lock level; its admittance at a low, a high and a middle frequency."""
    lines = _header("filter admittance", header, netlist, temp) + [
        f"vin vctrl 0 dc {vbias:.4f} ac 1", "xlpf vctrl 0 0 lpf", ".control"]
    for name, hz in (("low", low_hz), ("high", high_hz), ("mid", mid_hz)):
        lines += [f"ac lin 1 {hz:.6g} {hz:.6g}", "let y = -i(vin)",
                  "let g = real(y)", "let b = imag(y)",
                  f"echo modelrow g_{name} $&g", f"echo modelrow b_{name} $&b"]
    return "\n".join(lines + [".endc", ".end", ""])


def wake_deck(header, netlist, temp, supply, code, vout, side):
    """bias, itrim and cp with one source switched on, PD falling through a kit buffer; the current into OUT is written out."""
    up, dn = (supply, 0) if side == "up" else (0, supply)
    return "\n".join(_header(f"pump wake-up, {side} source on", header, netlist, temp) + [
        f"vdd vdd 0 {supply}",
        f"vpds pds 0 pwl(0 {supply} {WAKE_PD_S:.6g} {supply} {WAKE_PD_S + 0.5e-9:.6g} 0)",
        "xpdbuf pd pds vdd 0 sg13g2_buf_1", *_trim_sources(supply, code),
        f"vup up 0 {up}", f"vupb upb 0 {supply - up}", f"vdn dn 0 {dn}", f"vdnb dnb 0 {supply - dn}",
        "xbias vdd 0 pd iref bias",
        "xtrim vdd 0 pd iref trim0 trim1 trim2 icp itrim",
        "xcp vdd 0 pd up upb dn dnb icp out cp",
        f"vout out 0 {vout:.4f}",
        ".option method=gear reltol=1e-4",
        ".control", "set filetype=binary",
        f"tran 1n {WAKE_STOP_S:.6g}",
        f"write wake_{side}.raw v(pd) i(vout)",
        ".endc", ".end", ""])


def bias_deck(header, netlist, temp, supply, vctrl):
    """The vco at the lock voltage, for the levels of its bias lines."""
    return "\n".join(_header("vco bias lines", header, netlist, temp) + [
        f"vdd vdd 0 {supply}", "vpd pd 0 0", f"vc vctrl 0 {vctrl:.4f}",
        "xvco vdd 0 pd vctrl ckv vco",
        ".control", "op",
        "let vbp = v(xvco.vbp)", "let vbn = v(xvco.vbn)",
        "echo modelrow vbp_v $&vbp", "echo modelrow vbn_v $&vbn",
        ".endc", ".end", ""])


def noise_deck(header, netlist, temp, supply, vbp, vbn):
    """Output noise current of one vco_stage held at half supply, pulling up and then down, and the
    stage current with its starving device's bias line a small step either side.

    An rppd of 20 squares with a known current beside it shows that the kit's resistors make noise
    in this analysis, so that a silent model cannot pass for a quiet stage."""
    low, high = NOISE_BAND_HZ
    lines = _header("vco_stage noise", header, netlist, temp) + [
        f"vdd vdd 0 {supply}", f"vbp vbp 0 {vbp:.5f}", f"vbn vbn 0 {vbn:.5f}", "vin in 0 dc 0 ac 1",
        "xstage vdd 0 vbp vbn in out vco_stage",
        "vsense out mid 0", f"vmid mid 0 {supply / 2}",
        "* The noise analysis reads voltages only, so the current in vsense is copied to a node at 1 V/A.",
        "hsense sense 0 vsense 1",
        "xrcheck rnode 0 0 rppd w=1e-6 l=20e-6 m=1 b=0", "icheck 0 rnode 1u",
        ".option sparse",
        ".control"]
    for side, level, source, bias in (("up", 0, "vbp", vbp), ("dn", supply, "vbn", vbn)):
        lines += [f"alter @vin[dc] = {level}", "op", "let amps = abs(i(vsense))", f"echo modelrow i_{side}_a $&amps",
                  f"noise v(sense) vin dec 10 {low:.6g} {high:.6g}", "setplot previous",
                  "let psd = mean(onoise_spectrum^2)", f"echo modelrow s_{side} $&psd", "destroy all"]
        for end, sign in (("lo", -1), ("hi", 1)):
            lines += [f"alter @{source}[dc] = {bias + sign * BIAS_STEP_V:.6f}", "op", "let amps = abs(i(vsense))",
                      f"echo modelrow i_{side}_{end}_a $&amps", "destroy all"]
        lines += [f"alter @{source}[dc] = {bias:.5f}"]
    lines += ["op", "let ohms = v(rnode) / 1u", "echo modelrow r_check_ohm $&ohms",
              f"noise v(rnode) vin dec 10 {low:.6g} {high:.6g}", "setplot previous",
              "let psd = mean(onoise_spectrum^2)", "echo modelrow s_check $&psd",
              ".endc", ".end", ""]
    return "\n".join(lines)


def vtoi_deck(header, netlist, temp, supply, levels):
    """Response from VCTRL to the V-to-I's resistor node X with PD low, at each VCTRL of levels, one file each."""
    low, high = VTOI_BAND_HZ
    lines = _header("V-to-I response", header, netlist, temp) + [
        f"vdd vdd 0 {supply}", "vpd pd 0 0", "vc vctrl 0 dc 0 ac 1",
        "xvco vdd 0 pd vctrl ckv vco", ".control"]
    for name, level in levels.items():
        lines += [f"alter @vc[dc] = {level:.5f}", f"ac dec {VTOI_PER_DECADE} {low:.6g} {high:.6g}",
                  "let gain = mag(v(xvco.x))", f"wrdata vtoi_{name}.txt gain", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def shared_noise_deck(header, netlist, temp, supply, vctrl, gain_p, gain_n):
    """Relative frequency noise from the vco's V-to-I and bias lines, VCTRL held by an ideal source.

    Half of each line's relative current change is weighed in, one for the rising and one for the
    falling edges, and the sum is taken in the deck so that the two lines' correlation is kept."""
    low, high = SHARED_BAND_HZ
    return "\n".join(_header("vco shared noise", header, netlist, temp) + [
        f"vdd vdd 0 {supply}", "vpd pd 0 0", f"vc vctrl 0 dc {vctrl:.5f} ac 1",
        "xvco vdd 0 pd vctrl ckv vco",
        f"eyp yp 0 xvco.vbp 0 {0.5 * gain_p:.6g}", f"eyn y yp xvco.vbn 0 {0.5 * gain_n:.6g}",
        ".option sparse",
        ".control",
        f"noise v(y) vc dec {SHARED_PER_DECADE} {low:.6g} {high:.6g}", "setplot previous",
        "wrdata shared.txt onoise_spectrum",
        ".endc", ".end", ""])


# SIMULATION

def rows(text, names):
    """{name: value} of the modelrow lines that the deck echoes; every name must come out as a finite number."""
    found = {}
    for name, value in ROW.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise ModelError(f"garbled row: modelrow {name} {value}") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ModelError("the run gave no value for " + ", ".join(missing))
    return found


def simulate(folder, name, text, temp, names):
    try:
        return rows(run(folder, name, text, temp), names)
    except TrimError as error:
        raise ModelError(f"{name}: {error}") from None


def read_raw(path):
    try:
        return rawfile.read(path)
    except rawfile.RawError as error:
        raise ModelError(str(error)) from None


def measure_table(folder, header, netlist, temp, supply):
    levels = table_levels(supply)
    try:
        run(folder, "table", sweep_deck(header, netlist, temp, supply, levels, "table"), temp)
        vectors = read_raw(Path(folder, "table.raw"))
        frequencies = step_frequencies(vectors["time"], vectors["v(ckv)"], supply, levels)
    except (TrimError, KeyError) as error:
        raise ModelError(f"tuning table: {error}") from None
    return tuning_table(levels, frequencies)


def measure_wake(folder, header, netlist, temp, supply, code, vout):
    """({side: profile}, time after PD falls from which both currents stay within WAKE_SHARE of final)."""
    profiles, settled = {}, []
    for side in ("up", "dn"):
        simulate(folder, f"wake_{side}", wake_deck(header, netlist, temp, supply, code, vout, side), temp, ())
        vectors = read_raw(Path(folder, f"wake_{side}.raw"))
        try:
            time, pd, current = (vectors[name] for name in ("time", "v(pd)", "i(vout)"))
        except KeyError as missing:
            raise ModelError(f"the wake-up run wrote no vector {missing}") from None
        falling = np.nonzero((pd[:-1] >= supply / 2) & (pd[1:] < supply / 2))[0]
        if falling.size == 0:
            raise ModelError("PD never falls in the wake-up run")
        k = falling[0]
        start = float(time[k] + (pd[k] - supply / 2) / (pd[k] - pd[k + 1]) * (time[k + 1] - time[k]))
        final = float(np.mean(current[time >= time[-1] - FINAL_SPAN_S]))
        profiles[side] = wake_profile(time, current, start, final)
        settled.append(settled_after(time, current, start, final, WAKE_SHARE))
    return profiles, max(settled)


def measure(folder, header, netlist, temp, supply, code, ratio):
    volts, hertz = measure_table(folder, header, netlist, temp, supply)
    vlock, _ = lock_point(volts, hertz, ratio * REFERENCE_HZ)
    found = simulate(folder, "pulse", pulse_deck(header, netlist, temp, supply, code, vlock), temp,
                     ("i_up_a", "i_dn_a", "w_up_s", "w_dn_s"))
    found.update(simulate(folder, "pfd", pfd_deck(header, netlist, temp, supply), temp,
                          ("t_reset_up_s", "t_reset_dn_s")))
    low_hz, high_hz, mid_hz = 1e3, 100e6, 1e6
    ac = simulate(folder, "filter", filter_deck(header, netlist, temp, vlock, low_hz, high_hz, mid_hz), temp,
                  ("g_low", "b_low", "g_high", "b_high", "g_mid", "b_mid"))
    found["r_ohm"], found["c1_f"], found["c2_f"] = filter_elements(
        low_hz, complex(ac["g_low"], ac["b_low"]), high_hz, complex(ac["g_high"], ac["b_high"]),
        checks=[(mid_hz, complex(ac["g_mid"], ac["b_mid"]))])
    wake, found["t_wake_s"] = measure_wake(folder, header, netlist, temp, supply, code, vlock)
    poles = measure_poles(folder, header, netlist, temp, supply, volts, hertz, sorted(set(RATIOS) | {ratio}))
    found["vtoi_pole_hz"] = poles[ratio]
    return found, volts, hertz, (wake["up"], wake["dn"]), poles


def measure_poles(folder, header, netlist, temp, supply, volts, hertz, ratios):
    """{N: the V-to-I's -3 dB frequency at the lock voltage of N}."""
    levels = {f"n{each}": lock_point(volts, hertz, each * REFERENCE_HZ)[0] for each in ratios}
    for name in levels:
        Path(folder, f"vtoi_{name}.txt").unlink(missing_ok=True)
    simulate(folder, "vtoi", vtoi_deck(header, netlist, temp, supply, levels), temp, ())
    poles = {}
    for each in ratios:
        try:
            poles[each] = pole_frequency(*read_columns(Path(folder, f"vtoi_n{each}.txt")))
        except ModelError as error:
            raise ModelError(f"V-to-I at N {each}: {error}") from None
    return poles


def jitter(folder, header, netlist, temp, supply, vlock, ratio, low_hz):
    """(stage part, shared part, stage noise rows, relative gains of the PMOS and NMOS currents), jitter in s."""
    lines = simulate(folder, "bias", bias_deck(header, netlist, temp, supply, vlock), temp, ("vbp_v", "vbn_v"))
    noise = simulate(folder, "noise", noise_deck(header, netlist, temp, supply, lines["vbp_v"], lines["vbn_v"]), temp,
                     ("i_up_a", "s_up", "i_dn_a", "s_dn", "r_check_ohm", "s_check",
                      "i_up_lo_a", "i_up_hi_a", "i_dn_lo_a", "i_dn_hi_a"))
    thermal = 4 * BOLTZMANN * (temp + 273.15) * noise["r_check_ohm"]
    if not 0.5 < noise["s_check"] / thermal < 2:
        raise ModelError(f"the rppd check reads {noise['s_check']:.3g} V^2/Hz against 4kTR = {thermal:.3g}; "
                         "the noise analysis does not see the kit's resistor noise")
    period = 1 / (ratio * REFERENCE_HZ)
    stage = period_jitter(period, noise["s_up"], noise["i_up_a"], noise["s_dn"], noise["i_dn_a"])

    # A PMOS current must fall as its gate rises and an NMOS current rise, else the weights are swapped.
    gain_p = relative_gain(noise["i_up_lo_a"], noise["i_up_hi_a"], noise["i_up_a"], BIAS_STEP_V)
    gain_n = relative_gain(noise["i_dn_lo_a"], noise["i_dn_hi_a"], noise["i_dn_a"], BIAS_STEP_V)
    if not (gain_p < 0 < gain_n):
        raise ModelError(f"the stage current moves by {gain_p:.3g} /V with VBP and {gain_n:.3g} /V with VBN; "
                         "it must fall with VBP and rise with VBN")
    Path(folder, "shared.txt").unlink(missing_ok=True)
    simulate(folder, "shared", shared_noise_deck(header, netlist, temp, supply, vlock, gain_p, gain_n), temp, ())
    hz, density = read_columns(Path(folder, "shared.txt"))
    shared = shared_jitter(period, hz, density ** 2, low_hz)
    return stage, shared, noise, (gain_p, gain_n)


def compile_model(folder):
    target = Path(folder, "model.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(target), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")
    return target


def run_model(vvp, params, edges, ratio, stop_s=STOP_S, extra=()):
    """Edge times of the vco in one model run; a run that stops with an error raises."""
    Path(edges).unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", f"+edges={edges}", f"+n={ratio}",
                           f"+stop_us={stop_s * 1e6:.6g}", f"+step_ps={STEP_S * 1e12:.6g}", *extra],
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?im)^(FATAL|ERROR)", log):
        raise ModelError(f"the model stopped: {log.strip()[-400:]}")
    try:
        found = np.loadtxt(edges, ndmin=1)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the model's edges: {error}") from None
    if found.size < 2:
        raise ModelError("the model wrote fewer than two vco edges")
    return found


def whole(name, text):
    value = float(text)
    if value != int(value):
        raise ModelError(f"{name} = {text} is not a whole number")
    return int(value)


def main():
    try:
        header, netlist, folder, supply, temp, code = (os.environ[name] for name in (
            "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_TRIM"))
    except KeyError as missing:
        print(f"model: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    try:
        supply, temp, code = float(supply), float(temp), whole("SIGNOFF_TRIM", code)
        ratio = whole("SIGNOFF_N", os.environ.get("SIGNOFF_N", str(RATIOS[0])))
        found, volts, hertz, wake, poles = measure(folder, header, netlist, temp, supply, code, ratio)
        params = Path(folder, "model_params.txt")
        params.write_text(parameter_text(found, volts, hertz, wake))
        vvp = compile_model(folder)

        margins, plain, crossings = {}, {}, {}
        icp = (found["i_up_a"] + found["i_dn_a"]) / 2
        elements = (found["r_ohm"], found["c1_f"], found["c2_f"])
        for each in sorted(poles):
            vlock, kvco = lock_point(volts, hertz, each * REFERENCE_HZ)
            margins[each], crossings[each] = margin.phase_margin(icp, kvco, each, *elements, poles[each])
            plain[each], fc = margin.phase_margin_without_pole(icp, kvco, each, *elements)
            print(f"At N {each}, lock at {vlock:.3f} V, Kvco {kvco / 1e6:.1f} MHz/V, V-to-I pole "
                  f"{poles[each] / 1e6:.2f} MHz, crossover {crossings[each] / 1e6:.3f} MHz "
                  f"({fc / 1e6:.3f} MHz without the pole)")

        edges = run_model(vvp, params, Path(folder, f"edges_n{ratio}.txt"), ratio)
        # A loop with too little margin may never settle; its margin is still the figure to judge.
        try:
            settle_us = settling_time(edges, ratio, PD_FALL_S) * 1e6
        except SettleError as error:
            print(f"At N {ratio}, t_settle_us not measured: {error}")
            settle_us = None

        vlock, _ = lock_point(volts, hertz, ratio * REFERENCE_HZ)
        stage_s, shared_s, noise, gains = jitter(folder, header, netlist, temp, supply, vlock, ratio, crossings[ratio])
    except (ModelError, SettleError, margin.MarginError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("parameters: " + ", ".join(f"{name} {value:.4g}" for name, value in found.items()))
    print("pump wake-up, share of the final current every {:g} ns after PD falls: up {}, down {}".format(
        WAKE_BIN_S * 1e9, " ".join(f"{x:.2f}" for x in wake[0][:40]), " ".join(f"{x:.2f}" for x in wake[1][:40])))
    print("tuning table: " + ", ".join(f"{v:.2f} V {f / 1e6:.1f} MHz" for v, f in zip(volts, hertz)))
    print(f"estimate only: jitter_stage_ps scales the vco_stage .noise to a period (stage current "
          f"{noise['i_up_a'] * 1e6:.1f} and {noise['i_dn_a'] * 1e6:.1f} uA); ngspice's devices are silent in transient")
    print(f"estimate only: jitter_shared_ps integrates the .noise of the V-to-I and the bias lines VBP and VBN "
          f"from the crossover ({crossings[ratio] / 1e6:.3f} MHz) to {SHARED_BAND_HZ[1]:g} Hz, weighed by the "
          f"stage current's {gains[0]:.2f} /V on VBP and {gains[1]:.2f} /V on VBN; the filter's resistor noise "
          f"on VCTRL is not counted; jitter_ps adds the two parts in quadrature")
    if settle_us is not None:
        print(f"t_settle_us = {settle_us:.4f}")
    print(f"pm_deg = {margins[ratio]:.4f}")
    print(f"pm_no_vtoi_deg = {plain[ratio]:.4f}")
    print(f"vtoi_pole_mhz = {poles[ratio] / 1e6:.4f}")
    print(f"jitter_stage_ps = {stage_s * 1e12:.4f}")
    print(f"jitter_shared_ps = {shared_s * 1e12:.4f}")
    print(f"jitter_ps = {math.hypot(stage_s, shared_s) * 1e12:.4f}")
    print(f"t_wake_us = {found['t_wake_s'] * 1e6:.4f}")
    for each in sorted(margins):
        if each != ratio:
            print(f"pm_n{each}_deg = {margins[each]:.4f}")
            print(f"pm_no_vtoi_n{each}_deg = {plain[each]:.4f}")
            print(f"vtoi_pole_n{each}_mhz = {poles[each] / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
