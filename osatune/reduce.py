"""Merge the parallel fingers of a Magic extraction and drop its shorted dummies, for simulation."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
JUNCTION = ("as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}


class ReduceError(ValueError):
    pass


def number(text):
    """Value of a SPICE number such as 0.95p or 5u."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", text.strip().lower())
    if not match:
        raise ReduceError(f"not a number: {text!r}")
    return float(match[1]) * SCALE[match[2]]


def parse_mos(line):
    """Name, terminals (d, g, s, b), model and parameters of one MOS instance line."""
    words = line.split()
    if len(words) < 6 or any("=" in word for word in words[:6]) or words[5] not in MOS_MODELS:
        raise ReduceError(f"a MOS line needs a name, four terminals and a model: {line!r}")
    params = {}
    for word in words[6:]:
        if word.count("=") != 1:
            raise ReduceError(f"not a parameter: {word!r} in {line!r}")
        key, value = word.split("=")
        params[key.lower()] = value
    return words[0], words[1:5], words[5], params


def reduce_text(text):
    """The netlist with each group of parallel equal devices as one instance of m fingers.

    Devices are parallel when model, gate, bulk, the unordered pair of drain and source, and every parameter
    but the junction areas and perimeters agree. A device whose four terminals are one net carries no current
    and loads no other net, so it is dropped. Junction areas and perimeters are averaged over the fingers,
    taken drain for drain, so that the sum over the group stays that of the extraction."""
    out, groups, order = [], {}, []
    inside = False
    for number_line, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise ReduceError(f"line {number_line}: a subcircuit inside a subcircuit")
            inside = True
            out.append(line)
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise ReduceError(f"line {number_line}: .ends without .subckt")
            for key in order:
                out.append(merged_line(groups[key]))
            groups, order = {}, []
            inside = False
            out.append(line)
            continue
        if stripped.startswith("+"):
            raise ReduceError(f"line {number_line}: continuation lines are not read")
        words = stripped.split()
        if inside and words and words[0][0] in "xX" and any(word in MOS_MODELS for word in words):
            name, (drain, gate, source, bulk), model, params = parse_mos(stripped)
            if drain == gate == source == bulk:
                continue
            if "m" in params and number(params["m"]) != 1:
                raise ReduceError(f"line {number_line}: {name} already has m = {params['m']}")
            rest = tuple(sorted((key, value) for key, value in params.items() if key not in JUNCTION + ("m",)))
            key = (model, gate, bulk, frozenset((drain, source)), rest)
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((name, drain, gate, source, bulk, model, params))
            continue
        out.append(line)
    if inside:
        raise ReduceError("the last subcircuit has no .ends")
    return "\n".join(out) + "\n"


def merged_line(group):
    name, drain, gate, source, bulk, model, params = group[0]
    sums = dict.fromkeys(JUNCTION, 0.0)
    for _, finger_drain, _, _, _, _, finger in group:
        same = finger_drain == drain
        sums["ad"] += number(finger.get("ad" if same else "as", "0"))
        sums["as"] += number(finger.get("as" if same else "ad", "0"))
        sums["pd"] += number(finger.get("pd" if same else "ps", "0"))
        sums["ps"] += number(finger.get("ps" if same else "pd", "0"))
    fields = [name, drain, gate, source, bulk, model]
    fields += [f"{key}={value}" for key, value in params.items() if key not in JUNCTION]
    fields += [f"{key}={sums[key] / len(group):.9g}" for key in JUNCTION]
    if len(group) > 1:
        fields.append(f"m={len(group)}")
    return " ".join(fields)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    source = Path(args.source)
    if not source.is_file():
        raise ReduceError(f"no extraction at {source}")
    text = source.read_text()
    if ".subckt" not in text.lower():
        raise ReduceError(f"{source} holds no subcircuit")
    lines = reduce_text(text).splitlines(keepends=True)
    # keep Magic's title line first, so that a run can still tell the extraction from the schematic
    head = [lines.pop(0)] if lines and lines[0].startswith("*") else []
    note = "* parallel fingers merged and shorted dummies dropped by osatune/reduce.py\n"
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("".join(head) + note + "".join(lines))


if __name__ == "__main__":
    try:
        main()
    except ReduceError as error:
        sys.exit(f"reduce: {error}")
