import math

import numpy as np
import pytest

from osatune import margin

R, C1, C2 = 12e3, 55e-12, 1.25e-12
RATIO = 24
PERIOD = 1 / margin.REFERENCE_HZ


def balanced_gain(r=R, c1=C1, c2=C2, ratio=RATIO):
    """Icp x Kvco that puts the crossover at the geometric mean of the zero and the pole, and that crossover in rad/s.

    There |Z| = sqrt(b) / (w Ctot) with b = (C1 + C2) / C2, so |L| = 1 needs Icp Kvco = N w^2 Ctot / sqrt(b)."""
    zero, pole = r * c1, r * c1 * c2 / (c1 + c2)
    omega = 1 / math.sqrt(zero * pole)
    ratio_b = (c1 + c2) / c2
    return ratio * omega ** 2 * (c1 + c2) / math.sqrt(ratio_b), omega, ratio_b


# THIRD-ORDER LOOP AT ITS BALANCE POINT

def test_margin_at_the_balance_point():
    gain, omega, b = balanced_gain()
    pm, hz = margin.phase_margin_without_pole(20e-6, gain / 20e-6, RATIO, R, C1, C2)
    expected = math.degrees(math.atan(math.sqrt(b)) - math.atan(1 / math.sqrt(b))) - 180 * omega / (2 * math.pi) * PERIOD
    assert hz == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert pm == pytest.approx(expected, abs=0.01)
    assert pm == pytest.approx(43.9, abs=0.1)


def test_gain_split_between_pump_and_vco_does_not_matter():
    gain, _, _ = balanced_gain()
    first = margin.phase_margin_without_pole(10e-6, gain / 10e-6, RATIO, R, C1, C2)
    second = margin.phase_margin_without_pole(40e-6, gain / 40e-6, RATIO, R, C1, C2)
    assert first == pytest.approx(second, rel=1e-9)


def test_doubled_gain_moves_the_crossover_and_the_margin():
    gain, omega, _ = balanced_gain()
    base, base_hz = margin.phase_margin_without_pole(20e-6, gain / 20e-6, RATIO, R, C1, C2)
    double, double_hz = margin.phase_margin_without_pole(40e-6, gain / 20e-6, RATIO, R, C1, C2)
    half, half_hz = margin.phase_margin_without_pole(20e-6, gain / 20e-6, 2 * RATIO, R, C1, C2)
    assert double_hz / base_hz == pytest.approx(1.93, abs=0.03)
    assert base - double > 10
    assert half_hz < base_hz and half > base


# SECOND-ORDER LOOP

def test_type_two_loop_without_c2():
    """With C2 gone, |L| = K sqrt(1 + (w tau)^2) / w^2 with K = Icp Kvco / (N C1), so w^2 = (K^2 tau^2 + sqrt(K^4 tau^4 + 4 K^2)) / 2."""
    icp, kvco, c2 = 20e-6, 500e6, 1e-21
    k = icp * kvco / (RATIO * C1)
    tau = R * C1
    omega = math.sqrt((k ** 2 * tau ** 2 + math.sqrt(k ** 4 * tau ** 4 + 4 * k ** 2)) / 2)
    pm, hz = margin.phase_margin_without_pole(icp, kvco, RATIO, R, C1, c2)
    assert hz == pytest.approx(omega / (2 * math.pi), rel=1e-5)
    assert pm == pytest.approx(math.degrees(math.atan(omega * tau) - omega * PERIOD / 2), abs=0.01)


def test_sampling_delay_grows_with_the_reference_period():
    gain, omega, _ = balanced_gain()
    fast, _ = margin.phase_margin_without_pole(20e-6, gain / 20e-6, RATIO, R, C1, C2, reference_hz=20e6)
    slow, _ = margin.phase_margin_without_pole(20e-6, gain / 20e-6, RATIO, R, C1, C2, reference_hz=10e6)
    assert fast - slow == pytest.approx(180 * omega / (2 * math.pi) * (1e-7 - 0.5e-7), abs=0.01)


def test_figures_of_the_design_estimate():
    # tt, N = 20: 20 uA, 511 MHz/V, the filter as drawn
    pm, hz = margin.phase_margin_without_pole(20e-6, 511e6, 20, R, C1, C2)
    assert pm == pytest.approx(53.4, abs=0.1)
    assert hz == pytest.approx(0.979e6, rel=2e-3)


