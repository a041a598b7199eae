import math
import shutil
import subprocess

import numpy as np
import pytest

from osatune import margin, model

CASES = model.ROOT / "tests" / "cases" / "model"
PARAMETERS = CASES / "tt.txt"


def read_case(path=PARAMETERS):
    """(scalars, volts, hertz, (up shares, down shares)) of a parameter file."""
    scalars, volts, hertz, up, dn = {}, [], [], [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[0] == "vco":
            volts.append(float(words[1]))
            hertz.append(float(words[2]))
        elif words[0] == "wake":
            up.append(float(words[2]))
            dn.append(float(words[3]))
        else:
            scalars[words[0]] = float(words[1])
    return scalars, np.array(volts), np.array(hertz), (up, dn)


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    return model.compile_model(tmp_path_factory.mktemp("model"))


def frequency_after(edges, ratio):
    """Mean frequency over every run of N periods, at the time of its last edge."""
    return edges[ratio:], ratio / (edges[ratio:] - edges[:-ratio])


# BLOCKS ALONE

def run_alone(tmp_path, block, bench):
    target = tmp_path / f"{block}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(target),
                           str(model.ROOT / "model" / f"{block}.sv"), str(CASES / bench)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def test_pfd_intervals_and_reset_pulse(tmp_path):
    found = [line.split()[1:] for line in run_alone(tmp_path, "pfd", "pfd_tb.sv").splitlines()
             if line.startswith("pfd ")]
    assert found == [["0.000000", "0", "0"], ["10.000000", "1", "0"], ["12.000000", "1", "1"],
                     ["12.400000", "0", "1"], ["12.500000", "0", "0"], ["20.300000", "0", "1"],
                     ["23.300000", "1", "1"], ["23.700000", "0", "1"], ["23.800000", "0", "0"]]


def expm(matrix, terms=30):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    halvings = max(0, int(np.ceil(np.log2(max(np.abs(matrix).sum(axis=1).max(), 1e-300)))) + 1)
    scaled = matrix / 2 ** halvings
    result, term = np.eye(len(matrix)), np.eye(len(matrix))
    for k in range(1, terms):
        term = term @ scaled / k
        result = result + term
    for _ in range(halvings):
        result = result @ result
    return result


def filter_reference(times_s, r, c1, c2, amps, on_s, off_s):
    """VCTRL of the two node equations, C2 dV2/dt = I - (V2 - V1)/R and C1 dV1/dt = (V2 - V1)/R, from rest."""
    system = np.array([[-1 / (r * c1), 1 / (r * c1), 0.0],
                       [1 / (r * c2), -1 / (r * c2), 1 / c2],
                       [0.0, 0.0, 0.0]])
    found = []
    for at in times_s:
        state = np.array([0.0, 0.0, 0.0])
        now = 0.0
        for start, current in ((on_s, amps), (off_s, 0.0), (np.inf, 0.0)):
            end = min(start, at)
            state = expm(system * (end - now)) @ state
            now = end
            if at <= start:
                break
            state[2] = current
        found.append(state[1])
    return np.array(found)


def test_vco_edges_follow_the_table(tmp_path):
    edges = np.array([float(line.split()[1]) for line in run_alone(tmp_path, "vco", "vco_tb.sv").splitlines()
                      if line.startswith("edge ")])
    # the clock rises half a period after PD falls at 10.01 ns
    assert edges[0] == pytest.approx(10.01 + 2.5, abs=1e-5)
    for start, stop, period in ((10, 110, 5.0), (115, 210, 1e3 / 300), (215, 310, 4.0)):
        inside = edges[(edges > start) & (edges < stop)]
        assert inside.size > 10
        assert np.diff(inside) == pytest.approx(period, abs=1e-5)


def lagged_phase(after_s, tau_s):
    """Cycles run after VCTRL steps from 0.3 to 0.5 V through a lag of tau on a 500 MHz/V table from 100 MHz."""
    return 200e6 * after_s - 100e6 * tau_s * (1 - np.exp(-after_s / tau_s))


def test_vco_follows_vctrl_through_its_pole(tmp_path):
    edges = np.array([float(line.split()[1]) for line in run_alone(tmp_path, "vco", "vco_lag_tb.sv").splitlines()
                      if line.startswith("edge ")])
    # 100 MHz from PD falling at 10.01 ns until the step at 200.02 ns, 19.001 cycles later
    before = edges[edges < 200.02]
    assert np.diff(before) == pytest.approx(10.0, abs=1e-5)
    after = edges[edges > 200.02]
    assert after.size > 30
    for tau, close in ((10e-9, True), (20e-9, False), (5e-9, False)):
        phase = 19.001 + lagged_phase((after - 200.02) * 1e-9, tau)
        error = np.abs(phase - np.round(phase - 0.5) - 0.5)
        assert (error.max() < 0.005) == close
    # 200 MHz at the end, one cycle (tau x 100 MHz) behind an instant step
    assert after[-1] - after[-2] == pytest.approx(5.0, abs=1e-3)
    instant = 19.001 + 200e6 * (after - 200.02) * 1e-9
    assert np.abs(instant - np.round(instant - 0.5) - 0.5).max() > 0.1


def test_filter_follows_its_node_equations(tmp_path):
    readings = np.array([[float(word) for word in line.split()[1:]]
                         for line in run_alone(tmp_path, "filter", "filter_tb.sv").splitlines()
                         if line.startswith("vctrl ")])
    assert readings.shape == (6, 2)
    # the samples read the refresh 0.1 ps before them, counted from PD falling at 1 ns
    times = (np.round(readings[:, 0], 3) - 1) * 1e-9
    expected = filter_reference(times, 10e3, 50e-12, 2e-12, 20e-6, 9e-9, 59e-9)
    assert readings[:, 1] == pytest.approx(expected, rel=1e-6, abs=1e-9)
    assert readings[-1, 1] == pytest.approx(20e-6 * 50e-9 / 52e-12, rel=1e-4)


# THE MODEL IN ICARUS

def test_wake_up_locks_at_the_table_voltage(vvp, tmp_path):
    scalars, volts, hertz, wake = read_case()
    params = tmp_path / "params.txt"
    params.write_text(model.parameter_text(scalars, volts, hertz, wake))
    samples = tmp_path / "vctrl.txt"
    edges = model.run_model(vvp, params, tmp_path / "edges.txt", 24, extra=(f"+vctrl={samples}",))
    settle = model.settling_time(edges, 24, model.PD_FALL_S)
    assert 1e-6 < settle < 8e-6
    assert edges[0] > model.PD_FALL_S
    periods = np.diff(edges[edges > 9e-6])
    assert 1 / periods.mean() == pytest.approx(240e6, rel=1e-4)
    vlock, _ = model.lock_point(volts, hertz, 240e6)
    level = np.loadtxt(samples)
    assert level[-1, 1] == pytest.approx(vlock, abs=2e-3)
    assert np.all(level[level[:, 0] < model.PD_FALL_S, 1] == 0)


def test_pump_follows_its_wake_up_profile(vvp, tmp_path):
    scalars, volts, hertz, _ = read_case()
    # no current for 1 us, then the up source alone at twice its final current for 10 ns
    bins = int(1e-6 / model.WAKE_BIN_S)
    wake = ([0.0] * bins + [2.0], [0.0] * bins + [0.0])
    params = tmp_path / "params.txt"
    params.write_text(model.parameter_text(scalars, volts, hertz, wake))
    samples = tmp_path / "vctrl.txt"
    model.run_model(vvp, params, tmp_path / "edges.txt", 24, stop_s=1.5e-6, extra=(f"+vctrl={samples}",))
    level = np.loadtxt(samples)
    assert np.all(level[level[:, 0] < model.PD_FALL_S + 1e-6, 1] == 0)
    assert level[-1, 1] > 0.05


def linear_step(icp, kvco, ratio, r, c1, c2, pole_hz=math.inf, step=0.01, span=6e-6, dt=1e-9):
    """Output frequency of the linear loop whose open loop is that of the margin, after a reference step.

    The pump's packets are taken as a mean current Icp x phase error (in cycles), half a reference period late."""
    period = 1 / margin.REFERENCE_HZ
    late = int(round(period / 2 / dt))
    errors = np.zeros(int(span / dt))
    out = np.zeros_like(errors)
    theta = v1 = v2 = lagged = 0.0
    share = 1 - math.exp(-2 * math.pi * pole_hz * dt)
    for k in range(errors.size):
        current = icp * errors[k - late] if k >= late else 0.0
        lagged += (v2 - lagged) * share
        hertz = ratio * margin.REFERENCE_HZ + kvco * lagged
        theta += (margin.REFERENCE_HZ * (1 + step) - hertz / ratio) * dt
        errors[k] = theta
        through = (v2 - v1) / r
        v2 += (current - through) / c2 * dt
        v1 += through / c1 * dt
        out[k] = hertz
    return out


def test_step_overshoot_agrees_with_the_margin(vvp, tmp_path):
    scalars, volts, hertz, wake = read_case()
    params = tmp_path / "params.txt"
    params.write_text(model.parameter_text(scalars, volts, hertz, wake))
    ratio, step_at = 24, 4.5e-6
    edges = model.run_model(vvp, params, tmp_path / "edges.txt", ratio, stop_s=9e-6,
                            extra=(f"+ref_step_us={step_at * 1e6}", "+ref_period_after_ns=99"))
    time, found = frequency_after(edges, ratio)
    before = found[(time > step_at - 0.5e-6) & (time < step_at)].mean()
    after = found[time > 8.5e-6].mean()
    assert after / before == pytest.approx(100 / 99, rel=1e-3)
    overshoot = (found[time > step_at].max() - after) / (after - before)

    _, kvco = model.lock_point(volts, hertz, ratio * 10e6)
    icp = (scalars["i_up_a"] + scalars["i_dn_a"]) / 2
    pole = scalars["vtoi_pole_hz"]
    pm, _ = margin.phase_margin(icp, kvco, ratio, scalars["r_ohm"], scalars["c1_f"], scalars["c2_f"], pole)
    assert 45 < pm < 65
    linear = linear_step(icp, kvco, ratio, scalars["r_ohm"], scalars["c1_f"], scalars["c2_f"], pole, step=1 / 99)
    predicted = (linear.max() - linear[-1]) / (linear[-1] - linear[0])
    assert 0.1 < predicted < 0.4
    assert overshoot == pytest.approx(predicted, rel=0.3)


def test_linear_step_follows_the_gain():
    scalars, volts, hertz, _ = read_case()
    _, kvco = model.lock_point(volts, hertz, 240e6)
    elements = (scalars["r_ohm"], scalars["c1_f"], scalars["c2_f"])
    overshoot = []
    for icp in (20e-6, 5e-6):
        out = linear_step(icp, kvco, 24, *elements, span=12e-6)
        overshoot.append((out.max() - out[-1]) / (out[-1] - out[0]))
    assert overshoot[1] > overshoot[0] + 0.1


# PARAMETER FILE

def run_with(vvp, tmp_path, text):
    params = tmp_path / "params.txt"
    params.write_text(text)
    return model.run_model(vvp, params, tmp_path / "edges.txt", 24, stop_s=0.5e-6)


def test_missing_parameter_file_stops_the_model(vvp, tmp_path):
    with pytest.raises(model.ModelError, match="cannot open"):
        model.run_model(vvp, tmp_path / "absent.txt", tmp_path / "edges.txt", 24, stop_s=0.5e-6)


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("r_ohm 1.193474084e+04", "r_ohm twelve"), "no number"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("wake")), "no wake"),
    (lambda text: text.replace("wake 1.000000e-08", "wake 0.000000e+00"), "must start at 0 and rise"),
    (lambda text: text.replace("wake 2.000000e-08 6.150600 0.001792", "wake 2.000000e-08 6.150600"), "garbled wake"),
    (lambda text: text.replace("c2_f", "c3_f"), "unknown parameter"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("c1_f")), "lacks"),
    (lambda text: text.replace("i_dn_a 1.943380000e-05", "i_dn_a -1.943380000e-05"), "out of range"),
    (lambda text: text.replace("vco 0.200000", "vco 0.600000"), "must rise"),
    (lambda text: text.replace("vco 0.900000 4.555281082e+08", "vco 0.900000"), "garbled vco"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("vco 0.")), "vco points"),
    (lambda text: "", "lacks"),
    (lambda text: text.replace("vtoi_pole_hz 5.725900000e+07", "vtoi_pole_hz -5.725900000e+07"), "out of range"),
    (lambda text: text.replace("vtoi_pole_hz 5.725900000e+07", "vtoi_pole_hz 5.725900000e+14"), "out of range"),
    (lambda text: text.replace("vtoi_pole_hz 5.725900000e+07", "vtoi_pole_hz fast"), "no number"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("vtoi_pole_hz")), "lacks"),
])
def test_garbled_parameter_file_stops_the_model(vvp, tmp_path, change, says):
    with pytest.raises(model.ModelError, match=says):
        run_with(vvp, tmp_path, change(PARAMETERS.read_text()))


