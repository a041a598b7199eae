"""Second wake-up after a short power-down gap, against the first."""

import numpy as np

from .settle import SettleError, post_main, rising_crossings, settling_time


def pd_crossings(time, pd, vdd):
    """Times at which PD falls and rises through half the supply, by linear interpolation."""
    time, pd = np.asarray(time, float), np.asarray(pd, float)
    if time.shape != pd.shape or time.size < 2:
        raise SettleError("time and PD need the same length, two points or more")
    if not np.all(np.isfinite(pd)):
        raise SettleError("PD holds a value that is not finite")
    level = vdd / 2
    falls = rising_crossings(time, -pd, -level)
    rises = rising_crossings(time, pd, level)
    return falls, rises


def compare(edges, falls, rises, ratio):
    """Settling of the wake-ups that start at the two PD falls, with PD high from the rise between them."""
    falls, rises = np.asarray(falls, float), np.asarray(rises, float)
    if falls.size != 2:
        raise SettleError(f"PD falls {falls.size} times, not twice")
    between = rises[(rises > falls[0]) & (rises < falls[1])]
    if between.size != 1:
        raise SettleError(f"PD rises {between.size} times between its two falls, not once")
    rise = between[0]
    edges = np.asarray(edges, float)
    first = settling_time(edges[edges < rise], ratio, falls[0])
    second = settling_time(edges, ratio, falls[1])
    return {
        "gap_us": (falls[1] - rise) * 1e6,
        "t_settle_first_us": first * 1e6,
        "t_settle_second_us": second * 1e6,
        "settle_change_pct": 100 * abs(second - first) / first,
    }


def measure(vectors, ratio, vdd):
    """The figures of one run, from its vectors time, v(clkout), v(pd) and the filter's node."""
    for name in ("time", "v(clkout)", "v(pd)", "v(xdut.xlpf.nz)"):
        if name not in vectors:
            raise SettleError(f"the run saved no {name}")
    time = np.asarray(vectors["time"], float)
    falls, rises = pd_crossings(time, vectors["v(pd)"], vdd)
    edges = rising_crossings(time, vectors["v(clkout)"], vdd / 2)
    figures = compare(edges, falls, rises, ratio)

    # C1's charge as the second wake-up starts
    figures["nz_at_wake_mv"] = 1e3 * float(np.interp(falls[-1], time, vectors["v(xdut.xlpf.nz)"]))
    return figures


if __name__ == "__main__":
    post_main("pdgap", measure, "pdgap.raw")
