"""Refuse a run whose core cells are schematics where the row needs the extracted core."""

import argparse
import os
import re
import sys
from pathlib import Path


class CoreError(ValueError):
    pass


def extracted_cells(netlist_text):
    """Names of the subcircuits that the netlist gives as extractions, Magic's own or the project's reduction of it."""
    pattern = r"(?m)^\* (\S+), extracted by (?:Magic|the project)\s*\n(?:\*[^\n]*\n)*\.subckt \1\b"
    return {match[1].lower() for match in re.finditer(pattern, netlist_text, re.I)}


def require(netlist_text, cells):
    missing = [cell for cell in cells if cell.lower() not in extracted_cells(netlist_text)]
    if missing:
        raise CoreError(f"{', '.join(missing)} simulated from the schematic; this run needs the extracted core")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--when-n", type=float, help="only for runs at this division ratio")
    args = parser.parse_args(argv)
    if args.when_n is not None:
        ratio = os.environ.get("SIGNOFF_N")
        if ratio is None:
            raise CoreError("SIGNOFF_N is not set")
        if float(ratio) != args.when_n:
            return
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise CoreError(f"no netlist to read (SIGNOFF_NETLIST = {netlist!r})")
    require(Path(netlist).read_text(errors="replace"), args.cells)


if __name__ == "__main__":
    try:
        main()
    except CoreError as error:
        sys.exit(f"extracted: {error}")