def test_clean_parameter_file_runs(vvp, tmp_path):
    assert run_with(vvp, tmp_path, PARAMETERS.read_text()).size > 10


# TUNING TABLE

def test_table_levels_run_down_from_the_supply_through_the_window_then_below():
    assert model.table_levels(1.2) == [1.2, 1.1, 1.0, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1]
    assert model.table_levels(1.2, 0.05)[3:7] == [0.9, 0.85, 0.8, 0.75]
    low = model.table_levels(1.08)
    assert low[:4] == [1.08, 0.98, 0.88, 0.78] and low[-4:] == [0.38, 0.3, 0.2, 0.1]
    high = model.table_levels(1.32)
    assert high[-4:] == [0.32, 0.3, 0.2, 0.1]


def test_tuning_table_sorts_and_checks():
    volts, hertz = model.tuning_table([0.9, 0.6, 0.3, 0.1], [450e6, 300e6, 140e6, 0.0])
    assert volts.tolist() == [0.1, 0.3, 0.6, 0.9]
    assert hertz.tolist() == [0.0, 140e6, 300e6, 450e6]
    with pytest.raises(model.ModelError, match="did not run"):
        model.tuning_table([0.9, 0.6, 0.3], [450e6, 300e6, 0.0])
    with pytest.raises(model.ModelError, match="does not rise"):
        model.tuning_table([0.9, 0.6, 0.3], [300e6, 450e6, 140e6])
    with pytest.raises(model.ModelError, match="twice"):
        model.tuning_table([0.9, 0.9, 0.3], [450e6, 451e6, 140e6])


