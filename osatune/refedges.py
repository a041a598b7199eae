"""Rising edges into the pfd that no rising REF edge made, and REF edges that the gate lost."""

import numpy as np

from .settle import SettleError, post_main, rising_crossings

# A gated edge belongs to the REF edge at most this long before it
WINDOW_S = 5e-9


def pd_low_around(time, pd, vdd, instant, window=WINDOW_S):
    """Whether PD stays below half the supply from window before the instant to window after it."""
    samples = np.linspace(instant - window, instant + window, 51)
    return bool(np.all(np.interp(samples, time, pd) < vdd / 2))


def match_edges(ref_edges, gated_edges, expected, window=WINDOW_S):
    """Counts of gated edges passed, extra and missing, each gated edge taken by the latest REF edge behind it."""
    ref_edges = np.sort(np.asarray(ref_edges, float))
    taken = set()
    extra = 0
    for edge in np.sort(np.asarray(gated_edges, float)):
        behind = np.nonzero((ref_edges <= edge) & (ref_edges > edge - window))[0]
        if behind.size == 0 or behind[-1] in taken:
            extra += 1
        else:
            taken.add(behind[-1])
    missing = sum(1 for index, wanted in enumerate(expected) if wanted and index not in taken)
    return {"ref_passed_edges": len(taken), "ref_extra_edges": extra, "ref_missing_edges": missing}


def measure(vectors, vdd):
    for name in ("time", "v(ref)", "v(pd)", "v(refg)"):
        if name not in vectors:
            raise SettleError(f"the run saved no {name}")
    time = np.asarray(vectors["time"], float)
    pd = np.asarray(vectors["v(pd)"], float)
    if pd.shape != time.shape or not np.all(np.isfinite(pd)):
        raise SettleError("PD is garbled")
    ref_edges = rising_crossings(time, vectors["v(ref)"], vdd / 2)
    gated_edges = rising_crossings(time, vectors["v(refg)"], vdd / 2)
    expected = [pd_low_around(time, pd, vdd, edge) for edge in ref_edges]
    if not any(expected):
        raise SettleError("no REF edge arrives while PD is low, so the gate was never open")
    figures = {"ref_edges_open": sum(expected)}
    figures.update(match_edges(ref_edges, gated_edges, expected))
    return figures


if __name__ == "__main__":
    post_main("refedges", measure, "refgate.raw", ratio=False)
