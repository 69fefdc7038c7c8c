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


def test_wake_time_of_a_known_first_order_settling(tmp_path):
    time = np.linspace(0, 560e-6, 56001)
    tau = 15e-6
    final = 0.175
    vout = np.zeros_like(time)
    for enable, stop in ((10e-6, 200e-6), (310e-6, 560e-6)):
        inside = (time >= enable) & (time <= stop)
        vout[inside] = final * (1 - np.exp(-(time[inside] - enable) / tau))
    write_wrdata(tmp_path / "wake_wave.txt", time, [vout])
    figures = post.wake(tmp_path)
    # The frame average first stays within 1% in the window that ends after the
    # output crosses 99%, tau ln(100) = 69 us after enable, with the lag of the average.
    assert figures["wake_us"] == pytest.approx(80.0)
    assert figures["wake_first_us"] == figures["wake_second_us"]


def test_chain_gain_of_a_known_tone(tmp_path):
    time = np.linspace(0, 1.1e-3, 110001)
    vin = 2e-3 / 2 * np.sin(2 * math.pi * 1e3 * time)
    vout = 35 * vin + 0.01
    write_wrdata(tmp_path / "chain_wave.txt", time, [vin, vout])
    assert post.chain(tmp_path)["gain_db"] == pytest.approx(20 * math.log10(35), abs=1e-3)
