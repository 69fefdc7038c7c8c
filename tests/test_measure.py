import math
from pathlib import Path

import numpy as np
import pytest

from alcove import measure
from alcove.measure import (
    NotSettled,
    frame_averages,
    frame_charges,
    gain_db,
    read_wrdata,
    rin_from_windows,
    settling_time,
    sine_fit,
    worst,
)

CASES = Path(__file__).parent / "cases"


def uneven_grid(stop, smallest, largest, seed=7):
    """Random steps between smallest and largest, as an adaptive simulator leaves them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(2 * stop / (smallest + largest)) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


# WRDATA FILES

def test_read_pairs():
    data = read_wrdata(CASES / "wrdata_pairs.txt", ["v(a)", "v(b)"])
    assert np.allclose(data["time"], [0, 1e-6, 2e-6, 3e-6, 4e-6])
    assert np.allclose(data["v(a)"], [0, 0.1, 0.2, 0.3, 0.4])
    assert np.allclose(data["v(b)"], [0, -1, -2, -3, -4])


def test_read_single_scale_with_names():
    data = read_wrdata(CASES / "wrdata_single_names.txt", ["v(a)", "v(b)"], single_scale=True)
    assert np.allclose(data["time"], [0, 1e-6, 2e-6, 3e-6, 4e-6])
    assert np.allclose(data["v(a)"], [0, 0.1, 0.2, 0.3, 0.4])
    assert np.allclose(data["v(b)"], [0, -1, -2, -3, -4])


def test_read_ngspice_rc_step():
    # 1 kOhm into 1 nF, driven by a 1 V step with a 1 ns edge
    data = read_wrdata(CASES / "wrdata_rc_step.txt", ["v(a)", "v(b)"])
    late = data["time"] > 10e-9
    expected = 1 - np.exp(-(data["time"][late] - 0.5e-9) / 1e-6)
    assert np.allclose(data["v(a)"][late], 1.0)
    assert np.max(np.abs(data["v(b)"][late] - expected)) < 2e-3


@pytest.mark.parametrize("name, single_scale", [
    ("wrdata_no_such_file.txt", False),
    ("wrdata_empty.txt", False),
    ("wrdata_garbled.txt", False),
    ("wrdata_nan.txt", False),
    ("wrdata_three_columns.txt", False),
    ("wrdata_pairs.txt", True),
    ("wrdata_single_names.txt", False),
    ("wrdata_backwards.txt", False),
    ("wrdata_one_row.txt", False),
    ("wrdata_unequal_time.txt", False),
])
def test_read_rejects(name, single_scale):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name, ["v(a)", "v(b)"], single_scale=single_scale)


def test_read_rejects_other_names():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_single_names.txt", ["v(a)", "v(c)"], single_scale=True)


# SINE FIT

def test_sine_fit_uneven_grid():
    t = uneven_grid(5e-3, 0.5e-6, 20e-6)
    y = 0.3 + 1e-3 * np.sin(2 * math.pi * 1e3 * t + 0.7) + 2e-4 * np.sin(2 * math.pi * 2e3 * t)
    amplitude, phase, offset = sine_fit(t, y, 1e3, 0.55e-3, 3)
    assert amplitude == pytest.approx(1e-3, rel=1e-3)
    assert phase == pytest.approx(0.7, abs=1e-3)
    assert offset == pytest.approx(0.3, abs=1e-6)


def test_sine_fit_cosine_phase():
    t = uneven_grid(2e-3, 1e-6, 10e-6, seed=3)
    y = -2.0 * np.cos(2 * math.pi * 1e3 * t)
    amplitude, phase, offset = sine_fit(t, y, 1e3, 0.2e-3, 1)
    assert amplitude == pytest.approx(2.0, rel=1e-3)
    assert phase == pytest.approx(-math.pi / 2, abs=1e-3)
    assert offset == pytest.approx(0.0, abs=1e-3)


def test_sine_fit_rejects_short_inputs():
    t = np.linspace(0, 3e-3, 30)
    y = np.sin(2 * math.pi * 1e3 * t)
    with pytest.raises(ValueError):
        sine_fit(t, y, 1e3, 0.0, 3)
    t = np.linspace(0, 3e-3, 3001)
    y = np.sin(2 * math.pi * 1e3 * t)
    with pytest.raises(ValueError):
        sine_fit(t, y, 1e3, 0.5e-3, 3)
    with pytest.raises(ValueError):
        sine_fit(t, y, 1e3, 0.0, 1.5)
    with pytest.raises(ValueError):
        sine_fit(t, y[:-1], 1e3, 0.0, 1)
    y[100] = np.nan
    with pytest.raises(ValueError):
        sine_fit(t, y, 1e3, 0.0, 1)


# GAIN

def test_gain_db_known():
    t = uneven_grid(4e-3, 0.5e-6, 10e-6, seed=11)
    phase = 2 * math.pi * 1e3 * t
    vin = 1e-3 * np.sin(phase)
    vout = 0.01 + 1e-3 * 10 ** (30.9 / 20) * np.sin(phase + 0.2)
    assert gain_db(t, vin, vout, 1e3, 0.5e-3, 3) == pytest.approx(30.9, abs=1e-3)
    assert gain_db(t, vout, vin, 1e3, 0.5e-3, 3) == pytest.approx(-30.9, abs=1e-3)


# FRAME WINDOWS

def test_frame_charges_constant_and_decay():
    current, charge, tau, start = 100e-12, 50e-15, 20e-6, 3e-6
    t = uneven_grid(200e-6, 1e-9, 40e-9, seed=5)
    i = current + np.where(t >= start, charge / tau * np.exp(-(t - start) / tau), 0.0)
    t0, frame = 7.3e-6, 10e-6
    edges = t0 + frame * np.arange(11)
    expected = current * frame + charge * (np.exp(-(edges[:-1] - start) / tau) - np.exp(-(edges[1:] - start) / tau))
    charges = frame_charges(t, i, t0, frame, 10)
    assert len(charges) == 10
    assert np.max(np.abs(charges - expected)) < 1e-18


def test_frame_averages_ramp():
    t = uneven_grid(100e-6, 10e-9, 200e-9, seed=9)
    y = 2e3 * t - 0.1
    t0, frame = 12.5e-6, 10e-6
    middles = t0 + frame * (np.arange(5) + 0.5)
    assert np.allclose(frame_averages(t, y, t0, frame, 5), 2e3 * middles - 0.1, rtol=0, atol=1e-9)


def test_frame_windows_reject_bad_inputs():
    t = np.linspace(0, 50e-6, 501)
    y = np.ones_like(t)
    with pytest.raises(ValueError):
        frame_charges(t, y, 0.0, 10e-6, 6)
    with pytest.raises(ValueError):
        frame_charges(t, y, -1e-6, 10e-6, 2)
    with pytest.raises(ValueError):
        frame_averages(t, y, 0.0, 0.0, 2)
    with pytest.raises(ValueError):
        frame_averages(t, y, 0.0, 10e-6, 0)
    with pytest.raises(ValueError):
        frame_averages(t[::-1], y, 0.0, 10e-6, 2)
    with pytest.raises(ValueError):
        frame_averages(t[:1], y[:1], 0.0, 10e-6, 1)


# INPUT RESISTANCE

def test_rin_known_resistor():
    # 50 MOhm at +-5 mV with 3 fC a frame of common offset, 10 us frames
    frame, offset = 10e-6, 3e-15
    q_pos = np.full(2, offset + 5e-3 / 50e6 * frame)
    q_neg = np.full(3, offset - 5e-3 / 50e6 * frame)
    assert rin_from_windows(q_pos, q_neg, 5e-3, -5e-3, frame) == pytest.approx(50e6, rel=1e-9)


def test_rin_from_simulated_current():
    frame, resistance = 10e-6, 50e6
    t = uneven_grid(400e-6, 5e-9, 50e-9, seed=13)
    step = 200e-6
    v = np.where(t < step, 5e-3, -5e-3)
    since = np.where(t < step, t, t - step)
    i = v / resistance + 20e-15 / 15e-6 * np.exp(-since / 15e-6)
    q_pos = frame_charges(t, i, 170e-6, frame, 2)
    q_neg = frame_charges(t, i, 370e-6, frame, 2)
    assert rin_from_windows(q_pos, q_neg, 5e-3, -5e-3, frame) == pytest.approx(resistance, rel=1e-3)


def test_rin_negative():
    frame = 10e-6
    q_pos = np.full(2, -1e-15)
    q_neg = np.full(2, 1e-15)
    assert rin_from_windows(q_pos, q_neg, 5e-3, -5e-3, frame) == pytest.approx(-50e6, rel=1e-9)


def test_rin_not_settled():
    frame = 10e-6
    settled = [1e-15, 1e-15]
    with pytest.raises(NotSettled):
        rin_from_windows([1e-15, 1.2e-15], [-1e-15, -1e-15], 5e-3, -5e-3, frame)
    with pytest.raises(NotSettled):
        rin_from_windows(settled, [-1.3e-15, -1e-15], 5e-3, -5e-3, frame)
    assert rin_from_windows([1e-15, 1.05e-15], [-1e-15, -1e-15], 5e-3, -5e-3, frame) > 0


def test_rin_rejects_short_windows():
    with pytest.raises(ValueError):
        rin_from_windows([1e-15], [-1e-15, -1e-15], 5e-3, -5e-3, 10e-6)
    with pytest.raises(ValueError):
        rin_from_windows([1e-15, np.nan], [-1e-15, -1e-15], 5e-3, -5e-3, 10e-6)


# SETTLING

def test_settling_first_order_step():
    # 1% of a first-order step is reached after tau ln(100)
    tau = 10e-6
    t_ends = np.arange(1, 201) * 1e-6
    settled = tau * math.log(100)
    for final in (0.35, -2.0):
        values = final * (1 - np.exp(-t_ends / tau))
        result = settling_time(t_ends, values, final)
        assert settled <= result < settled + 1e-6
        assert result == pytest.approx(47e-6)


def test_settling_after_late_excursion():
    t_ends = np.arange(1, 11) * 10e-6
    values = np.array([0.0, 0.9, 1.0, 1.0, 1.02, 1.0, 1.005, 1.0, 1.0, 1.0])
    assert settling_time(t_ends, values, 1.0) == pytest.approx(60e-6)


def test_settling_rejects():
    t_ends = np.arange(1, 6) * 10e-6
    with pytest.raises(NotSettled):
        settling_time(t_ends, [0.0, 0.5, 0.9, 1.0, 0.98], 1.0)
    with pytest.raises(ValueError):
        settling_time(t_ends, [0.0, 0.5, 0.9, 1.0, 1.0], 0.0)
    with pytest.raises(ValueError):
        settling_time([], [], 1.0)
    with pytest.raises(ValueError):
        settling_time(t_ends, [0.0, 0.5, np.nan, 1.0, 1.0], 1.0)


# WORST CASE

def test_worst_both_orders():
    forward = {"tt": 30.1, "ss_cold": 29.2, "ff_hot": 31.0}
    backward = dict(reversed(list(forward.items())))
    for values in (forward, backward):
        assert worst(values, "min") == ("ss_cold", 29.2)
        assert worst(values, "max") == ("ff_hot", 31.0)


def test_worst_rejects():
    with pytest.raises(ValueError):
        worst({}, "min")
    with pytest.raises(ValueError):
        worst({"tt": 1.0}, "largest")
    with pytest.raises(ValueError):
        worst({"tt": 1.0, "ss_cold": math.nan}, "max")


def test_edges_of_a_known_square_wave():
    time = np.linspace(0, 9e-6, 9001)
    square = np.where((time % 4e-6) < 2e-6, 1.8, 0.0)
    assert measure.falling_edges(time, square, 0.9) == pytest.approx([2e-6, 6e-6], abs=2e-9)
    assert measure.rising_edges(time, square, 0.9) == pytest.approx([4e-6, 8e-6], abs=2e-9)


def test_valid_instants_merge_both_holds_in_order():
    time = np.linspace(0, 20e-6, 20001)
    hold_a = np.where((time > 3e-6) & (time < 5e-6), 1.8, 0.0)
    hold_b = np.where((time > 1e-6) & (time < 2e-6), 1.8, 0.0)
    instants = measure.valid_instants(time, [hold_a, hold_b], 0.9, 50e-9)
    assert instants == pytest.approx([2e-6 - 50e-9, 5e-6 - 50e-9], abs=2e-9)
    with pytest.raises(ValueError):
        measure.valid_instants(time, [np.zeros_like(time)], 0.9, 50e-9)


def test_values_at_reject_instants_beyond_the_record():
    time = np.linspace(0, 1, 11)
    assert measure.values_at(time, 2 * time, [0.25]) == pytest.approx([0.5])
    with pytest.raises(ValueError):
        measure.values_at(time, time, [1.5])


def test_window_ripple_known_step_both_orders():
    time = np.linspace(0, 4e-6, 4001)
    value = np.where(time < 1.5e-6, 1.01, 1.0)
    value = np.where(time > 2.5e-6, np.where(time < 3.2e-6, 0.996, 1.0), value)
    # a 1% step 0.5 us before the first end, a 0.4% dip in the second window
    for ends in ([2e-6, 3.9e-6], [3.9e-6, 2e-6]):
        assert measure.window_ripple(time, value, ends, 0.6e-6) == pytest.approx(0.01, rel=1e-6)
    assert measure.window_ripple(time, value, [3.9e-6], 1.0e-6) == pytest.approx(0.004, rel=1e-6)


def test_window_ripple_rejects_a_zero_value_and_no_window():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        measure.window_ripple(time, np.zeros_like(time), [1e-6], 0.5e-6)
    with pytest.raises(ValueError):
        measure.window_ripple(time, np.ones_like(time), [], 0.5e-6)


def test_harmonics_of_a_known_cubic():
    # x + 0.01 x^3 with x = 4 sin: H1 = 4 + 0.01 * 3/4 * 64, H3 = 0.01 * 64/4
    time = np.arange(200) * 5e-6
    x = 4 * np.sin(2 * math.pi * 1e3 * time)
    amplitudes = measure.harmonic_amplitudes(time, x + 0.01 * x**3 + 0.2, 1e3, 5)
    assert amplitudes[0] == pytest.approx(4.48, rel=1e-9)
    assert amplitudes[2] == pytest.approx(0.16, rel=1e-9)
    assert amplitudes[1] == pytest.approx(0, abs=1e-12)
    assert measure.thd_db(amplitudes) == pytest.approx(20 * math.log10(0.16 / 4.48), abs=1e-9)


def test_harmonics_of_a_known_square_law():
    # sin^2 = (1 - cos 2wt)/2, so H2 = 0.5 a^2 of the fundamental's a
    time = np.arange(400) * 5e-6
    x = 0.5 * np.sin(2 * math.pi * 1e3 * time)
    amplitudes = measure.harmonic_amplitudes(time, x + 0.1 * x**2, 1e3, 3)
    assert amplitudes[1] == pytest.approx(0.1 * 0.25 / 2, rel=1e-9)


def test_harmonics_reject_bad_inputs():
    time = np.arange(4) * 5e-6
    with pytest.raises(ValueError):
        measure.harmonic_amplitudes(time, np.ones(4), 1e3, 5)
    with pytest.raises(ValueError):
        measure.thd_db([0.0, 1.0])
    with pytest.raises(ValueError):
        measure.thd_db([1.0])
