"""Phase margin of the sampled charge-pump loop."""

import math

REFERENCE_HZ = 10e6
LOW_HZ = 1e3
HIGH_HZ = 1e10


class MarginError(ValueError):
    pass


def _check(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0):
            raise MarginError(f"{name} = {value!r} must be a positive number")


def impedance(hz, r_ohm, c1_f, c2_f):
    """Impedance of R in series with C1, with C2 across both."""
    s = 2j * math.pi * hz
    return 1 / (s * c2_f + 1 / (r_ohm + 1 / (s * c1_f)))


def open_loop(hz, icp_a, kvco_hz_v, ratio, r_ohm, c1_f, c2_f, pole_hz=math.inf):
    """Loop gain Icp Kvco Z(s) / (N s (1 + s / wv)), phase in cycles, without the sampling delay.

    pole_hz is the V-to-I's pole; infinity leaves it out."""
    s = 2j * math.pi * hz
    return icp_a * kvco_hz_v * impedance(hz, r_ohm, c1_f, c2_f) / (ratio * s * (1 + 1j * hz / pole_hz))


def crossover(icp_a, kvco_hz_v, ratio, r_ohm, c1_f, c2_f, pole_hz=math.inf):
    """Frequency at which the loop gain falls through 1, by bisection on a log scale."""
    _check(icp_a=icp_a, kvco_hz_v=kvco_hz_v, ratio=ratio, r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f)
    gain = lambda hz: abs(open_loop(hz, icp_a, kvco_hz_v, ratio, r_ohm, c1_f, c2_f, pole_hz))
    low, high = LOW_HZ, HIGH_HZ
    if not gain(low) > 1 > gain(high):
        raise MarginError(f"the loop gain does not cross 1 between {low:g} and {high:g} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(middle) > 1 else (low, middle)
    return math.sqrt(low * high)


def _margin(icp_a, kvco_hz_v, ratio, r_ohm, c1_f, c2_f, pole_hz, reference_hz):
    _check(reference_hz=reference_hz)
    hz = crossover(icp_a, kvco_hz_v, ratio, r_ohm, c1_f, c2_f, pole_hz)
    omega = 2 * math.pi * hz
    zero = r_ohm * c1_f
    pole = r_ohm * c1_f * c2_f / (c1_f + c2_f)
    continuous = math.degrees(math.atan(omega * zero) - math.atan(omega * pole) - math.atan(hz / pole_hz))
    return continuous - 360 * hz / reference_hz / 2, hz


def phase_margin(icp_a, kvco_hz_v, ratio, r_ohm, c1_f, c2_f, pole_hz, reference_hz=REFERENCE_HZ):
    """(margin in degrees, crossover in Hz) of the loop with one charge packet per reference period
    and the V-to-I's pole at pole_hz.

    The packets act as a hold of one reference period, which costs the phase of half a period of delay."""
    _check(pole_hz=pole_hz)
    return _margin(icp_a, kvco_hz_v, ratio, r_ohm, c1_f, c2_f, pole_hz, reference_hz)


def phase_margin_without_pole(icp_a, kvco_hz_v, ratio, r_ohm, c1_f, c2_f, reference_hz=REFERENCE_HZ):
    """The same loop with an instant V-to-I: crossover and phase without its pole."""
    return _margin(icp_a, kvco_hz_v, ratio, r_ohm, c1_f, c2_f, math.inf, reference_hz)
