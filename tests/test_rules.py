import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


# FIXTURES
def write_gds(path, shapes, top="top", extra_tops=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    for name in extra_tops:
        other = layout.create_cell(name)
        other.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1),
            (CONT, x1 + 0.1, y1 + 0.1, x1 + 0.26, y1 + 0.26)]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def run(*paths, cell=None):
    command = [sys.executable, str(RULES), *map(str, paths)]
    if cell:
        command += ["--cell", cell]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def figures(tmp_path, shapes, name="case.gds"):
    result = run(write_gds(tmp_path / name, shapes))
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            values[key] = float(value)
    return values


# PASSING LAYOUT
def test_clean_layout_passes(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(5, 0, 6, 1) + [
        (METAL1, 0, 10, 0.5, 20), (METAL1, 0.72, 10, 1.0, 20),
        (METAL2, 0, 30, 0.5, 40), (METAL2, 0.74, 30, 1.0, 40),
    ]
    values = figures(tmp_path, shapes)
    assert values["violations"] == 0
    assert values["lu_b"] == 0
    assert values["lu_b_worst_um"] == pytest.approx(5.0, abs=0.02)


# LU.b
def test_far_nplus_breaks_lu_b(tmp_path):
    values = figures(tmp_path, tie(-1, 0, 0, 1) + nplus(24, 0, 25, 1))
    assert values["lu_b"] == 1
    assert values["violations"] == 1


@pytest.mark.parametrize("edge, count", [(19.95, 0), (20.05, 1)])
def test_lu_b_bound(tmp_path, edge, count):
    values = figures(tmp_path, tie(-1, 0, 0, 1) + nplus(edge - 1, 0, edge, 1))
    assert values["lu_b"] == count
    assert values["lu_b_worst_um"] == pytest.approx(edge, abs=0.02)


def test_every_part_of_a_long_nplus_area_counts(tmp_path):
    values = figures(tmp_path, tie(-1, 0, 0, 1) + nplus(1, 0, 30, 1))
    assert values["lu_b"] == 1


@pytest.mark.parametrize("order", ["far_first", "far_last"])
def test_lu_b_worst_is_the_farthest_area(tmp_path, order):
    near = nplus(4, 0, 5, 1)
    far = nplus(14, 0, 15, 1)
    middle = nplus(9, 3, 10, 4)
    areas = far + near + middle if order == "far_first" else near + middle + far
    values = figures(tmp_path, tie(-1, 0, 0, 1) + areas)
    assert values["lu_b"] == 0
    assert values["lu_b_worst_um"] == pytest.approx(15.0, abs=0.02)


@pytest.mark.parametrize("order", ["far_first", "far_last"])
def test_lu_b_counts_only_the_far_area(tmp_path, order):
    near = nplus(4, 0, 5, 1)
    far = nplus(29, 0, 30, 1)
    areas = far + near if order == "far_first" else near + far
    values = figures(tmp_path, tie(-1, 0, 0, 1) + areas)
    assert values["lu_b"] == 1


def test_nplus_in_nwell_is_exempt(tmp_path):
    shapes = tie(-1, 0, 0, 1) + nplus(40, 0, 41, 1) + [(NWELL, 39, -1, 42, 2)]
    assert figures(tmp_path, shapes)["lu_b"] == 0


def test_pplus_without_contact_is_no_tie(tmp_path):
    shapes = [(ACTIV, -1, 0, 0, 1), (PSD, -1.1, -0.1, 0.1, 1.1)] + nplus(4, 0, 5, 1)
    values = figures(tmp_path, shapes)
    assert values["lu_b"] == 1
    assert "lu_b_worst_um" not in values


def test_pplus_area_is_not_nplus(tmp_path):
    shapes = tie(-1, 0, 0, 1) + [(ACTIV, 40, 0, 41, 1), (PSD, 39.9, -0.1, 41.1, 1.1)]
    assert figures(tmp_path, shapes)["lu_b"] == 0


# WIDE METAL SPACING
def pair(layer, width, space, run, length=20.0):
    return [(layer, 0, 0, width, length), (layer, width + space, 0, width + space + 0.3, run)]


@pytest.mark.parametrize("width, space, run, count", [
    (0.31, 0.21, 5.0, 1),
    (0.31, 0.22, 5.0, 0),
    (0.30, 0.21, 5.0, 0),
    (0.31, 0.21, 1.0, 0),
    (0.31, 0.21, 1.01, 1),
])
def test_metal1_wide_spacing(tmp_path, width, space, run, count):
    values = figures(tmp_path, pair(METAL1, width, space, run))
    assert values["m1_e"] == count
    assert values["violations"] == count


@pytest.mark.parametrize("layer, name", [
    (METAL2, "m2_e"), (METAL3, "m3_e"), (METAL4, "m4_e"), (METAL5, "m5_e")])
@pytest.mark.parametrize("width, space, run, count", [
    (0.40, 0.23, 5.0, 1),
    (0.40, 0.24, 5.0, 0),
    (0.39, 0.23, 5.0, 0),
    (0.40, 0.23, 1.0, 0),
    (0.40, 0.23, 1.01, 1),
])
def test_upper_metal_wide_spacing(tmp_path, layer, name, width, space, run, count):
    values = figures(tmp_path, pair(layer, width, space, run))
    assert values[name] == count
    assert values["violations"] == count


@pytest.mark.parametrize("layer, name", [(METAL1, "m1_f"), (METAL2, "m2_f"), (METAL5, "m5_f")])
@pytest.mark.parametrize("width, space, run, count", [
    (10.01, 0.59, 10.01, 1),
    (10.01, 0.60, 10.01, 0),
    (10.00, 0.59, 10.01, 0),
    (10.01, 0.59, 10.00, 0),
])
def test_very_wide_spacing(tmp_path, layer, name, width, space, run, count):
    values = figures(tmp_path, pair(layer, width, space, run, length=30.0))
    assert values[name] == count


@pytest.mark.parametrize("width, space, run, count", [
    (5.01, 4.99, 50.01, 1),
    (5.01, 5.00, 50.01, 0),
    (5.00, 4.99, 50.01, 0),
    (5.01, 4.99, 50.00, 0),
])
def test_topmetal2_wide_spacing(tmp_path, width, space, run, count):
    values = figures(tmp_path, pair(TOPMETAL2, width, space, run, length=80.0))
    assert values["tm2_br"] == count


@pytest.mark.parametrize("order", ["bad_first", "bad_last"])
def test_spacing_counts_only_the_close_pair(tmp_path, order):
    bad = pair(METAL2, 0.5, 0.2, 5.0)
    good = [(layer, x1, y1 + 40, x2, y2 + 40) for layer, x1, y1, x2, y2 in pair(METAL2, 0.5, 0.3, 5.0)]
    shapes = bad + good if order == "bad_first" else good + bad
    values = figures(tmp_path, shapes)
    assert values["m2_e"] == 1
    assert values["violations"] == 1


# BAD INPUT
def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    assert run(path).returncode != 0


def test_truncated_file_fails(tmp_path):
    path = write_gds(tmp_path / "whole.gds", tie(0, 0, 1, 1))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:60])
    assert run(cut).returncode != 0


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / "case.gds", tie(0, 0, 1, 1))
    result = run(path, cell="bias")
    assert result.returncode != 0
    assert "no cell bias" in result.stderr