# V-TO-I POLE

def type_two_with_pole(icp, kvco, ratio, r, c1, pole_hz):
    """Crossover (rad/s) and sampled margin (deg) of the loop without C2 and with the pole wv.

    |L| = 1 reads K^2 (1 + x tau^2) = x^2 (1 + x / wv^2) in x = w^2, with K = Icp Kvco / (N C1)."""
    k = icp * kvco / (ratio * c1)
    tau = r * c1
    wv = 2 * math.pi * pole_hz
    roots = np.roots([1 / wv ** 2, 1, -k ** 2 * tau ** 2, -k ** 2])
    x = max(root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0)
    omega = math.sqrt(x)
    return omega, math.degrees(math.atan(omega * tau) - math.atan(omega / wv) - omega * PERIOD / 2)


def test_pole_at_ten_times_the_crossover():
    icp, kvco, c2 = 20e-6, 500e6, 1e-21
    _, plain_hz = margin.phase_margin_without_pole(icp, kvco, RATIO, R, C1, c2)
    pole = 10 * plain_hz
    omega, expected = type_two_with_pole(icp, kvco, RATIO, R, C1, pole)
    pm, hz = margin.phase_margin(icp, kvco, RATIO, R, C1, c2, pole)
    assert hz == pytest.approx(omega / (2 * math.pi), rel=1e-5)
    assert pm == pytest.approx(expected, abs=0.01)
    # the pole's own phase is close to atan(0.1) and the crossover moves down a little
    assert math.degrees(math.atan(hz / pole)) == pytest.approx(5.7, abs=0.05)
    assert 0.99 * plain_hz < hz < plain_hz


def test_pole_costs_phase_and_never_adds_it():
    gain, omega, _ = balanced_gain()
    plain, plain_hz = margin.phase_margin_without_pole(20e-6, gain / 20e-6, RATIO, R, C1, C2)
    near, near_hz = margin.phase_margin(20e-6, gain / 20e-6, RATIO, R, C1, C2, 10 * plain_hz)
    far, far_hz = margin.phase_margin(20e-6, gain / 20e-6, RATIO, R, C1, C2, 20 * plain_hz)
    # atan(0.1) less the sampling phase given back by the lower crossover
    assert plain - near == pytest.approx(5.55, abs=0.05)
    assert plain - far == pytest.approx(2.82, abs=0.05)
    assert near < far < plain
    assert near_hz < far_hz < plain_hz


def test_doubled_pole_frequency_against_the_closed_form():
    icp, kvco, c2 = 20e-6, 500e6, 1e-21
    for pole in (3e6, 6e6):
        omega, expected = type_two_with_pole(icp, kvco, RATIO, R, C1, pole)
        pm, hz = margin.phase_margin(icp, kvco, RATIO, R, C1, c2, pole)
        assert pm == pytest.approx(expected, abs=0.01)
    low, _ = margin.phase_margin(icp, kvco, RATIO, R, C1, c2, 3e6)
    high, _ = margin.phase_margin(icp, kvco, RATIO, R, C1, c2, 6e6)
    assert high - low > 3


def test_open_loop_carries_the_pole():
    plain = margin.open_loop(2e6, 20e-6, 500e6, RATIO, R, C1, C2)
    lagged = margin.open_loop(2e6, 20e-6, 500e6, RATIO, R, C1, C2, pole_hz=2e6)
    assert lagged / plain == pytest.approx(1 / (1 + 1j), rel=1e-12)


# INPUTS

@pytest.mark.parametrize("field", range(7))
@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), float("inf"), None, "1e6", True])
def test_rejects_a_value_that_is_not_positive(field, value):
    values = [20e-6, 500e6, RATIO, R, C1, C2, 5e6]
    values[field] = value
    with pytest.raises(margin.MarginError):
        margin.phase_margin(*values)


def test_the_pole_is_required():
    with pytest.raises(TypeError):
        margin.phase_margin(20e-6, 500e6, RATIO, R, C1, C2)


def test_rejects_a_loop_that_never_crosses():
    with pytest.raises(margin.MarginError, match="cross"):
        margin.phase_margin(1e-12, 1.0, RATIO, R, C1, C2, 5e6)
    with pytest.raises(margin.MarginError, match="cross"):
        margin.phase_margin_without_pole(1e-12, 1.0, RATIO, R, C1, C2)
