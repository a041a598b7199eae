import numpy as np
import pytest

from osatune import pdgap
from osatune.settle import SettleError

RATIO = 30
TARGET = RATIO * 10e6


def wake_edges(start, settle_at, stop):
    """Edges of a clock that starts at half the target and ramps onto it by settle_at."""
    times, now = [], start
    while now < stop:
        share = min((now - start) / (settle_at - start), 1.0)
        now += 1 / ((0.5 + 0.5 * share) * TARGET)
        times.append(now)
    return np.array(times)


def two_wakeups(first_settle, second_settle, rise=4.6e-6, gap=0.2e-6):
    first = wake_edges(0.1e-6, 0.1e-6 + first_settle, rise)
    second = wake_edges(rise + gap, rise + gap + second_settle, rise + gap + 4.6e-6)
    return np.concatenate([first, second]), [0.1e-6, rise + gap], [rise]


# COMPARISON

def test_equal_wakeups_read_no_change():
    edges, falls, rises = two_wakeups(2.7e-6, 2.7e-6)
    figures = pdgap.compare(edges, falls, rises, RATIO)
    assert figures["gap_us"] == pytest.approx(0.2)
    assert figures["t_settle_first_us"] == pytest.approx(figures["t_settle_second_us"], rel=0.01)
    assert figures["settle_change_pct"] < 1


def test_a_slower_or_faster_second_wakeup_reads_the_same_change():
    edges, falls, rises = two_wakeups(2.0e-6, 3.0e-6)
    slower = pdgap.compare(edges, falls, rises, RATIO)
    edges, falls, rises = two_wakeups(3.0e-6, 2.0e-6)
    faster = pdgap.compare(edges, falls, rises, RATIO)
    assert slower["t_settle_second_us"] > slower["t_settle_first_us"]
    assert faster["t_settle_second_us"] < faster["t_settle_first_us"]
    # About 50% one way and 33% the other, both positive
    assert 40 < slower["settle_change_pct"] < 60
    assert 25 < faster["settle_change_pct"] < 40


def test_a_first_wakeup_cut_short_by_the_gap_fails():
    edges, falls, rises = two_wakeups(2.7e-6, 2.7e-6, rise=2.0e-6)
    with pytest.raises(SettleError, match="not settled"):
        pdgap.compare(edges, falls, rises, RATIO)


def test_pd_must_fall_twice_and_rise_once_between():
    edges, falls, rises = two_wakeups(2.7e-6, 2.7e-6)
    with pytest.raises(SettleError):
        pdgap.compare(edges, falls[:1], rises, RATIO)
    with pytest.raises(SettleError):
        pdgap.compare(edges, falls, [], RATIO)


# WAVEFORMS

def test_pd_crossings_of_a_gap():
    time = np.linspace(0, 1e-6, 1001)
    pd = np.where((time < 0.1e-6) | ((time > 0.5e-6) & (time < 0.7e-6)), 1.2, 0.0)
    falls, rises = pdgap.pd_crossings(time, pd, 1.2)
    assert np.allclose(falls, [0.1005e-6, 0.7005e-6], atol=2e-9)
    assert np.allclose(rises, [0.5005e-6], atol=2e-9)


def test_measure_refuses_a_missing_filter_node():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(SettleError, match="nz"):
        pdgap.measure({"time": time, "v(clkout)": time, "v(pd)": time}, RATIO, 1.2)


def test_pd_crossings_refuse_garbled_input():
    with pytest.raises(SettleError):
        pdgap.pd_crossings([0.0, 1.0], [1.2], 1.2)
    with pytest.raises(SettleError):
        pdgap.pd_crossings([0.0, 1.0, 2.0], [1.2, np.nan, 0.0], 1.2)