def test_two_top_cells_need_a_name(tmp_path):
    path = write_gds(tmp_path / "case.gds", tie(0, 0, 1, 1), extra_tops=["spare"])
    assert run(path).returncode != 0
    assert run(path, cell="top").returncode == 0


def test_empty_cell_fails(tmp_path):
    assert run(write_gds(tmp_path / "case.gds", [])).returncode != 0


def test_one_bad_file_fails_the_run(tmp_path):
    good = write_gds(tmp_path / "good.gds", tie(0, 0, 1, 1))
    for paths in [(good, tmp_path / "absent.gds"), (tmp_path / "absent.gds", good)]:
        result = run(*paths)
        assert result.returncode != 0
        assert "violations = 0" in result.stdout


# CELLS FROM A NETLIST
def test_netlist_names_the_cells(tmp_path):
    write_gds(tmp_path / "core.gds", tie(0, 0, 1, 1) + nplus(30, 0, 31, 1), top="core")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt core VDD VSS\n.ends\n")
    result = subprocess.run([sys.executable, str(RULES), "--netlist", str(netlist),
                             "--layout", str(tmp_path / "{cell}.gds")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "lu_b = 1" in result.stdout


@pytest.mark.parametrize("text", [None, "* no subcircuit here\n", ".subckt absent A B\n.ends\n"])
def test_bad_netlist_fails(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    result = subprocess.run([sys.executable, str(RULES), "--netlist", str(netlist),
                             "--layout", str(tmp_path / "{cell}.gds")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "violations" not in result.stdout