def test_lock_point_and_gain():
    volts, hertz = [0.3, 0.5, 0.7], [150e6, 250e6, 350e6 + 40e6]
    assert model.lock_point(volts, hertz, 200e6) == pytest.approx((0.4, 500e6))
    assert model.lock_point(volts, hertz, 320e6) == pytest.approx((0.6, 700e6))
    for target in (100e6, 400e6):
        with pytest.raises(model.ModelError, match="does not cross"):
            model.lock_point(volts, hertz, target)


# FILTER

def admittance(hz, r, c1, c2):
    return 1 / margin.impedance(hz, r, c1, c2)


def test_filter_elements_from_two_frequencies():
    r, c1, c2 = 12e3, 55e-12, 1.25e-12
    found = model.filter_elements(1e3, admittance(1e3, r, c1, c2), 100e6, admittance(100e6, r, c1, c2))
    assert found == pytest.approx((r, c1, c2), rel=1e-3)
    wide = model.filter_elements(1e3, admittance(1e3, 2 * r, c1, c2), 100e6, admittance(100e6, 2 * r, c1, c2))
    assert wide == pytest.approx((2 * r, c1, c2), rel=1e-3)


def test_filter_elements_with_a_short_resistor():
    # at a tenth of the resistor C1 is no longer a short at 100 MHz next to R
    r, c1, c2 = 1.2e3, 55e-12, 1.25e-12
    found = model.filter_elements(1e3, admittance(1e3, r, c1, c2), 100e6, admittance(100e6, r, c1, c2))
    assert found == pytest.approx((r, c1, c2), rel=1e-3)


