#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
BUILD = ROOT / "build" / "flow"
MAIN = BUILD / "main"           # the run whose netlist the transistor benches simulate
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
DESIGN = "divider"
PLATFORM = "ihp-sg13g2"
SWEEP_NS = [2.857, 2.5, 2.2, 2.0, 1.8, 1.6, 1.5, 1.4, 1.3, 1.2, 1.1, 1.0]


class ReportError(Exception):
    pass


class FlowError(Exception):
    pass


# TIMING REPORT
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group \S+$")
TABLE_HEADER = re.compile(r"^\s*Required\s+Actual$|^Endpoint\s+Delay\s+Delay\s+Slack$|^-+$")
SLACK_ROW = re.compile(r"^(?P<endpoint>\S.*?)\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)"
                       r"\s+(?P<slack>-?\d+\.\d+) \((?P<state>MET|VIOLATED)\)$")
WORST = re.compile(r"^worst slack (?P<kind>max|min) (?P<slack>-?\d+\.\d+)$")
CLOCK = re.compile(r"^clock (?P<name>\S+) period (?P<period>\d+(\.\d+)?)$")
ANNOTATION = re.compile(r"^Found (?P<count>\d+) (?P<kind>unannotated|partially unannotated) drivers\.$")
DERATE_FLAGS = {"-early", "-late", "-rise", "-fall", "-clock", "-data", "-cell_delay", "-net_delay", "-cell_check"}
ROUNDING = 2e-4  # four digits in the report, so a difference may lose one in the last place


def sections(text):
    found, name = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise ReportError(f"line {number}: section '{name}' appears twice")
            found[name] = []
        elif name is None:
            if line.strip():
                raise ReportError(f"line {number}: cannot parse {line!r}")
        elif line.strip():
            found[name].append((number, line))
    return found


def section(found, name):
    if name not in found:
        raise ReportError(f"section '{name}' not found")
    return found[name]


def parse_slack(lines, check):
    """Worst slack of a setup or hold section, each row checked against its own times."""
    kind = "max" if check == "setup" else "min"
    slacks, worst = [], None
    for number, line in lines:
        row = SLACK_ROW.match(line)
        summary = WORST.match(line)
        if row:
            required, actual, slack = (float(row[key]) for key in ("required", "actual", "slack"))
            margin = required - actual if check == "setup" else actual - required
            if abs(margin - slack) > ROUNDING:
                raise ReportError(f"line {number}: slack {slack} does not follow from {required} and {actual}")
            if (slack < 0 and row["state"] == "MET") or (slack > 0 and row["state"] == "VIOLATED"):
                raise ReportError(f"line {number}: slack {slack} marked {row['state']}")
            slacks.append(slack)
        elif summary and summary["kind"] == kind and worst is None:
            worst = float(summary["slack"])
        elif not (GROUP.match(line) or TABLE_HEADER.match(line)):
            raise ReportError(f"line {number}: cannot parse {line!r}")
    if not slacks:
        raise ReportError(f"no {check} paths")
    if worst is None:
        raise ReportError(f"no worst {check} slack")
    if abs(min(slacks) - worst) > ROUNDING:
        raise ReportError(f"worst {check} slack {worst} differs from its paths ({min(slacks)})")
    return worst


