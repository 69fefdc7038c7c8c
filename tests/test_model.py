import math
from pathlib import Path

import numpy as np
import pytest

from alcove import model
from alcove.model_bench import (BenchError, capacitance_matrix, cta1_sweep, echoed, model_nodes,
                                netlist_node, read_spectrum)

CASES = Path(__file__).parent / "cases"
KT_300 = model.K_BOLTZMANN * 300.0


# NETWORKS OF KNOWN CAPACITORS

def front_end_matrix(c_s=2e-12, c_bp=0.0, c_load=0.5e-12, other=10e-15, plates=("b1", "b2", "b3")):
    """Maxwell matrix of the model's nodes: C_S per unit, c_bp on the listed plates of every stage."""
    nodes = model_nodes()
    index = {name: k for k, name in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))

    def couple(a, b, c):
        i, j = index[a], index[b]
        matrix[i, i] += c
        matrix[j, j] += c
        matrix[i, j] -= c
        matrix[j, i] -= c

    def ground(a, c):
        matrix[index[a], index[a]] += c

    for path in "pn":
        for stage in "ab":
            for i in (1, 2, 3):
                couple(f"{path}{stage}.t{i}", f"{path}{stage}.b{i}", c_s)
            for plate in plates:
                if c_bp:
                    ground(f"{path}{stage}.{plate}", c_bp)
    for name in ("XP", "XN"):
        ground(name, c_load)
    for name in nodes:
        if matrix[index[name], index[name]] == 0:
            ground(name, other)
        else:
            # a floating pair of plates needs some capacitance to ground to have a potential
            ground(name, 1e-20)
    return nodes, matrix


def linear(gain):
    return model.Cta1Polynomial([0.0, gain])


def dtlna(precharge="none", plates_to_vcm=False, **caps):
    nodes, matrix = front_end_matrix(**caps)
    return lambda: model.FrontEnd(nodes, matrix, linear(1.0), precharge=precharge,
                                  plates_to_vcm=plates_to_vcm)


# SERIES-PARALLEL GAIN

def test_gain_is_seven_without_bottom_plates():
    assert model.series_parallel_gain(3, 0.0) == pytest.approx(4.0)
    assert model.dtlna_gain(3, 0.0) == pytest.approx(7.0)


def test_gain_with_bottom_plates_follows_the_article():
    # N = 2: chi = 1, 1 + alpha, so A = 1 + 1 / (1 + alpha) + 1
    assert model.series_parallel_gain(2, 0.1) == pytest.approx(1 + 1 / 1.1 + 1)
    # N = 3, alpha = 0.02: chi = 1, 1.02, 1.02 + 0.02 * 2.02
    expected = 1 + (1 + 1.02 + 1.0604) / 1.0604
    assert model.series_parallel_gain(3, 0.02) == pytest.approx(expected, rel=1e-12)
    assert model.dtlna_gain(3, 0.02) == pytest.approx(2 * expected - 1, rel=1e-12)
    assert model.series_parallel_gain_small_alpha(3, 0.02) == pytest.approx(expected, rel=1e-3)


def test_charge_network_gives_seven_and_no_current_without_parasitics():
    gain, resistance = model.dc_gain_and_current(dtlna(), frames=30)
    assert gain == pytest.approx(7.0, rel=1e-6)
    assert math.isinf(resistance) or abs(resistance) > 1e12


def test_charge_network_gain_with_parasitics_matches_the_article():
    # The article's parasitic nodes swing by i V_IN from sampling to hold, as
    # the top plates t1 and t2 do here: they sample on the path's own pin.
    gain, _ = model.dc_gain_and_current(dtlna(c_bp=40e-15, plates=("t1", "t2")), frames=40)
    assert gain == pytest.approx(model.dtlna_gain(3, 40e-15 / 2e-12), rel=1e-6)
    assert gain < 6.9