def test_filter_elements_reject_swapped_or_odd_readings():
    r, c1, c2 = 12e3, 55e-12, 1.25e-12
    low, high = admittance(1e3, r, c1, c2), admittance(100e6, r, c1, c2)
    with pytest.raises(model.ModelError, match="rising order"):
        model.filter_elements(100e6, high, 1e3, low)
    with pytest.raises(model.ModelError, match="give|no C2|not a series RC"):
        model.filter_elements(1e3, high, 100e6, low)
    middle = [(1e6, admittance(1e6, r, c1, c2))]
    with pytest.raises(model.ModelError, match="give"):
        model.filter_elements(1e3, low, 100e6, admittance(3e6, r, c1, c2) * 33.3, checks=middle)
    with pytest.raises(model.ModelError, match="not a series RC"):
        model.filter_elements(1e3, low, 100e6, complex(-high.real, high.imag))


# V-TO-I POLE

GRID = np.geomspace(1e4, 1e10, 241)


def first_order(hz, pole_hz, gain=1.0):
    return gain / np.abs(1 + 1j * hz / pole_hz)


def test_pole_of_a_first_order_response():
    assert model.pole_frequency(GRID, first_order(GRID, 57e6)) == pytest.approx(57e6, rel=2e-3)
    assert model.pole_frequency(GRID, first_order(GRID, 114e6)) == pytest.approx(114e6, rel=2e-3)
    assert model.pole_frequency(GRID, first_order(GRID, 1.5e6, gain=0.97)) == pytest.approx(1.5e6, rel=2e-3)


