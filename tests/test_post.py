import math

import numpy as np
import pytest

from alcove import post
from alcove.measure import NotSettled


def write_wrdata(path, time, vectors):
    columns = []
    for values in vectors:
        columns += [time, values]
    np.savetxt(path, np.column_stack(columns))


def rin_record(resistance, sign=1.0, settle_tau=None):
    """Pin currents of a resistor across the input, +5 mV then -5 mV at RIN_STEP_S."""
    time = np.linspace(0, post.RIN_STOP_S, 39001)
    vsrc = np.where(time < post.RIN_STEP_S, 5e-3, -5e-3)
    current = vsrc / resistance
    if settle_tau is not None:
        after = time >= post.RIN_STEP_S
        current = current + after * 10e-9 * np.exp(-(time - post.RIN_STEP_S) / settle_tau)
    return time, vsrc, sign * current


def test_rin_check_reads_a_known_resistor(tmp_path):
    time, vsrc, current = rin_record(50e6)
    write_wrdata(tmp_path / "rin_wave.txt", time, [current, -current, vsrc, vsrc])
    figures = post.rin_check(tmp_path)
    assert figures["rin_check_mohm"] == pytest.approx(50.0, rel=1e-3)


def test_rin_check_gives_a_negative_resistance_for_a_reversed_current(tmp_path):
    time, vsrc, current = rin_record(50e6, sign=-1.0)
    write_wrdata(tmp_path / "rin_wave.txt", time, [current, -current, vsrc, vsrc])
    assert post.rin_check(tmp_path)["rin_check_mohm"] == pytest.approx(-50.0, rel=1e-3)


def test_rin_check_fails_while_the_window_still_settles(tmp_path):
    time, vsrc, current = rin_record(50e6, settle_tau=60e-6)
    write_wrdata(tmp_path / "rin_wave.txt", time, [current, -current, vsrc, vsrc])
    with pytest.raises(NotSettled):
        post.rin_check(tmp_path)


def test_rin_check_fails_on_a_missing_record(tmp_path):
    with pytest.raises(ValueError):
        post.rin_check(tmp_path)


def hold_phases(time, first_frame=0.0):
    """Hold A in cycles 10 to 14 and hold B in cycles 2 to 6 of every 10 us frame, 1.8 V high."""
    cycle = (np.floor((time - first_frame) / post.CYCLE_S) % 16).astype(int)
    hold_a = np.where((cycle >= 10) & (cycle <= 14), 1.8, 0.0)
    hold_b = np.where((cycle >= 2) & (cycle <= 6), 1.8, 0.0)
    return hold_a, hold_b


def wake_record(tau, ready_after):
    time = np.arange(0, post.WAKE_CASES[-1][2], 5e-9)
    final = 0.175
    vout = np.zeros_like(time)
    ready = np.zeros_like(time)
    for _, enable, stop in post.WAKE_CASES:
        inside = (time >= enable) & (time <= stop)
        vout[inside] = final * (1 - np.exp(-(time[inside] - enable) / tau))
        ready[inside & (time >= enable + ready_after)] = 1.8
    return time, [vout, *hold_phases(time), ready]


def test_wake_time_of_a_known_first_order_settling(tmp_path):
    time, vectors = wake_record(15e-6, 80e-6)
    write_wrdata(tmp_path / "wake_wave.txt", time, vectors)
    figures = post.wake(tmp_path)
    # Holds end every 5 us at x.375 us, so readings fall at x.325 us. The output
    # crosses 99% tau ln(100) = 69.08 us after enable (179.08 us), and the next
    # reading is at 179.325 us.
    assert figures["wake_us"] == pytest.approx(69.325, abs=5e-3)
    assert figures["wake_ramp_us"] == pytest.approx(figures["wake_after_reading_us"], abs=1e-2)
    # READY 80 us after enable; the next reading is 84.325 us after it.
    assert figures["ready_error_pct"] == pytest.approx(ready_error(15e-6, 84.325e-6), rel=1e-3)


def ready_error(tau, after):
    """Worst error of the first-order record at `after` from enable, against each case's
    final value, the mean of its readings in the last two frames."""
    errors = []
    for _, enable, stop in post.WAKE_CASES:
        instants = np.arange(4.325e-6, stop, 5e-6)
        last = instants[instants > stop - post.WAKE_FINAL_FRAMES * post.FRAME_S]
        final = np.mean(1 - np.exp(-(last - enable) / tau))
        errors.append(100 * abs(1 - math.exp(-after / tau) - final) / final)
    return max(errors)


