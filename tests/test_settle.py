import numpy as np
import pytest

from osatune import settle

RATIO = 25
TARGET = RATIO * 10e6


def ramp_edges(start, final_hz, settle_at, first_hz, stop=10e-6):
    """Edges of a clock whose frequency moves linearly from first_hz to final_hz until settle_at."""
    times, now = [], start
    while now < stop:
        share = min((now - start) / (settle_at - start), 1.0)
        now += 1 / (first_hz + share * (final_hz - first_hz))
        times.append(now)
    return np.array(times)


def square_wave(frequency, stop, vdd=1.2, step=20e-12, phase=0.0):
    time = np.arange(0, stop, step)
    return time, np.where(np.sin(2 * np.pi * frequency * time + phase) > 0, vdd, 0.0)


# CROSSINGS

def test_rising_crossings_of_a_square_wave():
    time, volts = square_wave(250e6, 100e-9)
    edges = settle.rising_crossings(time, volts, 0.6)
    assert np.allclose(np.diff(edges), 4e-9, rtol=1e-2)


def test_rising_crossings_take_rising_edges_only():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 1.2, 0.0, 1.2, 0.0])
    assert np.allclose(settle.rising_crossings(time, volts, 0.6), [0.5, 2.5])


def test_crossings_refuse_garbled_waveforms():
    with pytest.raises(settle.SettleError):
        settle.rising_crossings([0.0, 1.0], [0.0], 0.6)
    with pytest.raises(settle.SettleError):
        settle.rising_crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.6)
    with pytest.raises(settle.SettleError):
        settle.rising_crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.6)


# SETTLING

def test_settling_time_of_a_known_ramp():
    edges = ramp_edges(0.1e-6, TARGET, 3.1e-6, 0.5 * TARGET)
    value = settle.settling_time(edges, RATIO, 0.1e-6)
    # The window mean enters 1% shortly before the ramp ends.
    assert 2.7e-6 < value < 3.1e-6


def test_settling_time_is_measured_from_the_start():
    edges = ramp_edges(0.1e-6, TARGET, 3.1e-6, 0.5 * TARGET)
    late = settle.settling_time(edges + 1e-6, RATIO, 1.1e-6)
    early = settle.settling_time(edges, RATIO, 0.1e-6)
    assert late == pytest.approx(early, rel=1e-9)


def test_settling_time_takes_the_last_window_off():
    edges = ramp_edges(0.1e-6, TARGET, 1.1e-6, 0.5 * TARGET)
    kicked = edges.copy()
    kicked[np.searchsorted(kicked, 5e-6):] += 2e-9  # one period half as long again at 5 us
    assert settle.settling_time(kicked, RATIO, 0.1e-6) > 5e-6
    assert settle.settling_time(edges, RATIO, 0.1e-6) < 1.2e-6


def test_a_clock_at_half_or_twice_the_target_never_settles():
    for factor in (0.5, 2.0):
        edges = np.arange(1, 2000) / (factor * TARGET)
        with pytest.raises(settle.SettleError, match="not settled"):
            settle.settling_time(edges, RATIO, 0.0)


def test_a_clock_on_target_settles_within_the_first_window():
    edges = np.arange(1, 2000) / TARGET
    assert settle.settling_time(edges, RATIO, 0.0) == pytest.approx(26 / TARGET)


def test_too_few_edges_fail():
    with pytest.raises(settle.SettleError):
        settle.settling_time(np.arange(1, 10) / TARGET, RATIO, 0.0)
    with pytest.raises(settle.SettleError):
        settle.settling_time(np.arange(1, 100) / TARGET, 0, 0.0)


# PERIOD SPREAD

def test_period_spread_of_known_periods():
    periods = np.tile([4.0e-9, 4.1e-9], 200)
    edges = np.cumsum(periods)
    spread, frequency = settle.period_spread(edges, edges[-1])
    assert spread == pytest.approx(100 * 0.1 / 4.05, rel=1e-3)
    assert frequency == pytest.approx(1 / 4.05e-9, rel=1e-3)


def test_period_spread_sees_only_the_last_microsecond():
    early = np.cumsum(np.tile([3.0e-9, 5.0e-9], 200))
    late = early[-1] + np.cumsum(np.full(400, 4e-9))
    spread, _ = settle.period_spread(np.concatenate([early, late]), late[-1])
    assert spread == pytest.approx(0, abs=1e-6)


def test_period_spread_needs_edges():
    with pytest.raises(settle.SettleError):
        settle.period_spread(np.array([1e-6, 2e-6]), 10e-6)


# WHOLE RUN

def test_measure_reads_a_whole_run():
    time, clock = square_wave(TARGET, 10e-6, phase=0.3)
    pd = np.where(time < 0.1e-6, 1.2, 0.0)
    figures = settle.measure({"time": time, "v(clkout)": clock, "v(pd)": pd}, RATIO, 1.2)
    assert figures["f_last_mhz"] == pytest.approx(250, rel=1e-3)
    assert figures["t_settle_us"] < 0.3
    assert figures["period_pp_pct"] < 1.5


def test_measure_refuses_a_missing_vector():
    time, clock = square_wave(TARGET, 2e-6)
    with pytest.raises(settle.SettleError, match="v\\(pd\\)"):
        settle.measure({"time": time, "v(clkout)": clock}, RATIO, 1.2)


def test_pd_that_never_falls_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(settle.SettleError):
        settle.pd_fall_time(time, np.full(100, 1.2), 1.2)


def test_main_fails_without_the_ratio(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_N", raising=False)
    with pytest.raises(settle.SettleError):
        settle.main([])