def test_pole_after_peaking():
    # second order with Q = 0.9: |H|^2 = 1/2 where (1 - x^2)^2 + (x / Q)^2 = 2, x = f / f0
    f0, q = 20e6, 0.9
    x = GRID / f0
    response = 1 / np.abs(1 - x ** 2 + 1j * x / q)
    a = 2 - 1 / q ** 2
    expected = f0 * math.sqrt((a + math.sqrt(a ** 2 + 4)) / 2)
    assert response.max() > 1.05
    assert model.pole_frequency(GRID, response) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("hz, gain, says", [
    (GRID, np.ones_like(GRID), "does not fall"),
    (GRID[:100], first_order(GRID[:100], 57e6), "does not fall"),
    (GRID, first_order(GRID, 57e6)[::-1], "starts below|does not fall"),
    (GRID[::-1], first_order(GRID, 57e6), "do not rise"),
    (GRID, np.where(GRID > 1e8, np.nan, 1.0), "not a positive"),
    (GRID, -first_order(GRID, 57e6), "not a positive"),
    (GRID[:-1], first_order(GRID, 57e6), "two points"),
    (GRID[:1], first_order(GRID[:1], 57e6), "two points"),
])
def test_pole_rejects_a_bad_response(hz, gain, says):
    with pytest.raises(model.ModelError, match=says):
        model.pole_frequency(hz, gain)


def test_pole_from_a_written_file(tmp_path):
    path = tmp_path / "vtoi_n24.txt"
    path.write_text("".join(f" {f:.10e}  {g:.10e} \n" for f, g in zip(GRID, first_order(GRID, 33.9e6))))
    assert model.pole_frequency(*model.read_columns(path)) == pytest.approx(33.9e6, rel=2e-3)


@pytest.mark.parametrize("text, says", [
    (" 1.0e4 1.0\n 1.0e5 abc\n", "line 2"),
    (" 1.0e4 1.0\n 1.0e5 0.9 0.1\n", "line 2"),
    (" 1.0e4 1.0\n", "fewer than two"),
    ("", "fewer than two"),
])
def test_read_columns_rejects_a_garbled_file(tmp_path, text, says):
    path = tmp_path / "vtoi.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=says):
        model.read_columns(path)


def test_read_columns_needs_the_file(tmp_path):
    with pytest.raises(model.ModelError, match="no such file"):
        model.read_columns(tmp_path / "absent.txt")


# WAKE-UP

def test_settled_after_an_exponential():
    time = np.linspace(0, 3e-6, 30001)
    start = 0.1e-6
    level = np.where(time < start, 0.0, 0.5 * (1 - np.exp(-(time - start) / 0.2e-6)))
    # within 2% once exp(-t / tau) < 0.02
    assert model.settled_after(time, level, start, 0.5, 0.02) == pytest.approx(0.2e-6 * math.log(50), rel=1e-3)
    falling = np.where(time < start, 1.0, 0.5 + 0.5 * np.exp(-(time - start) / 0.1e-6))
    assert model.settled_after(time, falling, start, 0.5, 0.02) == pytest.approx(0.1e-6 * math.log(50), rel=1e-3)


