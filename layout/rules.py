import argparse
import math
import sys

import klayout.db as db

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# RULES
LU_B_UM = 20.0
DISK_VERTICES = 64

# name, layer, width above, parallel run above, least space (um)
WIDE_SPACING = [
    ("m1_e", METAL1, 0.3, 1.0, 0.22),
    ("m1_f", METAL1, 10.0, 10.0, 0.6),
    ("m2_e", METAL2, 0.39, 1.0, 0.24),
    ("m2_f", METAL2, 10.0, 10.0, 0.6),
    ("m3_e", METAL3, 0.39, 1.0, 0.24),
    ("m3_f", METAL3, 10.0, 10.0, 0.6),
    ("m4_e", METAL4, 0.39, 1.0, 0.24),
    ("m4_f", METAL4, 10.0, 10.0, 0.6),
    ("m5_e", METAL5, 0.39, 1.0, 0.24),
    ("m5_f", METAL5, 10.0, 10.0, 0.6),
    ("tm2_br", TOPMETAL2, 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"{path}: can't read the layout ({error})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise RuleError(f"{path}: give the cell, the top cells are {names}")
        cell = tops[0]
    if cell.bbox().empty():
        raise RuleError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def dbu(layout, microns):
    return int(round(microns / layout.dbu))


# LATCH-UP
def disk(radius):
    # Vertices on the circle, so the sum never reaches past the radius.
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / DISK_VERTICES)),
                 round(radius * math.sin(2 * math.pi * k / DISK_VERTICES)))
        for k in range(DISK_VERTICES)
    ]
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    if ties.is_empty():
        return nplus.dup()
    reach = ties.minkowski_sum(disk(radius)) if radius > 0 else ties
    return nplus - reach


def latchup(layout, cell):
    activ = region(layout, cell, ACTIV)
    pwell = db.Region(cell.bbox()) - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    pplus = activ & region(layout, cell, PSD)
    nplus = (activ - region(layout, cell, PSD) - region(layout, cell, NSD_BLOCK)) & pwell
    ties = (pplus & pwell).interacting(region(layout, cell, CONT))
    nplus.merge()

    limit = dbu(layout, LU_B_UM)
    far = uncovered(nplus, ties, limit)
    violations = nplus.interacting(far).count() if not far.is_empty() else 0

    # worst distance by bisection, to 10 nm
    if nplus.is_empty():
        worst = 0.0
    elif ties.is_empty():
        worst = None
    else:
        low, high = 0, dbu(layout, 1.0)
        while not uncovered(nplus, ties, high).is_empty():
            low, high = high, 2 * high
        step = dbu(layout, 0.01)
        while high - low > step:
            middle = (low + high) // 2
            if uncovered(nplus, ties, middle).is_empty():
                high = middle
            else:
                low = middle
        worst = high * layout.dbu
    return violations, worst


# WIDE METAL
def wide_spacing(layout, cell, layer, width, run, space):
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return 0
    half = dbu(layout, width / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0
    pairs = metal.separation_check(wide, dbu(layout, space), False, db.Metrics.Euclidian,
                                   None, dbu(layout, run) + 1, None)
    return pairs.count()


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    figures = {}
    lu_b, worst = latchup(layout, cell)
    figures["lu_b"] = lu_b
    for name, layer, width, run, space in WIDE_SPACING:
        figures[name] = wide_spacing(layout, cell, layer, width, run, space)
    figures["violations"] = sum(figures.values())
    figures["lu_b_worst_um"] = worst
    return cell.name, figures


def netlist_cells(path):
    try:
        with open(path) as netlist:
            lines = netlist.read().splitlines()
    except OSError as error:
        raise RuleError(f"{path}: can't read the netlist ({error.strerror})") from None
    cells = [line.split()[1] for line in lines if line.lower().startswith(".subckt ") and len(line.split()) > 1]
    if not cells:
        raise RuleError(f"{path}: the netlist holds no subcircuit")
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds", nargs="*")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--netlist", help="check the layout of every subcircuit in this netlist")
    parser.add_argument("--layout", default="build/layout/{cell}.gds", help="layout path for --netlist")
    args = parser.parse_args(argv)

    jobs = [(path, args.cell) for path in args.gds]
    if args.netlist:
        try:
            jobs += [(args.layout.format(cell=cell), cell) for cell in netlist_cells(args.netlist)]
        except RuleError as error:
            print(f"rules.py: {error}", file=sys.stderr)
            return 2
    if not jobs:
        parser.error("give a GDS file or --netlist")

    status = 0
    for path, cell in jobs:
        try:
            name, figures = measure(path, cell)
        except RuleError as error:
            print(f"rules.py: {error}", file=sys.stderr)
            status = 2
            continue
        print(f"* {path} ({name})")
        for key, value in figures.items():
            if key == "lu_b_worst_um":
                if value is None:
                    print("no substrate tie, so no LU.b distance", file=sys.stderr)
                else:
                    print(f"{key} = {value:.2f}")
            else:
                print(f"{key} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
