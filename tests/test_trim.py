from pathlib import Path

import pytest

from osatune import trim

CASES = Path(__file__).parent / "cases" / "trim"


def linear_table(base=16e-6, step=1e-6, offset=0.2e-6):
    """Every code, supply and level, with the current rising by one step a code and up above down by 2 x offset."""
    table = {}
    for code in trim.CODES:
        for supply in trim.SUPPLIES:
            for level in trim.window(supply):
                middle = base + step * code
                table[trim.key(code, supply, level, "up")] = middle + offset
                table[trim.key(code, supply, level, "dn")] = middle - offset
    return table


def scaled(table, factor):
    return {where: amps * factor for where, amps in table.items()}


# PARSING

def test_parse_reads_every_row():
    table = trim.parse_rows((CASES / "rows_ok.log").read_text())
    assert len(table) == 4
    assert table[trim.key(4, 1.2, 0.6, "up")] == pytest.approx(20.31e-6)
    assert table[trim.key(3, 1.2, 0.6, "dn")] == pytest.approx(19.3e-6)


def test_parse_rejects_a_garbled_number():
    with pytest.raises(trim.TrimError, match="garbled"):
        trim.parse_rows((CASES / "rows_garbled.log").read_text())


def test_parse_rejects_a_short_row():
    with pytest.raises(trim.TrimError, match="garbled"):
        trim.parse_rows((CASES / "rows_short.log").read_text())


def test_parse_rejects_output_without_rows():
    with pytest.raises(trim.TrimError, match="no trimrow"):
        trim.parse_rows((CASES / "error.log").read_text())


def test_parse_rejects_a_repeated_row():
    text = "trimrow 4 1.2 0.600 up 2e-05\ntrimrow 4 1.2 0.6 up 2.1e-05\n"
    with pytest.raises(trim.TrimError, match="twice"):
        trim.parse_rows(text)


def test_parse_rejects_nan():
    with pytest.raises(trim.TrimError, match="finite"):
        trim.parse_rows("trimrow 4 1.2 0.600 up nan\n")


def test_check_log_rejects_an_error():
    with pytest.raises(trim.TrimError, match="error"):
        trim.check_log((CASES / "error.log").read_text(), 27)


def test_check_log_rejects_the_wrong_temperature():
    text = (CASES / "rows_ok.log").read_text()
    trim.check_log(text, 27)
    with pytest.raises(trim.TrimError, match="not at -40"):
        trim.check_log(text, -40)


def test_check_log_rejects_a_log_with_no_analysis():
    with pytest.raises(trim.TrimError):
        trim.check_log("trimrow 4 1.2 0.600 up 2e-05\n", 27)


# CODE SEARCH

def test_pick_code_known_answer():
    assert trim.pick_code(linear_table()) == 4
    assert trim.pick_code(scaled(linear_table(), 0.5)) == 7
    assert trim.pick_code(scaled(linear_table(), 20 / 17)) == 1


def test_pick_code_nearest_from_either_side():
    below = linear_table(base=16.6e-6)   # code 3 at 19.6 uA, code 4 at 20.6 uA
    above = linear_table(base=16.3e-6)   # code 3 at 19.3 uA, code 4 at 20.3 uA
    assert trim.pick_code(below) == 3
    assert trim.pick_code(above) == 4


def test_pick_code_uses_the_mean_of_up_and_down():
    table = linear_table(base=16e-6, offset=3e-6)
    assert trim.pick_code(table) == 4


def test_pick_code_needs_every_code():
    table = linear_table()
    del table[trim.key(6, 1.2, 0.6, "dn")]
    with pytest.raises(trim.TrimError, match="missing"):
        trim.pick_code(table)


# WORST ERROR

def test_worst_error_known_answer():
    assert trim.worst_error_pct(linear_table(), 4) == pytest.approx(1.0)
    assert trim.worst_error_pct(linear_table(offset=0), 0) == pytest.approx(20.0)


@pytest.mark.parametrize("mode, other", [("up", "dn"), ("dn", "up")])
def test_worst_error_takes_either_direction(mode, other):
    table = linear_table(offset=0)
    table[trim.key(4, 1.08, 0.3, mode)] = 21.4e-6
    table[trim.key(4, 1.32, 1.02, other)] = 19.1e-6
    assert trim.worst_error_pct(table, 4) == pytest.approx(7.0)
    table[trim.key(4, 1.32, 1.02, other)] = 18.2e-6
    assert trim.worst_error_pct(table, 4) == pytest.approx(9.0)


def test_worst_error_counts_a_low_and_a_high_current_alike():
    table = linear_table(offset=0)
    table[trim.key(4, 1.2, 0.3, "up")] = 18.9e-6
    assert trim.worst_error_pct(table, 4) == pytest.approx(5.5)


def test_worst_error_catches_a_swapped_sign():
    table = linear_table(offset=0)
    table[trim.key(4, 1.2, 0.6, "dn")] = -20e-6
    assert trim.worst_error_pct(table, 4) == pytest.approx(200.0)


def test_worst_error_needs_the_whole_window():
    table = linear_table()
    del table[trim.key(4, 1.32, 1.02, "up")]
    with pytest.raises(trim.TrimError, match="missing"):
        trim.worst_error_pct(table, 4)


# DRIFT AND FIGURES

def test_drift_known_answer_and_sign():
    warm = linear_table()
    assert trim.drift_pct(scaled(warm, 0.8), warm, scaled(warm, 1.2), 4) == pytest.approx(40.0)
    assert trim.drift_pct(scaled(warm, 1.2), warm, scaled(warm, 0.8), 4) == pytest.approx(-40.0)


def test_drift_rejects_a_dead_reference():
    warm = scaled(linear_table(), 0)
    with pytest.raises(trim.TrimError, match="not positive"):
        trim.drift_pct(warm, warm, warm, 4)


def test_figures_known_answer():
    warm = linear_table(base=14e-6)
    found = trim.figures(warm, scaled(warm, 0.78), scaled(warm, 1.18))
    assert found["code"] == 6
    assert found["err_pct"] == pytest.approx(1.0)
    assert found["untrimmed_err_pct"] == pytest.approx(11.0)
    assert found["drift_pct"] == pytest.approx(40.0)


def test_main_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main() != 0


def test_main_fails_when_ngspice_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim.main() == 1


# REFERENCE

def test_reference_uses_the_bias_cell():
    netlist = ".subckt itrim VDD VSS PD IREF TRIM0 TRIM1 TRIM2 ICP\n.ends\n.subckt bias VDD VSS PD IREF\n.ends\n"
    assert trim.reference_lines(netlist) == ["xbias vdd 0 pd iref bias"]


def test_reference_refuses_a_missing_bias():
    with pytest.raises(trim.TrimError, match="no bias subcircuit"):
        trim.reference_lines(".subckt itrim VDD VSS PD IREF TRIM0 TRIM1 TRIM2 ICP\n.ends\n")


def test_reference_ignores_a_similar_name():
    with pytest.raises(trim.TrimError):
        trim.reference_lines(".subckt biasgen VDD VSS PD IREF\n.ends\n")
