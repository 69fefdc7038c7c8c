import argparse
import csv
import sys
from pathlib import Path

import numpy as np
from scipy import fft, signal

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from alcove.measure import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE_SIZE = (6.4, 3.6)


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    with open(path) as stream:
        rows = [row for row in csv.reader(stream) if row and not row[0].startswith("#")]
    header, data = rows[0], np.array(rows[1:], dtype=float)
    if len(data) < 2:
        raise SystemExit(f"{path}: {len(data)} rows")
    return {name: data[:, k] for k, name in enumerate(header)}


def finish(figure, path, label):
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


# TRANSFER AND SPECTRUM AT FULL SCALE
def transfer(spec, out, label):
    tone = read_csv(spec / "model" / "tt" / "model_tone.csv")
    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    left.plot(tone["input_v"] * 1e3, tone["output_v"], ".", markersize=2)
    left.set_xlabel("differential input (mV)")
    left.set_ylabel("differential output (V)")
    left.set_title("200 Hz, 40 mVpp, model, tt", fontsize=9)
    left.grid(alpha=0.3)

    values = tone["output_v"] - tone["output_v"].mean()
    window = signal.windows.hann(len(values))
    spectrum = np.abs(fft.rfft(values * window))
    spectrum_db = 20 * np.log10(spectrum / spectrum.max() + 1e-12)
    step = np.median(np.diff(tone["time_s"]))
    freq = fft.rfftfreq(len(values), step)
    right.plot(freq / 1e3, spectrum_db, linewidth=0.8)
    right.set_xlim(0, 2)
    right.set_ylim(-140, 5)
    right.set_xlabel("frequency (kHz)")
    right.set_ylabel("dBc")
    right.set_title("output spectrum, valid-window readings", fontsize=9)
    right.grid(alpha=0.3)
    finish(figure, out / "model_transfer.png", label)


# NOISE ESTIMATE
def noise(spec, out, label):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        table = read_csv(spec / "model" / corner / "model_noise.csv")
        axis.loglog(table["freq_hz"], np.sqrt(table["total_v2hz"]) * 1e9, label=f"total, {corner}")
    table = read_csv(spec / "model" / "tt" / "model_noise.csv")
    for name, text in (("ktc_v2hz", "sampled kT/C, tt"), ("cta1_v2hz", "CTA1, tt"),
                       ("leakage_v2hz", "gate leakage, tt")):
        axis.loglog(table["freq_hz"], np.sqrt(table[name]) * 1e9, "--", linewidth=0.8, label=text)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title("Noise estimate from .noise and sampled kT/C (model)", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    finish(figure, out / "model_noise.png", label)


# INPUT RESISTANCE AGAINST CODE
def trim(out, label):
    table = read_csv(out / "trim_search.csv")
    conductance = 1e3 / table["rin_mohm"]   # nS
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(table["code"], conductance, "o-")
    axis.axhline(0, color="0.5", linewidth=0.8)
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("input conductance 1/R_in (nS)")
    axis.set_title("R_in against code at tt (extracted array, trim search)", fontsize=9)
    axis.grid(alpha=0.3)
    finish(figure, out / "rin_trim.png", label)


# WAKE-UP
def wake(spec, out, label):
    wave = read_wrdata(spec / "wake" / "tt" / "wake_wave.txt", ["vout", "hold_a", "hold_b", "ready_pin"])
    t = wave["time"] * 1e6
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(t, wave["vout"], linewidth=0.6, label="OUTP - OUTN (V)")
    axis.plot(t, wave["ready_pin"] / wave["ready_pin"].max() * 0.2, linewidth=0.8, label="READY (scaled)")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Wake-up at tt (transistors, extracted array)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    finish(figure, out / "wake.png", label)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=Path)
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--label", default="")
    args = parser.parse_args()
    transfer(args.spec, args.out, args.label)
    noise(args.spec, args.out, args.label)
    trim(args.out, "trim search, doc/trim_search.csv")
    wake(args.spec, args.out, args.label)


if __name__ == "__main__":
    main()
