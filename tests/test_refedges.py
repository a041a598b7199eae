import numpy as np
import pytest

from osatune import refedges
from osatune.settle import SettleError

VDD = 1.2
REF_EDGES = np.array([0.12e-6, 0.22e-6, 0.32e-6])


def waveforms(and_gate):
    """REF at 10 MHz and PD falling at 45 ns with REF high; REFG as an AND gate or as a clock gate would make it."""
    time = np.arange(0, 400e-9, 0.1e-9)
    ref = np.where(((time - 20e-9) % 100e-9) < 50e-9, VDD, 0.0)
    ref[time < 20e-9] = 0.0
    pd = np.where(time < 45e-9, VDD, 0.0)
    delayed = time - 0.2e-9
    opened = (delayed >= 45e-9) if and_gate else (delayed >= 120e-9)
    refg = np.where(opened & (np.interp(delayed, time, ref) > VDD / 2), VDD, 0.0)
    return {"time": time, "v(ref)": ref, "v(pd)": pd, "v(refg)": refg}


# MATCHING

def test_every_ref_edge_passed_once():
    figures = refedges.match_edges(REF_EDGES, REF_EDGES + 0.3e-9, [True] * 3)
    assert figures == {"ref_passed_edges": 3, "ref_extra_edges": 0, "ref_missing_edges": 0}


def test_an_edge_with_no_ref_edge_behind_it_is_extra():
    gated = np.sort(np.append(REF_EDGES + 0.3e-9, 0.17e-6))
    figures = refedges.match_edges(REF_EDGES, gated, [True] * 3)
    assert figures["ref_extra_edges"] == 1
    assert figures["ref_missing_edges"] == 0


def test_two_edges_behind_one_ref_edge_count_one_extra():
    gated = np.sort(np.append(REF_EDGES + 0.3e-9, 0.22e-6 + 2e-9))
    assert refedges.match_edges(REF_EDGES, gated, [True] * 3)["ref_extra_edges"] == 1


def test_an_edge_ahead_of_its_ref_edge_is_extra_and_the_ref_edge_missing():
    figures = refedges.match_edges(REF_EDGES, REF_EDGES - 0.3e-9, [True] * 3)
    assert figures["ref_extra_edges"] == 3
    assert figures["ref_missing_edges"] == 3


def test_a_lost_edge_counts_only_where_the_gate_was_open():
    gated = REF_EDGES[1:] + 0.3e-9
    assert refedges.match_edges(REF_EDGES, gated, [True] * 3)["ref_missing_edges"] == 1
    assert refedges.match_edges(REF_EDGES, gated, [False, True, True])["ref_missing_edges"] == 0


# WHOLE RUN

def test_an_and_gate_makes_one_extra_edge_and_a_clock_gate_none():
    anded = refedges.measure(waveforms(and_gate=True), VDD)
    gated = refedges.measure(waveforms(and_gate=False), VDD)
    assert anded["ref_extra_edges"] == 1
    assert gated["ref_extra_edges"] == 0
    assert gated["ref_passed_edges"] == gated["ref_edges_open"] == 3
    assert gated["ref_missing_edges"] == 0


def test_measure_refuses_a_missing_vector():
    vectors = waveforms(and_gate=False)
    del vectors["v(refg)"]
    with pytest.raises(SettleError, match="refg"):
        refedges.measure(vectors, VDD)


def test_a_gate_never_opened_fails():
    vectors = waveforms(and_gate=False)
    vectors["v(pd)"] = np.full_like(vectors["time"], VDD)
    with pytest.raises(SettleError, match="never open"):
        refedges.measure(vectors, VDD)


def test_garbled_pd_fails():
    vectors = waveforms(and_gate=False)
    vectors["v(pd)"] = vectors["v(pd)"][:-1]
    with pytest.raises(SettleError):
        refedges.measure(vectors, VDD)
