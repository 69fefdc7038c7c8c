"""Figures of the whole-macro benches, from the waveforms each deck writes.

Run by signoff after each run of a deck, from the project root, as
`python3 -m alcove.post BENCH`; the run folder is $SIGNOFF_DIR.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

from alcove.measure import (frame_averages, frame_charges, harmonic_amplitudes, read_wrdata,
                            rin_from_windows, rising_edges, settling_time, thd_db, valid_instants,
                            sine_fit, values_at, window_ripple, worst)

FRAME_S = 10e-6

# VALID WINDOW
# The last clock cycle of every hold. Figures are read at its end, 50 ns
# before the hold phase falls through half of VDDA.
CYCLE_S = 625e-9
VALID_LEAD_S = 50e-9
PHASE_THRESHOLD_V = 0.8


def valid_readings(wave, name):
    """Instants and values of wave[name] at the end of every valid window."""
    instants = valid_instants(wave["time"], [wave["hold_a"], wave["hold_b"]],
                              PHASE_THRESHOLD_V, VALID_LEAD_S)
    return instants, values_at(wave["time"], wave[name], instants)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(folder)


# CHAIN
CHAIN_TONE_HZ = 1e3
CHAIN_FIT_START_S = 0.1e-3
CHAIN_FIT_PERIODS = 1


def chain(folder):
    wave = read_wrdata(folder / "chain_wave.txt", ["vin", "vout", "hold_a", "hold_b"])
    instants, vout = valid_readings(wave, "vout")
    amplitude_in = sine_fit(wave["time"], wave["vin"], CHAIN_TONE_HZ, CHAIN_FIT_START_S,
                            CHAIN_FIT_PERIODS)[0]
    amplitude_out = sine_fit(instants, vout, CHAIN_TONE_HZ, CHAIN_FIT_START_S,
                             CHAIN_FIT_PERIODS)[0]
    if amplitude_in == 0 or amplitude_out == 0:
        raise SystemExit("zero amplitude, so no gain")
    return {"gain_db": 20 * math.log10(amplitude_out / amplitude_in)}


# THD
THD_HARMONICS = 5


def thd(folder):
    wave = read_wrdata(folder / "thd_wave.txt", ["vin", "vout", "hold_a", "hold_b"])
    instants, vout = valid_readings(wave, "vout")
    stop = CHAIN_FIT_START_S + CHAIN_FIT_PERIODS / CHAIN_TONE_HZ
    inside = (instants >= CHAIN_FIT_START_S) & (instants < stop)
    amplitudes = harmonic_amplitudes(instants[inside], vout[inside], CHAIN_TONE_HZ, THD_HARMONICS)
    figures = {"thd_dbc": thd_db(amplitudes),
               "out_amplitude_v": amplitudes[0]}
    for order in (2, 3):
        figures[f"h{order}_dbc"] = 20 * math.log10(amplitudes[order - 1] / amplitudes[0])
    return figures


# RIN
# window ends one step before the input step and at the end of the run
RIN_STEP_S = 150e-6
RIN_STOP_S = 300e-6
RIN_WINDOW_FRAMES = 2


def rin_windows(wave, names):
    """Window averages of the named waveforms and the frame charges of the input current."""
    t = wave["time"]
    # differential input current: half of what enters INP less what enters INN
    idiff = (wave["iin_p"] - wave["iin_n"]) / 2
    windows = {}
    for label, end in (("pos", RIN_STEP_S), ("neg", RIN_STOP_S)):
        start = end - RIN_WINDOW_FRAMES * FRAME_S
        windows[label] = {"q": frame_charges(t, idiff, start, FRAME_S, RIN_WINDOW_FRAMES),
                          "start": start, "end": end}
        for name in names:
            windows[label][name] = frame_averages(t, wave[name], start, FRAME_S,
                                                  RIN_WINDOW_FRAMES).mean()
    return windows["pos"], windows["neg"]


def rin(folder):
    wave = read_wrdata(folder / "rin_wave.txt",
                       ["iin_p", "iin_n", "vsrc", "vpin", "vout", "vocm", "pdda", "hold_a",
                        "hold_b"])
    pos, neg = rin_windows(wave, ["vpin", "vsrc", "pdda"])
    resistance = rin_from_windows(pos["q"], neg["q"], pos["vpin"], neg["vpin"], FRAME_S)

    # output at the valid instants inside each window
    instants, vout = valid_readings(wave, "vout")
    vocm = values_at(wave["time"], wave["vocm"], instants)
    readings, common_modes = {}, []
    for label, window in (("pos", pos), ("neg", neg)):
        inside = (instants > window["start"]) & (instants < window["end"])
        if inside.sum() < 2 * RIN_WINDOW_FRAMES:
            raise SystemExit(f"{inside.sum()} valid windows in the {label} window, "
                             f"{2 * RIN_WINDOW_FRAMES} expected")
        readings[label] = instants[inside], vout[inside]
        common_modes += list(vocm[inside])
    gain = ((readings["pos"][1].mean() - readings["neg"][1].mean())
            / (pos["vsrc"] - neg["vsrc"]))
    if gain <= 0:
        raise SystemExit(f"DC gain {gain:.4g} is not positive: output does not follow the input")
    ripple = max(window_ripple(wave["time"], wave["vout"], readings[label][0],
                               CYCLE_S - VALID_LEAD_S) for label in readings)
    return {
        "rin_mohm": resistance / 1e6,
        "dc_gain_db": 20 * math.log10(gain),
        "power_uw": pos["pdda"] * 1e6,
        "ripple_pct": ripple * 100,
        "out_cm_min_v": min(common_modes),
        "out_cm_max_v": max(common_modes),
    }


def rin_check(folder):
    wave = read_wrdata(folder / "rin_wave.txt", ["iin_p", "iin_n", "vsrc", "vpin"])
    pos, neg = rin_windows(wave, ["vpin"])
    resistance = rin_from_windows(pos["q"], neg["q"], pos["vpin"], neg["vpin"], FRAME_S)
    return {"rin_check_mohm": resistance / 1e6}


# WAKE
# First case: supplies ramped over 100 us with EN low, EN rising at 110 us.
# Second case: EN again at 310 us after a reading at -20 mV.
WAKE_CASES = (("ramp", 110e-6, 250e-6), ("after_reading", 310e-6, 460e-6))
WAKE_FINAL_FRAMES = 2
WAKE_TOL = 0.01


def wake(folder):
    wave = read_wrdata(folder / "wake_wave.txt", ["vout", "hold_a", "hold_b", "ready_pin"])
    instants, vout = valid_readings(wave, "vout")
    ready_rises = rising_edges(wave["time"], wave["ready_pin"], PHASE_THRESHOLD_V)

    times, errors, figures = {}, {}, {}
    for label, enable, stop in WAKE_CASES:
        # each case settles to the mean of its own last two frames
        inside = (instants > enable) & (instants < stop)
        last = inside & (instants > stop - WAKE_FINAL_FRAMES * FRAME_S)
        if last.sum() < 2 * WAKE_FINAL_FRAMES:
            raise SystemExit(f"too few valid windows at the end of the {label} case")
        final = vout[last].mean()
        times[label] = (settling_time(instants[inside], vout[inside], final, WAKE_TOL)
                        - enable) * 1e6

        rises = ready_rises[(ready_rises > enable) & (ready_rises < stop)]
        if len(rises) != 1:
            raise SystemExit(f"READY rose {len(rises)} times in the {label} case, once expected")
        after = inside & (instants >= rises[0])
        if not after.any():
            raise SystemExit(f"no valid window after READY in the {label} case")
        first = np.flatnonzero(after)[0]
        errors[label] = 100 * abs(vout[first] - final) / abs(final)
        figures[f"wake_{label}_us"] = times[label]
        figures[f"ready_{label}_us"] = (rises[0] - enable) * 1e6
        figures[f"ready_error_{label}_pct"] = errors[label]
    figures["wake_us"] = worst(times, "max")[1]
    figures["ready_error_pct"] = worst(errors, "max")[1]
    return figures


# PDOWN
PDOWN_FROM_S = 20e-6
PDOWN_TO_S = 40e-6


def pdown(folder):
    wave = read_wrdata(folder / "pdown_wave.txt", ["idda"])
    frames = int(round((PDOWN_TO_S - PDOWN_FROM_S) / FRAME_S))
    current = frame_averages(wave["time"], wave["idda"], PDOWN_FROM_S, FRAME_S, frames).mean()
    return {"ipd_na": current * 1e9}


BENCHES = {"chain": chain, "thd": thd, "rin": rin, "rin_check": rin_check, "wake": wake, "pdown": pdown}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m alcove.post {{{','.join(BENCHES)}}}")
    for name, value in BENCHES[argv[1]](run_folder()).items():
        if not math.isfinite(value):
            raise SystemExit(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
