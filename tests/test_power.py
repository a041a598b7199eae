import numpy as np
import pytest

from osatune import power

STEP = 10e-12
SUPPLY = 1.2


def square(time, hz, supply=SUPPLY, phase=0.3):
    return np.where((hz * time + phase) % 1 < 0.5, supply, 0.0)


def loop_vectors(stop=None, hz=250e6, amps=-250e-6, line_step_s=0.3e-6):
    """A locked run: steady supply current, a 250 MHz CLKOUT, VCTRL rising 10 mV over the window, lines that step once."""
    start = power.START_S + power.WINDOW_START_S
    stop = stop or start + power.WINDOW_S
    time = np.arange(0, stop + STEP / 2, STEP)
    vctrl = 0.5 + 0.01 * np.clip((time - start) / power.WINDOW_S, 0, 1)
    line = np.where(time < line_step_s, 0.7, 0.6)
    vectors = {"time": time, "i(vdd)": np.full_like(time, amps), "v(xdut.vctrl)": vctrl,
               "v(clkout)": square(time, hz)}
    vectors.update({name: line for name in power.LINES})
    return vectors


# MEANS

def test_window_mean_of_a_sine_is_its_offset():
    time = np.linspace(0, 1e-6, 10001)
    values = 0.3 + 0.2 * np.sin(2 * np.pi * 10e6 * time)
    assert power.window_mean(time, values, 0.2e-6, 0.7e-6) == pytest.approx(0.3, abs=1e-6)


def test_window_mean_interpolates_the_ends():
    time = np.array([0.0, 1.0])
    assert power.window_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_window_mean_rejects_a_window_past_the_run():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(power.PowerError, match="outside"):
        power.window_mean(time, time, 0.5e-6, 1.5e-6)


def test_window_mean_rejects_nan():
    time = np.linspace(0, 1e-6, 11)
    values = np.ones_like(time)
    values[4] = np.nan
    with pytest.raises(power.PowerError, match="finite"):
        power.window_mean(time, values, 0, 1e-6)


def test_window_mean_rejects_mismatched_vectors():
    with pytest.raises(power.PowerError, match="same length"):
        power.window_mean(np.linspace(0, 1, 5), np.ones(4), 0, 1)


# POWER

def test_power_of_a_pulsed_current():
    time = np.arange(0, 1e-6 + STEP / 2, STEP)
    current = -500e-6 * (square(time, 50e6, 1.0) > 0.5)
    assert power.supply_power(time, current, SUPPLY, 0, 1e-6) == pytest.approx(0.3e-3, rel=2e-3)


def test_power_rejects_a_supply_that_takes_current_back():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(power.PowerError, match="back"):
        power.supply_power(time, np.full_like(time, 250e-6), SUPPLY, 0, 1e-6)


# SETTLING

def test_settled_after_ignores_the_kick_at_each_period():
    period = 100e-9
    time = np.arange(0, 1e-6 + STEP / 2, STEP)
    line = np.where(time < 0.35e-6, 0.7, 0.6) + 0.2 * ((time % period) < 1e-9)
    assert power.settled_after(time, line, 0, 1e-6, period, 5e-3) == pytest.approx(0.4e-6)


def test_settled_after_is_zero_for_a_steady_line():
    time = np.arange(0, 1e-6 + STEP / 2, STEP)
    assert power.settled_after(time, np.full_like(time, 0.6), 0, 1e-6, 100e-9, 5e-3) == 0


def test_period_means_need_a_whole_period():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(power.PowerError, match="no whole period"):
        power.period_means(time, time, 0, 50e-9, 100e-9)


# FREQUENCY

def test_mean_frequency_of_a_square_wave():
    time = np.arange(0, 1e-6 + STEP / 2, STEP)
    assert power.mean_frequency(time, square(time, 250e6), SUPPLY, 0.1e-6, 0.9e-6) == pytest.approx(250e6, rel=1e-4)


def test_mean_frequency_rejects_a_stopped_clock():
    time = np.arange(0, 1e-6 + STEP / 2, STEP)
    with pytest.raises(power.PowerError, match="clock edges"):
        power.mean_frequency(time, np.zeros_like(time), SUPPLY, 0.1e-6, 0.9e-6)


# FIGURES

def test_figures_of_a_locked_run():
    found = power.figures(loop_vectors(), SUPPLY, 25)
    assert found["p_mw"] == pytest.approx(0.3, rel=1e-6)
    assert found["vctrl_moved_mv"] == pytest.approx(9.0, rel=1e-3)
    assert found["f_out_mhz"] == pytest.approx(250, rel=1e-4)
    assert found["lines_up_us"] == pytest.approx(0.3, abs=0.1)