def parse_derate(lines):
    """Smallest derate in percent over early and late, cell and net delays, rise and fall, clock and data."""
    factors = {}
    for number, line in lines:
        words = line.split()
        if words[0] != "set_timing_derate" or len(words) < 3:
            raise ReportError(f"line {number}: cannot parse {line!r}")
        flags = set(words[1:-1])
        try:
            factor = float(words[-1])
        except ValueError:
            raise ReportError(f"line {number}: cannot parse {line!r}") from None
        if not flags <= DERATE_FLAGS or len(flags & {"-early", "-late"}) != 1:
            raise ReportError(f"line {number}: cannot parse {line!r}")
        edge = "early" if "-early" in flags else "late"
        delays = [kind for kind in ("cell_delay", "net_delay") if "-" + kind in flags]
        if not flags & {"-cell_delay", "-net_delay", "-cell_check"}:
            delays = ["cell_delay", "net_delay"]
        transitions = [kind for kind in ("rise", "fall") if "-" + kind in flags] or ["rise", "fall"]
        paths = [kind for kind in ("clock", "data") if "-" + kind in flags] or ["clock", "data"]
        for delay in delays:
            for transition in transitions:
                for path in paths:
                    factors[edge, delay, transition, path] = factor
    percent = []
    for edge in ("early", "late"):
        for delay in ("cell_delay", "net_delay"):
            for transition in ("rise", "fall"):
                for path in ("clock", "data"):
                    factor = factors.get((edge, delay, transition, path), 1.0)
                    percent.append(100 * (1 - factor if edge == "early" else factor - 1))
    return min(percent)


def parse_timing(text):
    found = sections(text)
    result = {"libraries": []}

    for number, line in section(found, "corner"):
        key, _, value = line.partition(" ")
        if key == "corner" and value and "corner" not in result:
            result["corner"] = value
        elif key == "library" and value:
            result["libraries"].append(value)
        else:
            raise ReportError(f"line {number}: cannot parse {line!r}")
    if "corner" not in result or not result["libraries"]:
        raise ReportError("corner or library missing")

    drivers, kind = {}, None
    for number, line in section(found, "parasitics"):
        match = ANNOTATION.match(line)
        if match and match["kind"] not in drivers:
            kind = match["kind"]
            drivers[kind] = (int(match["count"]), [])
        elif kind and line.startswith(" ") and len(line.split()) == 1:
            drivers[kind][1].append(line.strip())
        else:
            raise ReportError(f"line {number}: cannot parse {line!r}")
    if set(drivers) != {"unannotated", "partially unannotated"}:
        raise ReportError("parasitic annotation counts missing")
    if any(count != len(names) for count, names in drivers.values()):
        raise ReportError("parasitic annotation counts differ from the drivers listed")

    # The tree builder's dummy loads drive no net, so they alone may lack parasitics
    unconnected = {line.strip() for _, line in section(found, "unconnected")}
    missing = set(drivers["unannotated"][1]) - unconnected
    if missing or drivers["partially unannotated"][0]:
        raise ReportError(f"drivers without parasitics: {sorted(missing | set(drivers['partially unannotated'][1]))}")

    for number, line in section(found, "checks"):
        raise ReportError(f"line {number}: check_setup reports {line.strip()!r}")

    periods = []
    for number, line in section(found, "clocks"):
        match = CLOCK.match(line)
        if not match:
            raise ReportError(f"line {number}: cannot parse {line!r}")
        periods.append(float(match["period"]))
    if len(periods) != 1:
        raise ReportError(f"{len(periods)} clocks, one expected")
    result["period_ns"] = periods[0]

    derates = section(found, "derate")
    if not derates:
        raise ReportError("no derate read back")
    result["derate_pct"] = parse_derate(derates)

    result["setup_slack_ns"] = parse_slack(section(found, "setup"), "setup")
    result["hold_slack_ns"] = parse_slack(section(found, "hold"), "hold")
    section(found, "end")
    return result


# ROUTE REPORT
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTED = "[INFO DRT-0198] Complete detail routing."


def parse_route_log(text):
    """Violations left by the last detailed-route run in the log."""
    count, final = None, None
    for number, line in enumerate(text.splitlines(), 1):
        if "Number of violations" in line:
            match = VIOLATIONS.match(line.strip())
            if not match:
                raise ReportError(f"line {number}: cannot parse {line!r}")
            count = int(match[1])
        elif line.strip() == ROUTED:
            if count is None:
                raise ReportError(f"line {number}: routing complete with no violation count")
            final = count
    if final is None:
        raise ReportError("detailed routing did not complete")
    return final


def parse_drc_report(text):
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (line[0].isspace() and count):
            raise ReportError(f"line {number}: cannot parse {line!r}")
    return count