def test_settled_after_rejects_a_line_still_moving():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(model.ModelError, match="still off"):
        model.settled_after(time, time, 0.0, 0.5e-6, 0.02)
    with pytest.raises(model.ModelError, match="not finite"):
        model.settled_after(time, np.full_like(time, np.nan), 0.0, 1.0, 0.02)


def test_wake_profile_keeps_the_charge_of_a_spike():
    time = np.linspace(0, 2e-6, 200001)
    start, final = 0.1e-6, 20e-6
    current = np.where(time < start, 0.0, final)
    spike = (time >= 0.125e-6) & (time < 0.126e-6)
    current[spike] += 1e-3
    shares = model.wake_profile(time, current, start, final, span=0.1e-6, step=10e-9)
    assert len(shares) == 10
    assert shares[2] == pytest.approx(1 + 1e-3 * 1e-9 / 10e-9 / final, rel=1e-2)
    assert shares[0] == pytest.approx(1.0) and shares[5] == pytest.approx(1.0)
    down = model.wake_profile(time, -current, start, -final, span=0.1e-6, step=10e-9)
    assert down == pytest.approx(shares)


def test_wake_profile_rejects_a_missing_current():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(model.ModelError, match="final"):
        model.wake_profile(time, time, 0.0, 0.0)
    with pytest.raises(model.ModelError, match="outside"):
        model.wake_profile(time, time, 0.5e-6, 1.0, span=1e-6)


def test_parameter_text_needs_both_profiles():
    scalars, volts, hertz, (up, dn) = read_case()
    with pytest.raises(model.ModelError, match="same number"):
        model.parameter_text(scalars, volts, hertz, (up, dn[:-1]))
    with pytest.raises(model.ModelError, match="same number"):
        model.parameter_text(scalars, volts, hertz, ([], []))


# JITTER

def test_period_jitter_of_a_known_stage():
    # 4 ns period, 1e-23 A^2/Hz and 40 uA on both sides: sqrt(T / 2 x S) / I
    assert model.period_jitter(4e-9, 1e-23, 40e-6, 1e-23, 40e-6) == pytest.approx(
        math.sqrt(2e-9 * 1e-23) / 40e-6, rel=1e-12)
    one = model.period_jitter(4e-9, 4e-23, 40e-6, 1e-23, 20e-6)
    other = model.period_jitter(4e-9, 1e-23, 20e-6, 4e-23, 40e-6)
    assert one == pytest.approx(other) == pytest.approx(math.sqrt(1e-9 * 2 * 2.5e-14), rel=1e-12)


@pytest.mark.parametrize("field", range(5))
def test_period_jitter_rejects_a_missing_value(field):
    values = [4e-9, 1e-23, 40e-6, 1e-23, 40e-6]
    values[field] = 0.0
    with pytest.raises(model.ModelError, match="positive"):
        model.period_jitter(*values)


def test_relative_gain_of_a_linear_current():
    # 40 uA rising by 0.3 uA per 5 mV: 1.5 /V; a PMOS line that lowers its current reads the negative
    assert model.relative_gain(39.7e-6, 40.3e-6, 40e-6, 5e-3) == pytest.approx(1.5, rel=1e-9)
    assert model.relative_gain(40.3e-6, 39.7e-6, 40e-6, 5e-3) == pytest.approx(-1.5, rel=1e-9)
    assert model.relative_gain(39.7e-6, 40.3e-6, 40e-6, 10e-3) == pytest.approx(0.75, rel=1e-9)


@pytest.mark.parametrize("values", [(1e-6, 2e-6, 0.0, 5e-3), (1e-6, 2e-6, 1e-6, 0.0), (float("nan"), 2e-6, 1e-6, 5e-3),
                                    (1e-6, None, 1e-6, 5e-3), (1e-6, "2e-6", 1e-6, 5e-3)])
def test_relative_gain_rejects_a_missing_value(values):
    with pytest.raises(model.ModelError, match="bias gain"):
        model.relative_gain(*values)


WIDE = np.geomspace(1e3, 1e12, 181)


def test_shared_jitter_of_white_frequency_noise():
    # the integral of sinc^2(f T) from 0 up is 1 / (2 T), so sigma = sqrt(S T / 2)
    period, level = 4e-9, 1e-14
    found = model.shared_jitter(period, WIDE, np.full_like(WIDE, level), 1e3)
    assert found == pytest.approx(math.sqrt(level * period / 2), rel=2e-3)
    doubled = model.shared_jitter(2 * period, WIDE, np.full_like(WIDE, level), 1e3)
    assert doubled / found == pytest.approx(math.sqrt(2), rel=2e-3)