def test_figures_reject_a_run_off_lock():
    with pytest.raises(power.PowerError, match="off 250"):
        power.figures(loop_vectors(hz=252.6e6), SUPPLY, 25)


def test_figures_take_a_run_just_inside_one_percent():
    found = power.figures(loop_vectors(hz=252.4e6), SUPPLY, 25)
    assert found["f_dev_max_pct"] == pytest.approx(0.96, abs=0.02)


def test_figures_reject_one_reference_period_off_lock():
    vectors = loop_vectors()
    time = vectors["time"]
    start = power.START_S + power.WINDOW_START_S
    # one period 3% fast near the end of the window, the mean over the window still within 1%
    fast = (time >= start + 0.8e-6) & (time < start + 0.9e-6)
    phase = np.cumsum(np.where(fast, 1.03 * 250e6, 250e6)) * STEP
    vectors["v(clkout)"] = np.where((phase + 0.3) % 1 < 0.5, SUPPLY, 0.0)
    with pytest.raises(power.PowerError, match=f"from {(start + 0.8e-6) * 1e6:.2f} us"):
        power.figures(vectors, SUPPLY, 25)


def test_period_frequencies_find_the_fast_period_in_either_order():
    time = np.arange(0, 0.4e-6 + STEP / 2, STEP)
    for fast_period in (0, 2):
        fast = (time >= fast_period * 100e-9) & (time < (fast_period + 1) * 100e-9)
        phase = np.cumsum(np.where(fast, 260e6, 250e6)) * STEP
        clock = np.where((phase + 0.3) % 1 < 0.5, SUPPLY, 0.0)
        found = power.period_frequencies(time, clock, SUPPLY, 0, 0.4e-6, 100e-9)
        assert np.argmax(found) == fast_period
        assert found[fast_period] == pytest.approx(260e6, rel=2e-3)


def test_figures_reject_a_window_before_the_lines_settle():
    with pytest.raises(power.PowerError, match="before v"):
        power.figures(loop_vectors(line_step_s=0.8e-6), SUPPLY, 25)


def test_figures_reject_a_short_run():
    with pytest.raises(power.PowerError, match="before the window ends"):
        power.figures(loop_vectors(stop=1e-6), SUPPLY, 25)


def test_figures_reject_a_missing_vector():
    vectors = loop_vectors()
    del vectors["i(vdd)"]
    with pytest.raises(power.PowerError, match="i\\(vdd\\)"):
        power.figures(vectors, SUPPLY, 25)


# DECKS

def test_fine_levels_straddle_the_estimate():
    assert power.fine_levels(0.493) == pytest.approx([0.483, 0.493, 0.503])


GATES = """.subckt divider clk pd n_0 n_1 n_2 n_3 n_4 fb VDD VSS
x_41_ _00_ count_0 _19_ VDD VSS sg13g2_nor2_1
xcount_0__DFF_PP0_ count_0 clknet_1_0__leaf_clk _01_ _06_ VDD VSS sg13g2_dfrbpq_1
xfb__DFF_PP0_ net7 clknet_1_1__leaf_clk _00_ _06_ VDD VSS sg13g2_dfrbpq_1
xoutput7 fb net7 VDD VSS sg13g2_buf_1
.ends divider
"""


def test_flop_outputs_are_the_q_nets():
    assert power.flop_outputs(GATES) == ["count_0", "net7"]


def test_flop_outputs_need_a_flip_flop():
    with pytest.raises(power.PowerError, match="no sg13g2_dfrbp"):
        power.flop_outputs(GATES.replace("sg13g2_dfrbpq_1", "sg13g2_inv_1"))


def test_loop_deck_starts_at_lock_with_ref_in_phase():
    deck = power.loop_deck("header.spice", "cells.spice", 27, SUPPLY, 25, 0.49321, ["count_0", "net7"])
    assert ".ic v(xdut.vctrl)=0.49321 v(xdut.xlpf.nz)=0.49321" in deck
    assert ".ic v(xdut.xdiv.count_0)=0 v(xdut.xdiv.net7)=0" in deck
    assert "pulse(0 1.2 1.2175e-07 " in deck
    assert "vpd pdsrc 0 0" in deck
    assert ".param n=25" in deck


def test_loop_deck_simulates_the_routed_divider():
    deck = power.loop_deck("header.spice", "cells.spice", 27, SUPPLY, 25, 0.49321, ["net7"]).splitlines()
    assert f".include {power.ROOT}/build/gates/divider.spice" in deck
    assert not [line for line in deck if "synth" in line]


def test_main_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert power.main() == 2