def test_charge_network_gain_with_bottom_plates_on_the_opposite_pin():
    # b2 and b3 sample on the opposite pin and swing by 2 and 3 V_DM; charge
    # conservation at t1-b2 and t2-b3 gives A = 1 + (3 + alpha) / (1 + 3 alpha + alpha^2)
    alpha = 40e-15 / 2e-12
    gain, _ = model.dc_gain_and_current(dtlna(c_bp=40e-15, plates=("b2", "b3")), frames=40)
    single = 1 + (3 + alpha) / (1 + 3 * alpha + alpha ** 2)
    assert gain == pytest.approx(2 * single - 1, rel=1e-6)


# INPUT RESISTANCE

def test_exact_precharge_leaves_21_mohm_with_40_ff():
    assert model.rin_exact_precharge(3, 40e-15, 1e5) == pytest.approx(1 / (12 * 40e-15 * 1e5))
    assert model.rin_exact_precharge(3, 40e-15, 1e5) / 1e6 == pytest.approx(20.8, abs=0.05)


def test_charge_network_with_exact_precharge_gives_the_charge_balance():
    gain, resistance = model.dc_gain_and_current(dtlna("exact", c_bp=40e-15), frames=30)
    assert gain == pytest.approx(7.0, rel=1e-6)
    assert resistance == pytest.approx(model.rin_exact_precharge(3, 40e-15, 1e5), rel=1e-6)


def test_plates_to_vcm_cut_the_current_four_times():
    _, resistance = model.dc_gain_and_current(dtlna("exact", True, c_bp=40e-15), frames=30)
    assert resistance == pytest.approx(model.rin_exact_precharge(3, 40e-15, 1e5, True), rel=1e-6)
    assert resistance == pytest.approx(4 * model.rin_exact_precharge(3, 40e-15, 1e5), rel=1e-6)


def test_unboosted_stage_follows_the_article():
    # eq. (15): 1 / (C_BP f_s (N + 1 - A))
    alpha = 0.02
    a = model.series_parallel_gain(3, alpha)
    assert model.rin_series_parallel(3, alpha, 2e-12, 1e5) == pytest.approx(
        1 / (alpha * 2e-12 * 1e5 * (4 - a)))


def test_shorted_sources_are_refused():
    network = model.ChargeNetwork(["a", "b"], [[1e-12, 0], [0, 1e-12]])
    with pytest.raises(ValueError):
        network.settle([("a", "b")], {"a": 0.0, "b": 1.0})


def test_a_drive_that_is_not_finite_is_refused():
    # 1 pF from a to b, 1 pF from each to ground: b floats to half of a
    network = model.ChargeNetwork(["a", "b"], [[2e-12, -1e-12], [-1e-12, 2e-12]])
    supplied = network.settle([], {"a": 1.0})
    assert network.v == pytest.approx([1.0, 0.5], rel=1e-12)
    assert supplied["a"] == pytest.approx(1.5e-12, rel=1e-12)
    with pytest.raises(ValueError):
        network.settle([], {"a": math.nan})
    with pytest.raises(ValueError):
        network.settle([("a", "b")], {"b": math.inf})


# CTA1 POLYNOMIAL AND DISTORTION

def test_thd_of_a_known_cubic():
    # y = x + a3 x^3 at amplitude A: H1 = A + 3 a3 A^3 / 4, H3 = a3 A^3 / 4
    amplitude, a3 = 0.1, -2.0
    h1 = amplitude + 3 * a3 * amplitude ** 3 / 4
    h3 = abs(a3) * amplitude ** 3 / 4
    cubic = model.Cta1Polynomial([0.0, 1.0, 0.0, a3])
    assert model.harmonic_distortion_dbc(cubic, amplitude) == pytest.approx(
        20 * math.log10(h3 / h1), abs=1e-6)