def route_violations(log_text, report_text):
    logged, listed = parse_route_log(log_text), parse_drc_report(report_text)
    if logged != listed:
        raise ReportError(f"route log gives {logged} violations, the report lists {listed}")
    return logged


# FIGURES
def read_report(path):
    if not Path(path).is_file():
        raise ReportError(f"{path} is missing")
    return Path(path).read_text(errors="replace")


def combine(corners, violations):
    """The figures of the timed corners, worst first."""
    libraries = {tuple(sorted(corner["libraries"])) for corner in corners}
    periods = {corner["period_ns"] for corner in corners}
    if len(periods) != 1:
        raise ReportError(f"corners timed at different periods: {sorted(periods)}")
    return {
        "setup_slack_ns": min(corner["setup_slack_ns"] for corner in corners),
        "hold_slack_ns": min(corner["hold_slack_ns"] for corner in corners),
        "period_ns": periods.pop(),
        "derate_pct": min(corner["derate_pct"] for corner in corners),
        "corners_timed": len(libraries),
        "route_violations": violations,
    }


def format_figures(figures):
    return "".join(f"{name} = {round(value, 4):g}\n" for name, value in figures.items())


# FLOW
def flow_environment():
    # A make above this script would hand its own flags and variables down to the flow's make
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("MAKE", "MFLAGS"))}
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["TMPDIR"] = "/tmp"
    return environment


def make(work, sdc, targets, log):
    environment = flow_environment()
    makefile = Path(environment["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"{makefile} is missing")
    # The flow's image step starts Qt, which otherwise makes its runtime folder in /tmp
    runtime = work / "runtime"
    runtime.mkdir(mode=0o700, exist_ok=True)
    environment["XDG_RUNTIME_DIR"] = str(runtime)
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"SDC_FILE={sdc}",
               *targets]
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{' '.join(targets)} failed (see {log}):\n" + "\n".join(tail))
    return Path(log).read_text()


def flow_variables(work, sdc, names):
    text = make(work, sdc, [f"print-{name}" for name in names], work / "variables.log")
    found = dict(line.split(": ", 1) for line in text.splitlines() if line.split(":")[0] in names)
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow sets no {', '.join(missing)}")
    return found


def time_corner(work, corner, libraries, sdc):
    results = work / "results" / PLATFORM / DESIGN / "base"
    environment = dict(flow_environment(), TIMING_CORNER=corner, TIMING_LIBERTY=libraries, TIMING_DESIGN=DESIGN,
                       TIMING_NETLIST=str(results / "6_final.v"), TIMING_SPEF=str(results / "6_final.spef"),
                       TIMING_SDC=str(sdc), TIMING_READBACK=str(work / f"timing_{corner}.sdc"),
                       TIMING_PATHS=str(work / f"paths_{corner}.rpt"))
    report, log = work / f"timing_{corner}.rpt", work / f"timing_{corner}.log"
    if not shutil.which("sta"):
        raise FlowError("OpenSTA (sta) is not on PATH")
    with open(report, "w") as output, open(log, "w") as errors:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
                              cwd=work, env=environment, stdout=output, stderr=errors)
    if done.returncode:
        raise FlowError(f"timing at {corner} failed (see {log})")
    return read_report(report)


