from pathlib import Path

import numpy as np
import pytest

from osatune import trim

CASES = Path(__file__).parent / "cases" / "trim"
MID = 0.55
LOCKS = {1.08: (0.45, 0.55, 0.65), 1.2: (0.45, MID, 0.65), 1.32: (0.45, 0.55, 0.65)}


def judged():
    return {supply: LOCKS[supply] + trim.window(supply) for supply in trim.SUPPLIES}


def linear_table(base=16e-6, step=1e-6, offset=0.2e-6, levels=None):
    """Every code, supply and level, with the current rising by one step a code and up above down by 2 x offset."""
    table = {}
    for code in trim.CODES:
        for supply, some in (levels or judged()).items():
            for level in some:
                middle = base + step * code
                table[trim.key(code, supply, level, "up")] = middle + offset
                table[trim.key(code, supply, level, "dn")] = middle - offset
    return table


def scaled(table, factor):
    return {where: amps * factor for where, amps in table.items()}


def staircase(frequencies, supply=1.2, hold=trim.HOLD_S, step=1e-12 * 5):
    """A square wave that runs at each frequency for one hold, sampled every step."""
    time = np.arange(0, len(frequencies) * hold, step)
    phase = np.zeros_like(time)
    for k, hz in enumerate(frequencies):
        inside = (time >= k * hold) & (time < (k + 1) * hold)
        phase[inside] = hz * (time[inside] - k * hold) + 0.3
    return time, np.where(phase % 1 < 0.5, supply, 0.0)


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


# LOCK VOLTAGES

def test_step_frequencies_known_answer():
    levels = [0.2, 0.3, 0.4]
    time, clock = staircase([100e6, 200e6, 400e6])
    found = trim.step_frequencies(time, clock, 1.2, levels)
    assert found == pytest.approx([100e6, 200e6, 400e6], rel=2e-3)


def test_step_frequencies_reads_a_stopped_ring_as_zero():
    time, clock = staircase([0.0, 300e6])
    assert trim.step_frequencies(time, clock, 1.2, [0.2, 0.3])[0] == 0.0


def test_step_frequencies_refuses_a_short_run():
    time, clock = staircase([100e6, 200e6])
    with pytest.raises(trim.TrimError, match="before its last step"):
        trim.step_frequencies(time, clock, 1.2, [0.2, 0.3, 0.4])


def test_step_frequencies_refuses_garbled_data():
    time, clock = staircase([100e6, 200e6])
    clock[5] = np.nan
    with pytest.raises(trim.TrimError, match="not finite"):
        trim.step_frequencies(time, clock, 1.2, [0.2, 0.3])


def test_lock_voltage_known_answer():
    levels = [0.2, 0.3, 0.4, 0.5]
    found = [100e6, 180e6, 260e6, 340e6]
    assert trim.lock_voltage(levels, found, 200e6) == pytest.approx(0.325)
    assert trim.lock_voltage(levels, found, 300e6) == pytest.approx(0.45)


def test_lock_voltage_skips_a_stopped_start():
    assert trim.lock_voltage([0.2, 0.3, 0.4], [0.0, 150e6, 250e6], 200e6) == pytest.approx(0.35)


def test_lock_voltage_refuses_a_target_out_of_reach():
    with pytest.raises(trim.TrimError, match="does not cross 300"):
        trim.lock_voltage([0.2, 0.3, 0.4], [100e6, 200e6, 280e6], 300e6)
    with pytest.raises(trim.TrimError, match="does not cross 200"):
        trim.lock_voltage([0.2, 0.3, 0.4], [210e6, 250e6, 280e6], 200e6)


def test_lock_voltage_refuses_a_curve_that_crosses_twice():
    with pytest.raises(trim.TrimError, match="2 times"):
        trim.lock_voltage([0.2, 0.3, 0.4, 0.5], [150e6, 250e6, 150e6, 250e6], 200e6)


def test_lock_voltage_refuses_mismatched_lists():
    with pytest.raises(trim.TrimError, match="two steps"):
        trim.lock_voltage([0.2, 0.3], [150e6], 200e6)


def test_sweep_levels_run_down_from_the_window_top():
    levels = trim.sweep_levels(1.2)
    assert levels[0] == pytest.approx(0.9) and levels[-1] == trim.SWEEP_START_V
    assert all(high - low == pytest.approx(0.1) for high, low in zip(levels, levels[1:]))


def test_sweep_levels_skip_a_grid_step_next_to_the_top():
    assert trim.sweep_levels(1.32)[:3] == [1.02, 0.9, 0.8]
    assert trim.sweep_levels(1.08)[:2] == [0.78, 0.7]


def test_lock_voltage_reads_a_falling_staircase():
    assert trim.lock_voltage([0.5, 0.4, 0.3, 0.2], [340e6, 260e6, 180e6, 100e6], 200e6) == pytest.approx(0.325)


# CODE SEARCH

