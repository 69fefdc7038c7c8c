"""Figures of the whole-macro benches, from the waveforms each deck writes.

Run by signoff after each run of a deck, from the project root, as
`python3 -m alcove.post BENCH`; the run folder is $SIGNOFF_DIR.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

from alcove.measure import (frame_averages, frame_charges, gain_db, read_wrdata,
                            rin_from_windows, settling_time, worst)

FRAME_S = 10e-6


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
    wave = read_wrdata(folder / "chain_wave.txt", ["vin", "vout"])
    gain = gain_db(wave["time"], wave["vin"], wave["vout"],
                   CHAIN_TONE_HZ, CHAIN_FIT_START_S, CHAIN_FIT_PERIODS)
    return {"gain_db": gain}


# RIN
# window ends one step before the input step and at the end of the run
RIN_STEP_S = 210e-6
RIN_STOP_S = 390e-6
RIN_WINDOW_FRAMES = 2


def rin_windows(wave, names):
    """Window averages of the named waveforms and the frame charges of the input current."""
    t = wave["time"]
    # differential input current: half of what enters INP less what enters INN
    idiff = (wave["iin_p"] - wave["iin_n"]) / 2
    windows = {}
    for label, end in (("pos", RIN_STEP_S), ("neg", RIN_STOP_S)):
        start = end - RIN_WINDOW_FRAMES * FRAME_S
        windows[label] = {"q": frame_charges(t, idiff, start, FRAME_S, RIN_WINDOW_FRAMES)}
        for name in names:
            windows[label][name] = frame_averages(t, wave[name], start, FRAME_S,
                                                  RIN_WINDOW_FRAMES).mean()
    return windows["pos"], windows["neg"]


def rin(folder):
    wave = read_wrdata(folder / "rin_wave.txt",
                       ["iin_p", "iin_n", "vsrc", "vpin", "vout", "pdda"])
    pos, neg = rin_windows(wave, ["vpin", "vsrc", "vout", "pdda"])
    resistance = rin_from_windows(pos["q"], neg["q"], pos["vpin"], neg["vpin"], FRAME_S)
    gain = (pos["vout"] - neg["vout"]) / (pos["vsrc"] - neg["vsrc"])
    if gain <= 0:
        raise SystemExit(f"DC gain {gain:.4g} is not positive: output does not follow the input")
    return {
        "rin_mohm": resistance / 1e6,
        "dc_gain_db": 20 * math.log10(gain),
        "power_uw": pos["pdda"] * 1e6,
    }


def rin_check(folder):
    wave = read_wrdata(folder / "rin_wave.txt", ["iin_p", "iin_n", "vsrc", "vpin"])
    pos, neg = rin_windows(wave, ["vpin"])
    resistance = rin_from_windows(pos["q"], neg["q"], pos["vpin"], neg["vpin"], FRAME_S)
    return {"rin_check_mohm": resistance / 1e6}


# WAKE
WAKE_CASES = (("first", 10e-6, 200e-6), ("second", 310e-6, 560e-6))
WAKE_FINAL_FRAMES = 2
WAKE_TOL = 0.01


def wake(folder):
    wave = read_wrdata(folder / "wake_wave.txt", ["vout"])
    t, vout = wave["time"], wave["vout"]
    last_end = WAKE_CASES[-1][2]
    final = frame_averages(t, vout, last_end - WAKE_FINAL_FRAMES * FRAME_S, FRAME_S,
                           WAKE_FINAL_FRAMES).mean()
    times = {}
    for label, enable, stop in WAKE_CASES:
        count = int(round((stop - enable) / FRAME_S))
        averages = frame_averages(t, vout, enable, FRAME_S, count)
        ends = enable + FRAME_S * np.arange(1, count + 1)
        times[label] = (settling_time(ends, averages, final, WAKE_TOL) - enable) * 1e6
    name, value = worst(times, "max")
    figures = {f"wake_{label}_us": value for label, value in times.items()}
    figures["wake_us"] = value
    return figures


# PDOWN
PDOWN_FROM_S = 20e-6
PDOWN_TO_S = 40e-6


def pdown(folder):
    wave = read_wrdata(folder / "pdown_wave.txt", ["idda"])
    frames = int(round((PDOWN_TO_S - PDOWN_FROM_S) / FRAME_S))
    current = frame_averages(wave["time"], wave["idda"], PDOWN_FROM_S, FRAME_S, frames).mean()
    return {"ipd_na": current * 1e9}


BENCHES = {"chain": chain, "rin": rin, "rin_check": rin_check, "wake": wake, "pdown": pdown}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m alcove.post {{{','.join(BENCHES)}}}")
    for name, value in BENCHES[argv[1]](run_folder()).items():
        if not math.isfinite(value):
            raise SystemExit(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
