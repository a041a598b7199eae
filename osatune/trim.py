import math
import os
import re
import subprocess
import sys
from pathlib import Path

TARGET_A = 20e-6
CODES = range(8)
MID_CODE = 4
SUPPLIES = (1.08, 1.20, 1.32)
NOMINAL_SUPPLY = 1.20
EDGE_V = 0.30
PICK_TEMP = 27
DRIFT_TEMPS = (-40, 85)
MODES = ("up", "dn")

ROW = re.compile(r"^trimrow\s+(.*)$", re.M)
TEMP_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                        r"undefined parameter|unable to open|no such command|too (few|many) parameters for subcircuit",
                        re.I | re.M)


class TrimError(ValueError):
    pass


def window(supply):
    return (EDGE_V, round(supply / 2, 3), round(supply - EDGE_V, 3))


def key(code, supply, level, mode):
    return (int(code), round(float(supply), 3), round(float(level), 3), mode)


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


def mean_current(table, code, supply=NOMINAL_SUPPLY, level=None):
    level = supply / 2 if level is None else level
    return (current(table, code, supply, level, "up") + current(table, code, supply, level, "dn")) / 2


# FIGURES

def pick_code(table, target=TARGET_A):
    """The code whose mean of up and down current at 1.2 V and mid window lies nearest the target."""
    distance = {code: abs(mean_current(table, code) - target) for code in CODES}
    return min(CODES, key=lambda code: (distance[code], code))


def worst_error_pct(table, code, target=TARGET_A):
    """Worst |error| in % of the up and of the down current over every supply and the window."""
    errors = [abs(current(table, code, supply, level, mode) / target - 1) * 100
              for supply in SUPPLIES for level in window(supply) for mode in MODES]
    return max(errors)


def drift_pct(cold, warm, hot, code):
    """Change of the mean current from the cold to the hot table, in % of its value in the warm one."""
    reference = mean_current(warm, code)
    if reference <= 0:
        raise TrimError(f"the current at code {code} is not positive ({reference:g} A)")
    return (mean_current(hot, code) - mean_current(cold, code)) / reference * 100


def figures(warm, cold, hot):
    code = pick_code(warm)
    return {
        "err_pct": worst_error_pct(warm, code),
        "untrimmed_err_pct": worst_error_pct(warm, MID_CODE),
        "drift_pct": drift_pct(cold, warm, hot, code),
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


def deck(header, netlist, temp, full, reference):
    lines = [f"* trim table at {temp} C", f".include {header}", f".include {netlist}", f".temp {temp}",
             ".param supply=1.2 level=0.6 t0=0 t1=0 t2=0 upb=0 dn=0",
             "vsup vdd 0 {supply}", "vpd pd 0 0", *reference,
             "xtrim vdd 0 pd iref trim0 trim1 trim2 icp itrim",
             "vt0 trim0 0 {t0*supply}", "vt1 trim1 0 {t1*supply}", "vt2 trim2 0 {t2*supply}",
             "xcp vdd 0 pd up upb dn dnb icp out cp",
             "vupb upb 0 {upb*supply}", "vup up 0 {(1-upb)*supply}",
             "vdn dn 0 {dn*supply}", "vdnb dnb 0 {(1-dn)*supply}",
             "vout out 0 {level}", ".control"]
    supplies = SUPPLIES if full else (NOMINAL_SUPPLY,)
    for code in CODES:
        bits = [(code >> bit) & 1 for bit in range(3)]
        for supply in supplies:
            for level in (window(supply) if full else (supply / 2,)):
                for mode in MODES:
                    # The up source delivers into vout, so its current reads positive, and the down one negative.
                    sign = "" if mode == "up" else "-"
                    lines += [f"alterparam t0={bits[0]}", f"alterparam t1={bits[1]}", f"alterparam t2={bits[2]}",
                              f"alterparam supply={supply}", f"alterparam level={level:.3f}",
                              f"alterparam upb={0 if mode == 'up' else 1}", f"alterparam dn={0 if mode == 'up' else 1}",
                              "reset", "op",
                              f"let amps = {sign}i(vout)",
                              f"echo trimrow {code} {supply} {level:.3f} {mode} $&amps"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, name, text, temp):
    path = Path(folder, f"{name}.sp")
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    Path(folder, f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise TrimError(f"ngspice exited with {done.returncode} on {path}")
    check_log(log, temp)
    return parse_rows(log)


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"trim: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    try:
        reference = reference_lines(Path(netlist).read_text())
        warm = simulate(folder, "trim_27", deck(header, netlist, PICK_TEMP, True, reference), PICK_TEMP)
        cold, hot = (simulate(folder, f"trim_{temp}", deck(header, netlist, temp, False, reference), temp)
                     for temp in DRIFT_TEMPS)
        found = figures(warm, cold, hot)
    except (TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