def test_polynomial_fit_recovers_its_coefficients():
    x = np.linspace(-0.2, 0.2, 201)
    y = 0.01 + 5 * x - 3 * x ** 3
    fitted = model.Cta1Polynomial.fit(x, y, order=5)
    assert fitted.gain == pytest.approx(5.0, rel=1e-9)
    assert fitted(0.1) == pytest.approx(0.5 - 0.003, rel=1e-9)


def test_distortion_through_the_charge_network_is_the_polynomial_one():
    nodes, matrix = front_end_matrix()
    cubic = model.Cta1Polynomial([0.0, 5.0, 0.0, -20.0])
    front_end = model.FrontEnd(nodes, matrix, cubic, precharge="none")
    times, readings = model.tone_readings(front_end, 0.02, 1e3, periods=2, settle_frames=5)
    from alcove.measure import harmonic_amplitudes, thd_db
    measured = thd_db(harmonic_amplitudes(times, readings, 1e3, 5))
    # the DTLNA holds each sample, so the tone is read at 7 times 20 mV
    assert measured == pytest.approx(model.harmonic_distortion_dbc(cubic, 0.14), abs=0.5)


# NOISE

def test_ktc_psd_of_known_capacitors():
    psd = model.sampled_ktc_psd(3, 2e-12, 1e5, 26.85, 7.0)
    assert psd == pytest.approx(6 * KT_300 / (2e-12 * 1e5) / 49, rel=1e-9)
    assert psd == pytest.approx(2.5e-15, rel=0.02)
    assert model.sampled_ktc_psd(3, 1e-12, 1e5, 26.85, 7.0) == pytest.approx(2 * psd)


def test_nef_of_a_bipolar_pair_is_one_over_root_two():
    # a BJT of collector current I: v^2 = 2 U_T kT / I over f_BW (before the pi/2 factor)
    current, f_bw, temp = 1e-6, 1e3, 26.85
    power = 2 * model.thermal_voltage(temp) * KT_300 / current * f_bw
    assert model.nef(power, current, f_bw, temp) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert model.nef(4 * power, current, f_bw, temp) == pytest.approx(math.sqrt(2), rel=1e-9)


def test_band_power_of_white_and_flicker_noise():
    freq = np.logspace(0, 6, 121)
    assert model.band_power(freq, np.full_like(freq, 1e-16), 1, 1e3) == pytest.approx(999e-16, rel=1e-4)
    assert model.band_power(freq, 1e-14 / freq, 1, 1e3) == pytest.approx(1e-14 * math.log(1e3), rel=1e-4)


def test_folded_power_of_white_noise():
    freq = np.logspace(0, 8, 161)
    folded = model.folded_power(freq, np.full_like(freq, 1e-16), 2e5, 1, 1e3, 1e8)
    assert folded == pytest.approx(1e-16 * (1e8 - 1e5) * 999 / 1e5, rel=1e-3)


def test_band_power_refuses_a_short_or_bad_spectrum():
    freq = np.logspace(1, 3, 21)
    with pytest.raises(ValueError):
        model.band_power(freq, np.ones_like(freq), 1, 1e3)
    with pytest.raises(ValueError):
        model.band_power(np.logspace(0, 3, 21), np.zeros(21), 1, 1e3)


def test_dynamic_range_of_a_known_noise():
    # 40 mVpp is 14.14 mVrms; 4.47 uVrms is 70 dB below it
    assert model.dynamic_range_db(40e-3, 40e-3 / (2 * math.sqrt(2)) / 10 ** 3.5) == pytest.approx(70.0)


# SIMULATION OUTPUTS

def test_missing_or_garbled_outputs_fail():
    with pytest.raises(BenchError):
        echoed("cin_ff = 5\n", "ocm_v")
    with pytest.raises(BenchError):
        echoed("ocm_v = nan\n", "ocm_v")
    with pytest.raises(BenchError):
        echoed("ocm_v = 0.9\nocm_v = 0.8\n", "ocm_v")
    with pytest.raises(BenchError):
        capacitance_matrix("c_0_0 = 1e-12\nc_0_1 = -1e-13\n", 2)
    with pytest.raises(BenchError):
        read_spectrum(CASES / "wrdata_garbled.txt")
    with pytest.raises(BenchError):
        read_spectrum(CASES / "model_spectrum_short.txt")
    with pytest.raises((BenchError, ValueError)):
        cta1_sweep(CASES / "no_such_folder", 20e-6)


