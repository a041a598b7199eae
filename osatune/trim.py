import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import rawfile
from .settle import SettleError, rising_crossings

TARGET_A = 20e-6
CODES = range(8)
MID_CODE = 4
SUPPLIES = (1.08, 1.20, 1.32)
NOMINAL_SUPPLY = 1.20
EDGE_V = 0.30
PICK_TEMP = 27
DRIFT_TEMPS = (-40, 85)
MODES = ("up", "dn")

# Lock voltages: VCTRL where the vco runs at 200 and 300 MHz, and at 250 MHz, the mid lock voltage
LOCK_HZ = (200e6, 250e6, 300e6)
MID_HZ = 250e6
SWEEP_START_V = 0.20
SWEEP_STEP_V = 0.10
HOLD_S = 80e-9
SETTLE_S = 30e-9

ROW = re.compile(r"^trimrow\s+(.*)$", re.M)
TEMP_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                        r"undefined parameter|unable to open|no such command|too (few|many) parameters for subcircuit",
                        re.I | re.M)


class TrimError(ValueError):
    pass


def window(supply):
    return (EDGE_V, round(supply - EDGE_V, 3))


def key(code, supply, level, mode):
    return (int(code), round(float(supply), 3), round(float(level), 3), mode)


# LOCK VOLTAGES

def sweep_levels(supply):
    """VCTRL steps of the frequency sweep in time order, from the top of the control window down to
    SWEEP_START_V on a grid of SWEEP_STEP_V.

    The sweep runs downwards because the vco's V-to-I settles fast on a falling VCTRL and slowly
    on a rising one at the bottom of the window. Every lock voltage lies inside the window (the vco
    rows hold 330 MHz or more at its top), so no step above it is needed."""
    top = round(supply - EDGE_V, 3)
    count = int(math.floor((top - SWEEP_STEP_V / 2 - SWEEP_START_V) / SWEEP_STEP_V + 1e-9)) + 1
    return [top] + [round(SWEEP_START_V + SWEEP_STEP_V * k, 3) for k in reversed(range(count))]


def step_frequencies(time, clock, supply, levels, hold=HOLD_S, settle=SETTLE_S):
    """Mean frequency of the clock in each hold of the staircase, after its settling time.

    A hold with fewer than three edges reads 0 Hz: the ring is slower than the hold can count, or stopped."""
    try:
        edges = rising_crossings(time, clock, supply / 2)
    except SettleError as error:
        raise TrimError(f"frequency sweep at {supply} V: {error}") from None
    if time[-1] < len(levels) * hold * 0.999:
        raise TrimError(f"frequency sweep at {supply} V ends at {time[-1]:g} s, before its last step")
    found = []
    for k in range(len(levels)):
        inside = edges[(edges >= k * hold + settle) & (edges <= (k + 1) * hold)]
        found.append((inside.size - 1) / (inside[-1] - inside[0]) if inside.size >= 3 else 0.0)
    return found


def lock_voltage(levels, frequencies, target):
    """VCTRL at which the frequency crosses target, by linear interpolation between the sweep steps.

    The curve must rise through the target exactly once; a flat or falling step or a target out of reach is an error."""
    levels, frequencies = np.asarray(levels, float), np.asarray(frequencies, float)
    if levels.size != frequencies.size or levels.size < 2:
        raise TrimError("the sweep needs two steps or more, each with a frequency")
    order = np.argsort(levels)
    levels, frequencies = levels[order], frequencies[order]
    below = frequencies < target
    crossings = np.nonzero(below[:-1] & ~below[1:])[0]
    if crossings.size == 0:
        raise TrimError(f"the vco does not cross {target / 1e6:g} MHz between {levels[0]} and {levels[-1]} V")
    if crossings.size > 1:
        raise TrimError(f"the vco crosses {target / 1e6:g} MHz {crossings.size} times: "
                        f"{np.round(frequencies / 1e6, 1).tolist()} MHz")
    k = crossings[0]
    share = (target - frequencies[k]) / (frequencies[k + 1] - frequencies[k])
    return float(levels[k] + share * (levels[k + 1] - levels[k]))


def lock_levels(sweeps):
    """{supply: (VCTRL at each of LOCK_HZ)} from {supply: (levels, frequencies)}."""
    return {supply: tuple(round(lock_voltage(levels, found, target), 3) for target in LOCK_HZ)
            for supply, (levels, found) in sweeps.items()}