def test_pick_code_known_answer():
    assert trim.pick_code(linear_table(), MID) == 4
    assert trim.pick_code(scaled(linear_table(), 0.5), MID) == 7
    assert trim.pick_code(scaled(linear_table(), 20 / 17), MID) == 1


def test_pick_code_nearest_from_either_side():
    below = linear_table(base=16.6e-6)   # code 3 at 19.6 uA, code 4 at 20.6 uA
    above = linear_table(base=16.3e-6)   # code 3 at 19.3 uA, code 4 at 20.3 uA
    assert trim.pick_code(below, MID) == 3
    assert trim.pick_code(above, MID) == 4


def test_pick_code_uses_the_mean_of_up_and_down():
    table = linear_table(base=16e-6, offset=3e-6)
    assert trim.pick_code(table, MID) == 4


def test_pick_code_reads_the_mid_lock_voltage():
    table = linear_table()
    for code in trim.CODES:
        for mode in trim.MODES:
            table[trim.key(code, 1.2, 0.45, mode)] *= 0.5
    assert trim.pick_code(table, MID) == 4
    assert trim.pick_code(table, 0.45) == 7


def test_pick_code_needs_every_code():
    table = linear_table()
    del table[trim.key(6, 1.2, MID, "dn")]
    with pytest.raises(trim.TrimError, match="missing"):
        trim.pick_code(table, MID)


# WORST ERROR

def test_worst_error_known_answer():
    assert trim.worst_error_pct(linear_table(), 4, LOCKS) == pytest.approx(1.0)
    assert trim.worst_error_pct(linear_table(offset=0), 0, LOCKS) == pytest.approx(20.0)


@pytest.mark.parametrize("mode, other", [("up", "dn"), ("dn", "up")])
def test_worst_error_takes_either_direction(mode, other):
    table = linear_table(offset=0)
    table[trim.key(4, 1.08, 0.45, mode)] = 21.4e-6
    table[trim.key(4, 1.32, 0.65, other)] = 19.1e-6
    assert trim.worst_error_pct(table, 4, LOCKS) == pytest.approx(7.0)
    table[trim.key(4, 1.32, 0.65, other)] = 18.2e-6
    assert trim.worst_error_pct(table, 4, LOCKS) == pytest.approx(9.0)


def test_worst_error_counts_a_low_and_a_high_current_alike():
    table = linear_table(offset=0)
    table[trim.key(4, 1.2, 0.45, "up")] = 18.9e-6
    assert trim.worst_error_pct(table, 4, LOCKS) == pytest.approx(5.5)


def test_worst_error_catches_a_swapped_sign():
    table = linear_table(offset=0)
    table[trim.key(4, 1.2, MID, "dn")] = -20e-6
    assert trim.worst_error_pct(table, 4, LOCKS) == pytest.approx(200.0)


def test_worst_error_judges_only_the_levels_given():
    table = linear_table(offset=0)
    table[trim.key(4, 1.08, 0.3, "up")] = 25e-6
    assert trim.worst_error_pct(table, 4, LOCKS) == pytest.approx(0.0)
    edges = {supply: trim.window(supply) for supply in trim.SUPPLIES}
    assert trim.worst_error_pct(table, 4, edges) == pytest.approx(25.0)


def test_worst_error_needs_every_level():
    table = linear_table()
    del table[trim.key(4, 1.32, 0.65, "up")]
    with pytest.raises(trim.TrimError, match="missing"):
        trim.worst_error_pct(table, 4, LOCKS)


def test_worst_error_needs_a_level():
    with pytest.raises(trim.TrimError, match="no supply"):
        trim.worst_error_pct(linear_table(), 4, {})


# DRIFT AND FIGURES

def test_drift_known_answer_and_sign():
    warm = linear_table()
    assert trim.drift_pct(scaled(warm, 0.8), warm, scaled(warm, 1.2), 4, MID) == pytest.approx(40.0)
    assert trim.drift_pct(scaled(warm, 1.2), warm, scaled(warm, 0.8), 4, MID) == pytest.approx(-40.0)


def test_drift_rejects_a_dead_reference():
    warm = scaled(linear_table(), 0)
    with pytest.raises(trim.TrimError, match="not positive"):
        trim.drift_pct(warm, warm, warm, 4, MID)


def test_figures_known_answer():
    warm = linear_table(base=14e-6)
    for supply in trim.SUPPLIES:
        for mode in trim.MODES:
            warm[trim.key(6, supply, trim.EDGE_V, mode)] = 21.5e-6
    found = trim.figures(warm, scaled(warm, 0.78), scaled(warm, 1.18), LOCKS)
    assert found["code"] == 6
    assert found["err_pct"] == pytest.approx(1.0)
    assert found["err_window_pct"] == pytest.approx(7.5)
    assert found["untrimmed_err_pct"] == pytest.approx(11.0)
    assert found["drift_pct"] == pytest.approx(40.0)
    assert found["v_lock_mid_v"] == MID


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