def test_shared_jitter_of_a_narrow_band():
    # S up to 1 MHz and nothing to speak of above, where sinc^2 is 1 within 1e-4: sigma = T sqrt(S (1 MHz - low))
    hz = np.array([1e3, 1e4, 1e5, 1e6, 1.000001e6, 1e7, 1e9])
    level = np.array([4e-12, 4e-12, 4e-12, 4e-12, 1e-30, 1e-30, 1e-30])
    period = 4e-9
    assert model.shared_jitter(period, hz, level, 1e5) == pytest.approx(period * math.sqrt(4e-12 * 0.9e6), rel=1e-3)
    assert model.shared_jitter(period, hz, level, 1e3) == pytest.approx(period * math.sqrt(4e-12 * 0.999e6), rel=1e-3)


@pytest.mark.parametrize("period, hz, level, low, says", [
    (4e-9, WIDE, np.full_like(WIDE, 1e-14), 1e2, "outside"),
    (4e-9, WIDE, np.full_like(WIDE, 1e-14), 1e12, "outside"),
    (0.0, WIDE, np.full_like(WIDE, 1e-14), 1e3, "positive period"),
    (4e-9, WIDE, np.full_like(WIDE, -1e-14), 1e3, "not a positive"),
    (4e-9, WIDE, np.where(WIDE > 1e6, np.nan, 1e-14), 1e3, "not a positive"),
    (4e-9, WIDE[::-1], np.full_like(WIDE, 1e-14), 1e3, "do not rise"),
    (4e-9, WIDE[:-1], np.full_like(WIDE, 1e-14), 1e3, "two points"),
])
def test_shared_jitter_rejects_a_bad_spectrum(period, hz, level, low, says):
    with pytest.raises(model.ModelError, match=says):
        model.shared_jitter(period, hz, level, low)


# DECK OUTPUT

def test_rows_read_every_name():
    text = "junk\nmodelrow i_up_a 1.9E-05\nmodelrow i_dn_a 2.0e-5\n"
    assert model.rows(text, ("i_up_a", "i_dn_a")) == {"i_up_a": 1.9e-5, "i_dn_a": 2.0e-5}
    with pytest.raises(model.ModelError, match="i_dn_a"):
        model.rows("modelrow i_up_a 1.9e-5\n", ("i_up_a", "i_dn_a"))
    with pytest.raises(model.ModelError, match="garbled"):
        model.rows("modelrow i_up_a 1.9e-5x\n", ("i_up_a",))
    with pytest.raises(model.ModelError, match="w_up_s"):
        model.rows("modelrow w_up_s nan\n", ("w_up_s",))


def test_whole_numbers_from_the_environment():
    assert model.whole("SIGNOFF_N", "24.0") == 24
    with pytest.raises(model.ModelError, match="whole"):
        model.whole("SIGNOFF_N", "24.5")
    with pytest.raises(ValueError):
        model.whole("SIGNOFF_N", "n24")


def test_iverilog_is_installed():
    done = subprocess.run(["iverilog", "-V"], capture_output=True, text=True)
    assert done.returncode == 0


# NGSPICE RUNS

def small_deck(level):
    return "\n".join(["* divider", "v1 a 0 pulse(0 1 1n 1n 1n 20n 40n)", "r1 a b 1k", "r2 b 0 1k", ".control", "tran 1n 10n",
                      f"meas tran t_cross when v(b)={level}", "echo modelrow t_cross_s $&t_cross",
                      ".endc", ".end", ""])


def test_a_measure_that_does_not_come_out_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    with pytest.raises(model.ModelError):
        model.simulate(tmp_path, "small", small_deck(0.9), 27, ("t_cross_s",))


def test_a_clean_run_gives_its_rows(tmp_path):
    # b is half of a, which ramps from 0 to 1 V between 1 and 2 ns
    found = model.simulate(tmp_path, "small", small_deck(0.25), 27, ("t_cross_s",))
    assert found["t_cross_s"] == pytest.approx(1.5e-9, rel=1e-3)