def test_capacitance_log_is_read_in_full():
    text = "c_0_0 = 1e-12\nc_1_0 = -2e-13\nc_0_1 = -2e-13\nc_1_1 = 3e-12\n"
    matrix = capacitance_matrix(text, 2)
    assert matrix[0, 1] == pytest.approx(-2e-13)
    assert matrix[1, 1] == pytest.approx(3e-12)


def test_netlist_names_of_model_nodes():
    assert netlist_node("pa.b2", True) == "xarr.xpa_b2"
    assert netlist_node("pa.b2", False) == "xarr.xpa.b2"
    assert netlist_node("k3n", True) == "xarr.xpcn_k3"
    assert netlist_node("pc2p", False) == "xarr.pc2p"
    assert netlist_node("d.m4", True) == "xdc.m4"
    assert netlist_node("OUTP", True) == "outp"


# SHORT TRANSISTOR RUN

def write_gain_wave(path, gain=35.0):
    """A woken macro's record: holds as the sequencer makes them, and a supply
    current with 20 us of spikes a frame sampled far more densely than the rest."""
    frame = 10e-6
    coarse = np.arange(0, 210.05e-6, 50e-9)
    dense = np.concatenate([start + np.linspace(0, 40e-9, 81)
                            for start in np.arange(0, 210e-6, 625e-9)])
    t = np.unique(np.concatenate([coarse, dense]))
    phase = np.mod(t, frame)
    hold_a = np.where((phase >= 6.25e-6) & (phase < 9.375e-6), 1.8, 0.0)
    hold_b = np.where((phase >= 1.25e-6) & (phase < 4.375e-6), 1.8, 0.0)
    vsrc = np.where(t < 130.25e-6, 5e-3, -5e-3)
    vout = gain * vsrc
    spike = np.mod(t, 625e-9) < 20e-9
    idda = np.where(spike, 30e-6, 3e-6)
    columns = []
    for values in (vsrc, vout, idda, hold_a, hold_b):
        columns += [t, values]
    np.savetxt(path / "gain_wave.txt", np.column_stack(columns))
    window = (t >= 110e-6) & (t <= 130e-6)
    piecewise = np.trapezoid(idda[window], t[window]) / 20e-6
    return piecewise, idda[window].mean()


def test_transistor_gain_and_time_averaged_current(tmp_path):
    from alcove.model_bench import transistor_gain
    piecewise, sample_mean = write_gain_wave(tmp_path)
    gain, current = transistor_gain(tmp_path)
    assert gain == pytest.approx(35.0, rel=1e-6)
    assert current == pytest.approx(piecewise, rel=0.01)
    assert sample_mean > 2 * piecewise


def test_transistor_gain_needs_its_record(tmp_path):
    from alcove.model_bench import transistor_gain
    with pytest.raises((BenchError, ValueError)):
        transistor_gain(tmp_path)


def test_the_hold_run_is_filled_with_every_held_level():
    from alcove.model_bench import fill
    env = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice"}
    held = {f"HOLD_{node}": 0.5 for node in ("NA", "NB", "PA", "PB", "CM", "OP", "ON")}
    text = fill("benches/model/cta1_hold.sp", env, {**held, "HOLD_NA": 0.638429065812})
    assert "VHNA hna 0 dc 0.638429065812" in text
    assert "@" not in text.split(".control")[0]
    del held["HOLD_ON"]
    with pytest.raises(BenchError):
        fill("benches/model/cta1_hold.sp", env, held)