# TABLE PARSING

def parse_rows(text):
    """{(code, supply, level, mode): amps} from the trimrow lines that the deck echoes."""
    table = {}
    for fields in ROW.findall(text):
        words = fields.split()
        if len(words) != 5 or words[3] not in MODES:
            raise TrimError(f"garbled row: trimrow {fields.strip()}")
        try:
            code, supply, level, amps = int(words[0]), float(words[1]), float(words[2]), float(words[4])
        except ValueError:
            raise TrimError(f"garbled row: trimrow {fields.strip()}") from None
        if not all(map(math.isfinite, (supply, level, amps))):
            raise TrimError(f"row without a finite value: trimrow {fields.strip()}")
        where = key(code, supply, level, words[3])
        if where in table:
            raise TrimError(f"row given twice: {where}")
        table[where] = amps
    if not table:
        raise TrimError("no trimrow lines in the simulation output")
    return table


def current(table, code, supply, level, mode):
    try:
        return table[key(code, supply, level, mode)]
    except KeyError:
        raise TrimError(f"missing current: code {code}, {supply} V, OUT at {level} V, {mode}") from None


def mean_current(table, code, level, supply=NOMINAL_SUPPLY):
    return (current(table, code, supply, level, "up") + current(table, code, supply, level, "dn")) / 2


# FIGURES

def pick_code(table, level, target=TARGET_A):
    """The code whose mean of up and down current at 1.2 V and the mid lock voltage lies nearest the target."""
    distance = {code: abs(mean_current(table, code, level) - target) for code in CODES}
    return min(CODES, key=lambda code: (distance[code], code))


def worst_error_pct(table, code, levels, target=TARGET_A):
    """Worst |error| in % of the up and of the down current over {supply: levels}."""
    errors = [abs(current(table, code, supply, level, mode) / target - 1) * 100
              for supply, some in levels.items() for level in some for mode in MODES]
    if not errors:
        raise TrimError("no supply or level to judge the error over")
    return max(errors)


def drift_pct(cold, warm, hot, code, level):
    """Change of the mean current from the cold to the hot table, in % of its value in the warm one."""
    reference = mean_current(warm, code, level)
    if reference <= 0:
        raise TrimError(f"the current at code {code} is not positive ({reference:g} A)")
    return (mean_current(hot, code, level) - mean_current(cold, code, level)) / reference * 100


def figures(warm, cold, hot, locks):
    mid = locks[NOMINAL_SUPPLY][LOCK_HZ.index(MID_HZ)]
    code = pick_code(warm, mid)
    edges = {supply: window(supply) for supply in locks}
    return {
        "err_pct": worst_error_pct(warm, code, locks),
        "err_window_pct": worst_error_pct(warm, code, edges),
        "untrimmed_err_pct": worst_error_pct(warm, MID_CODE, locks),
        "drift_pct": drift_pct(cold, warm, hot, code, mid),
        "v_lock_mid_v": mid,
        "code": code,
    }


# SIMULATION

def check_log(text, temp):
    """Raise unless ngspice ran clean, and every analysis at the temperature asked for."""
    found = ERROR_LINE.search(text)
    if found:
        line = text[found.start():].split("\n", 1)[0]
        raise TrimError(f"ngspice reported an error: {line.strip()[:200]}")
    temps = {float(value) for value in TEMP_LINE.findall(text)}
    if temps != {float(temp)}:
        raise TrimError(f"analyses ran at {sorted(temps)} C, not at {temp} C")


def reference_lines(netlist_text):
    if re.search(r"(?im)^\.subckt\s+bias\s", netlist_text):
        return ["xbias vdd 0 pd iref bias"]
    raise TrimError("the netlist has no bias subcircuit; list bias in the bench's cells")