def measure(work, period=None):
    """Run the flow from scratch in work, time it at every corner and return the figures."""
    work = work.resolve()
    if BUILD.resolve() not in work.parents:
        raise FlowError(f"{work} is not under {BUILD}")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    sdc = SDC
    if period is not None:
        sdc = work / "constraint.sdc"
        text, count = re.subn(r"(?m)^set clk_period .*$", f"set clk_period {period}", SDC.read_text())
        if count != 1:
            raise FlowError(f"{SDC} has no single 'set clk_period' line")
        sdc.write_text(text)

    make(work, sdc, ["finish"], work / "flow.log")

    # The corners and their Liberty are the flow's own, so timing follows config.mk
    variables = flow_variables(work, sdc, ["CORNERS"])
    corners = variables["CORNERS"].split()
    libraries = flow_variables(work, sdc, [f"{corner.upper()}_LIB_FILES" for corner in corners])
    timed = [parse_timing(time_corner(work, corner, libraries[f"{corner.upper()}_LIB_FILES"], sdc))
             for corner in corners]

    route_log = read_report(work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log")
    drc_report = read_report(work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt")
    figures = combine(timed, route_violations(route_log, drc_report))
    if period is not None and abs(figures["period_ns"] - period) > 1e-6:
        raise ReportError(f"timed at {figures['period_ns']} ns in place of {period} ns")
    return figures


# SIMULATED NETLIST
def netlist_path(work):
    return work / "results" / PLATFORM / DESIGN / "base" / "6_final.v"


def same_netlist(netlist, simulated):
    """Fail unless the routed netlist is, line for line, the one that the benches simulate."""
    if not Path(simulated).is_file():
        raise FlowError(f"{simulated} is missing, so no netlist is simulated; run make gates")
    ours = read_report(netlist).splitlines()
    theirs = Path(simulated).read_text(errors="replace").splitlines()
    for number, (line, other) in enumerate(zip(ours, theirs), 1):
        if line != other:
            raise FlowError(f"{netlist} differs from the simulated {simulated} at line {number}: "
                            f"{line.strip()!r} against {other.strip()!r}")
    if len(ours) != len(theirs):
        raise FlowError(f"{netlist} has {len(ours)} lines and the simulated {simulated} {len(theirs)}")


# SWEEP
def closes(figures):
    return figures["setup_slack_ns"] >= 0 and figures["hold_slack_ns"] >= 0 and figures["route_violations"] == 0


def sweep():
    rows, misses = [], 0
    for period in SWEEP_NS:
        try:
            figures = measure(BUILD / "sweep" / f"{period:.3f}", period)
        except (FlowError, ReportError) as error:
            print(f"{period} ns: {error}", file=sys.stderr)
            rows.append(f"| {period:.3f} | {1e3 / period:.0f} | | | | flow failed: {str(error).splitlines()[0]} |")
            misses += 1
        else:
            verdict = "pass" if closes(figures) else "fail"
            misses = 0 if verdict == "pass" else misses + 1
            rows.append(f"| {period:.3f} | {1e3 / period:.0f} | {figures['setup_slack_ns']:.4f} "
                        f"| {figures['hold_slack_ns']:.4f} | {figures['route_violations']} | {verdict} |")
            print(rows[-1], file=sys.stderr)
        # Two misses in a row end the sweep, because shorter periods only get worse
        if misses == 2:
            break
    table = ["| Period (ns) | Frequency (MHz) | Setup slack (ns) | Hold slack (ns) | Route violations | Result |",
             "|---|---|---|---|---|---|", *rows]
    (BUILD / "sweep.md").write_text("\n".join(table) + "\n")
    print("\n".join(table))


def main():
    parser = argparse.ArgumentParser(description="Place and route the divider with the kit's flow and time it.")
    parser.add_argument("--work", type=Path, default=BUILD / "main", help="run folder under build/flow")
    parser.add_argument("--period", type=float, help="clock period in ns in place of the SDC's")
    parser.add_argument("--sweep", action="store_true", help="step the period down and write build/flow/sweep.md")
    args = parser.parse_args()

    try:
        if args.sweep:
            sweep()
            return 0
        work = args.work.resolve()
        figures = measure(work, args.period)
    except (FlowError, ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    (work / "figures.txt").write_text(format_figures(figures))
    sys.stdout.write(format_figures(figures))

    # A second run of the same sources must route the very netlist that the build typed out for
    # the benches, or the gates that are timed are not the gates that are simulated
    if work != MAIN.resolve() and args.period is None:
        try:
            same_netlist(netlist_path(work), netlist_path(MAIN.resolve()))
        except (FlowError, ReportError) as error:
            print(f"flow: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