def test_wake_error_at_an_early_ready(tmp_path):
    time, vectors = wake_record(15e-6, 30e-6)
    write_wrdata(tmp_path / "wake_wave.txt", time, vectors)
    figures = post.wake(tmp_path)
    assert figures["ready_error_pct"] == pytest.approx(100 * math.exp(-34.325 / 15), rel=1e-2)
    assert figures["ready_error_pct"] == pytest.approx(ready_error(15e-6, 34.325e-6), rel=1e-3)
    assert figures["ready_error_pct"] > 1


def test_wake_fails_without_ready(tmp_path):
    time, vectors = wake_record(15e-6, 80e-6)
    vectors[3] = np.zeros_like(time)
    write_wrdata(tmp_path / "wake_wave.txt", time, vectors)
    with pytest.raises(SystemExit):
        post.wake(tmp_path)


def rin_macro_record(cm_pos, cm_neg):
    """A 50 MOhm input, a gain of 35 and a known output common mode in each polarity."""
    time, vsrc, current = rin_record(50e6)
    hold_a, hold_b = hold_phases(time)
    vout = 35 * vsrc
    vocm = np.where(time < post.RIN_STEP_S, cm_pos, cm_neg)
    power = np.full_like(time, 5e-6)
    return time, [current, -current, vsrc, vsrc, vout, vocm, power, hold_a, hold_b]


@pytest.mark.parametrize("cm_pos, cm_neg", [(0.83, 0.86), (0.86, 0.83)])
def test_rin_reads_resistance_gain_and_the_output_common_mode_range(tmp_path, cm_pos, cm_neg):
    time, vectors = rin_macro_record(cm_pos, cm_neg)
    write_wrdata(tmp_path / "rin_wave.txt", time, vectors)
    figures = post.rin(tmp_path)
    assert figures["rin_mohm"] == pytest.approx(50.0, rel=1e-3)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(35), abs=0.01)
    assert figures["power_uw"] == pytest.approx(5.0, rel=1e-6)
    assert figures["out_cm_min_v"] == pytest.approx(0.83, abs=1e-9)
    assert figures["out_cm_max_v"] == pytest.approx(0.86, abs=1e-9)


def test_rin_fails_on_a_record_without_the_common_mode(tmp_path):
    time, vectors = rin_macro_record(0.84, 0.84)
    del vectors[5]
    write_wrdata(tmp_path / "rin_wave.txt", time, vectors)
    with pytest.raises(ValueError):
        post.rin(tmp_path)


def test_chain_gain_of_a_known_tone_read_at_the_valid_instants(tmp_path):
    time = np.arange(0, 1.11e-3, 20e-9)
    vin = 2e-3 / 2 * np.sin(2 * math.pi * 1e3 * time)
    hold_a, hold_b = hold_phases(time)
    # The output holds each sample for a half-frame, and between the valid
    # windows it carries a 10% step that a dense fit would read.
    held = 35 * 2e-3 / 2 * np.sin(2 * math.pi * 1e3 * (np.floor(time / 5e-6) * 5e-6))
    gap = (hold_a == 0) & (hold_b == 0)
    vout = held * np.where(gap, 1.1, 1.0) + 0.01
    write_wrdata(tmp_path / "chain_wave.txt", time, [vin, vout, hold_a, hold_b])
    assert post.chain(tmp_path)["gain_db"] == pytest.approx(20 * math.log10(35), abs=0.01)


def test_thd_of_a_known_cubic_read_at_the_valid_instants(tmp_path):
    time = np.arange(0, 1.11e-3, 20e-9)
    vin = 20e-3 * np.sin(2 * math.pi * 1e3 * time)
    hold_a, hold_b = hold_phases(time)
    x = 0.7 * np.sin(2 * math.pi * 1e3 * (np.floor(time / 5e-6) * 5e-6))
    gap = (hold_a == 0) & (hold_b == 0)
    # a cubic in the valid windows, a 5% step outside them
    vout = np.where(gap, 1.05 * x, x - 0.02 * x**3)
    write_wrdata(tmp_path / "thd_wave.txt", time, [vin, vout, hold_a, hold_b])
    figures = post.thd(tmp_path)
    h1 = 0.7 - 0.02 * 0.75 * 0.7**3
    h3 = 0.02 * 0.25 * 0.7**3
    assert figures["h3_dbc"] == pytest.approx(20 * math.log10(h3 / h1), abs=0.05)
    assert figures["thd_dbc"] == pytest.approx(20 * math.log10(h3 / h1), abs=0.05)