def sweep_deck(header, netlist, temp, supply, levels=None, name=None):
    """The vco on a VCTRL staircase, loaded as in the macro by the clock and divider buffers."""
    levels = sweep_levels(supply) if levels is None else levels
    name = f"sweep_{supply}" if name is None else name
    points = " ".join(f"{k * HOLD_S:.7g} {level} {(k + 1) * HOLD_S - 0.1e-9:.7g} {level}"
                      for k, level in enumerate(levels))
    return "\n".join([f"* vco sweep at {temp} C and {supply} V", f".include {header}", f".include {netlist}",
                      f".temp {temp}", f"vsup vdd 0 {supply}", "vpd pd 0 0", f"vctl vctrl 0 pwl({points})",
                      "xvco vdd 0 pd vctrl ckv vco",
                      "xdrive ckouta ckv vdd 0 sg13g2_buf_2", "xckbuf ckd ckv vdd 0 sg13g2_buf_2",
                      "cdrive ckouta 0 20f", "cckbuf ckd 0 10f",
                      ".option method=gear reltol=1e-4", ".control", "set filetype=binary",
                      f"tran 10p {len(levels) * HOLD_S:.4g} 0 50p", f"write {name}.raw v(ckv) v(vctrl)",
                      ".endc", ".end", ""])


def table_deck(header, netlist, temp, levels, reference):
    """Every code, supply, level and side at an operating point of its own.

    The sources are changed with alter, which keeps the parsed circuit, because a reset per row cost
    more than the operating point itself."""
    lines = [f"* trim table at {temp} C", f".include {header}", f".include {netlist}", f".temp {temp}",
             f"vsup vdd 0 {NOMINAL_SUPPLY}", "vpd pd 0 0", *reference,
             "xtrim vdd 0 pd iref trim0 trim1 trim2 icp itrim",
             "vt0 trim0 0 0", "vt1 trim1 0 0", "vt2 trim2 0 0",
             "xcp vdd 0 pd up upb dn dnb icp out cp",
             "vupb upb 0 0", f"vup up 0 {NOMINAL_SUPPLY}", "vdn dn 0 0", f"vdnb dnb 0 {NOMINAL_SUPPLY}",
             "vout out 0 0.6", ".control"]
    for code in CODES:
        bits = [(code >> bit) & 1 for bit in range(3)]
        for supply, some in levels.items():
            for level in some:
                for mode in MODES:
                    # The up source delivers into vout, so its current reads positive, and the down one negative.
                    sign = "" if mode == "up" else "-"
                    upb, dn = (0, 0) if mode == "up" else (1, 1)
                    values = {"vsup": supply, "vt0": bits[0] * supply, "vt1": bits[1] * supply,
                              "vt2": bits[2] * supply, "vupb": upb * supply, "vup": (1 - upb) * supply,
                              "vdn": dn * supply, "vdnb": (1 - dn) * supply, "vout": round(level, 3)}
                    lines += [f"alter @{source}[dc] = {value:.6g}" for source, value in values.items()]
                    lines += ["op", f"let amps = {sign}i(vout)", f"echo trimrow {code} {supply} {level:.3f} {mode} $&amps"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, name, text, temp):
    path = Path(folder, f"{name}.sp")
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    Path(folder, f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise TrimError(f"ngspice exited with {done.returncode} on {path}")
    check_log(log, temp)
    return log


def sweep(folder, header, netlist):
    """{supply: (levels, frequencies)} of the vco at 27 C."""
    found = {}
    for supply in SUPPLIES:
        run(folder, f"sweep_{supply}", sweep_deck(header, netlist, PICK_TEMP, supply), PICK_TEMP)
        try:
            vectors = rawfile.read(Path(folder, f"sweep_{supply}.raw"))
        except rawfile.RawError as error:
            raise TrimError(str(error)) from None
        levels = sweep_levels(supply)
        found[supply] = (levels, step_frequencies(vectors["time"], vectors["v(ckv)"], supply, levels))
    return found


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"trim: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    try:
        reference = reference_lines(Path(netlist).read_text())
        locks = lock_levels(sweep(folder, header, netlist))
        judged = {supply: locks[supply] + window(supply) for supply in SUPPLIES}
        warm = parse_rows(run(folder, "trim_27", table_deck(header, netlist, PICK_TEMP, judged, reference), PICK_TEMP))
        mid = {NOMINAL_SUPPLY: (locks[NOMINAL_SUPPLY][LOCK_HZ.index(MID_HZ)],)}
        cold, hot = (parse_rows(run(folder, f"trim_{temp}", table_deck(header, netlist, temp, mid, reference), temp))
                     for temp in DRIFT_TEMPS)
        found = figures(warm, cold, hot, locks)
    except (TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for supply in SUPPLIES:
        print("lock voltages at {} V: {}".format(supply, ", ".join(f"{level:.3f} V" for level in locks[supply])))
    for name, value in found.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
