import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import linalg

from alcove import model
from alcove.measure import frame_averages, harmonic_amplitudes, read_wrdata, thd_db
from alcove.post import valid_readings

ROOT = Path.cwd()
FULL_SCALE_VPP = 40e-3
BAND_HZ = (1.0, 1e3)
READ_RATE_HZ = 2 * model.F_SAMPLE   # one reading a half frame
NOISE_TOP_HZ = 100e6
THD_FREQ_HZ = 200.0
SWEEP_SPAN_V = 0.17                  # CTA1 input plates at 1.2 times full scale

# the short transistor run: valid windows before and after the step
GAIN_WINDOWS_S = {"pos": (110e-6, 130e-6), "neg": (190e-6, 210e-6)}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(RuntimeError):
    pass


# SIMULATION

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise BenchError(f"{log}: {line.strip()}")
    return output


def echoed(output, name):
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{name}: {len(values)} values in the log, one expected")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"{name}: not a number, {values[0]!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name}: {value}")
    return value


def fill(template, env, values=None):
    """The deck `template` with the corner's header and cells, the root and @NAME@ values."""
    text = (ROOT / template).read_text()
    text = (text.replace("@HEADER@", env["SIGNOFF_HEADER"])
                .replace("@NETLIST@", env["SIGNOFF_NETLIST"])
                .replace("@ROOT@", str(ROOT)))
    for name, value in (values or {}).items():
        text = text.replace(f"@{name}@", repr(float(value)))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template}: {', '.join(sorted(set(left)))} not filled in")
    return text


# CAPACITANCE OF THE ARRAY AND THE DOWNCONVERTER

def model_nodes():
    nodes = ["INP", "INN", "VCM", "XP", "XN", "PCP", "PCN", "OUTP", "OUTN"]
    for path in "pn":
        for stage in "ab":
            nodes += [f"{path}{stage}.{plate}{i}" for plate in "tb" for i in (1, 2, 3)]
        nodes += [f"pc2{path}", f"pc3{path}"] + [f"k{bit}{path}" for bit in range(4)]
    nodes += [f"d.t{i}" for i in range(1, 9)] + [f"d.m{i}" for i in range(1, 5)]
    return nodes


def netlist_node(name, extracted):
    """The deck's name for a model node, with the array as XARR and the downconverter as XDC."""
    if name.startswith("d."):
        return f"xdc.{name[2:]}"
    if re.fullmatch(r"[pn][ab]\.[tb][123]", name):
        stage = f"x{name[:2]}"
        return f"xarr.{stage}_{name[3:]}" if extracted else f"xarr.{stage}.{name[3:]}"
    if re.fullmatch(r"k[0-3][pn]", name):
        bank = f"xpc{name[2]}"
        return f"xarr.{bank}_k{name[1]}" if extracted else f"xarr.{bank}.k{name[1]}"
    if re.fullmatch(r"pc[23][pn]", name):
        return f"xarr.{name}"
    return name.lower()


def array_is_extracted(netlist_text):
    body = re.search(r"^\.subckt alcove_array .*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL)
    if not body:
        raise BenchError("alcove_array is not in the netlist")
    return re.search(r"\bxpa_b2\b", body.group(0)) is not None


def capacitance_deck(env, nodes, extracted):
    lines = ["Capacitance of the array and the downconverter at the corner, every switch open",
             f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"', "",
             "VDDA vdda 0 {vdd}",
             "XARR 0 inp inn xp xn pcp pcn 0 0 0 0 0 0 0 0 0 0 0 vcm 0 0 alcove_array",
             "XDC vdda 0 vcm outp outn pcp pcn 0 vdda 0 0 alcove_downconv", ""]
    for k, name in enumerate(nodes):
        level = 0.9 if name in ("OUTP", "OUTN") else 0.45
        lines.append(f"VQ{k} {netlist_node(name, extracted)} 0 dc {level} ac 0")

    # POLY RESISTOR NOISE
    # 4kTR at 1 Hz across a res_high_po unit with 1 pF, and its resistance from 0.1 V
    lines += ["", "VRS rs_a 0 dc 0.1 ac 0", "XRS rs_a rs_b 0 sky130_fd_pr__res_high_po W=0.35 L=50",
              "VRSI rs_b 0 dc 0", "XRN rn 0 0 sky130_fd_pr__res_high_po W=0.35 L=50",
              "CRN rn 0 1p", ""]

    lines += [".control", "set num_threads=1"]
    for j in range(len(nodes)):
        lines += [f"alter vq{j} acmag = 1", "ac lin 1 1k 1k"]
        for i in range(len(nodes)):
            lines += [f"let c = -imag(i(vq{i}))/(2*pi*1e3)", f'echo "c_{i}_{j} = $&c"']
        lines.append(f"alter vq{j} acmag = 0")
    lines += ["op", "let rpoly = 0.1/abs(i(vrsi))", 'echo "rpoly_ohm = $&rpoly"',
              "noise v(rn) vrs dec 1 1 10", "setplot previous",
              "let sn = onoise_spectrum[0]*onoise_spectrum[0]",
              'echo "poly_psd = $&sn"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_matrix(output, count):
    matrix = np.zeros((count, count))
    found = 0
    for match in re.finditer(r"^c_(\d+)_(\d+) = (\S+)\s*$", output, re.MULTILINE):
        i, j = int(match.group(1)), int(match.group(2))
        matrix[i, j] = float(match.group(3))
        found += 1
    if found != count * count:
        raise BenchError(f"{found} capacitance entries, {count * count} expected")
    if not np.all(np.isfinite(matrix)) or np.any(np.diag(matrix) <= 0):
        raise BenchError("capacitance matrix holds a value that is not finite, or a node without capacitance")
    return (matrix + matrix.T) / 2


# CTA1

def cta1_sweep(folder, start_s):
    wave = read_wrdata(folder / "cta1_sweep.txt", ["vid", "vod"])
    t = wave["time"]
    start = np.searchsorted(t, start_s)
    if start >= len(t) - 100:
        raise BenchError("cta1 sweep: record ends before the sweep")
    x = wave["vid"][start:] - wave["vid"][start]
    y = wave["vod"][start:] - wave["vod"][start]
    inside = np.abs(x) <= SWEEP_SPAN_V
    if x.max() < SWEEP_SPAN_V or x.min() > -SWEEP_SPAN_V:
        raise BenchError(f"cta1 sweep reaches {x.min():.3f} to {x.max():.3f} V, "
                         f"not +-{SWEEP_SPAN_V} V")
    return model.Cta1Polynomial.fit(x[inside], y[inside], order=5)


def read_spectrum(path):
    """Frequency and values of a one-vector wrdata file of an .ac or .noise plot."""
    try:
        table = read_wrdata(path, ["value"])
    except ValueError as error:
        raise BenchError(str(error)) from None
    if len(table["time"]) < 10:
        raise BenchError(f"{path}: {len(table['time'])} rows")
    return table["time"], table["value"]


# SHORT TRANSISTOR RUN

def transistor_gain(folder):
    wave = read_wrdata(folder / "gain_wave.txt", ["vsrc", "vout", "idda", "hold_a", "hold_b"])
    instants, vout = valid_readings(wave, "vout")
    levels = {}
    for label, (start, end) in GAIN_WINDOWS_S.items():
        inside = (instants > start) & (instants < end)
        if inside.sum() < 4:
            raise BenchError(f"{inside.sum()} valid windows in the {label} window, 4 expected")
        frames = int(round((end - start) / model.FRAME_S))
        levels[label] = tuple([vout[inside].mean()] + [
            frame_averages(wave["time"], wave[name], start, model.FRAME_S, frames).mean()
            for name in ("vsrc", "idda")])
    gain = (levels["pos"][0] - levels["neg"][0]) / (levels["pos"][1] - levels["neg"][1])
    if gain <= 0:
        raise BenchError(f"transistor gain {gain:.4g} is not positive")
    return gain, levels["pos"][2]


def committed_code():
    text = (ROOT / "circuits/trim_code.inc").read_text()
    match = re.search(r"^\.param trim_code\s*=\s*(\d+)", text, re.MULTILINE)
    if not match:
        raise BenchError("circuits/trim_code.inc holds no trim_code")
    return int(match.group(1))


# FIGURES

def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    temp = float(env["SIGNOFF_TEMP"])
    (folder / ".spiceinit").write_text(SPICEINIT)
    figures = {}

    # passives at the corner
    nodes = model_nodes()
    extracted = array_is_extracted(Path(env["SIGNOFF_NETLIST"]).read_text())
    output = run_ngspice(folder, "capacitance", capacitance_deck(env, nodes, extracted))
    capacitance = capacitance_matrix(output, len(nodes))
    index = {name: k for k, name in enumerate(nodes)}
    r_poly = echoed(output, "rpoly_ohm")
    poly_ratio = echoed(output, "poly_psd") / (4 * model.K_BOLTZMANN * (temp + 273.15) * r_poly)
    figures["poly_noise_ratio"] = poly_ratio
    if not 0.8 < poly_ratio < 1.25:
        raise BenchError(f"res_high_po gives {poly_ratio:.3g} of 4kTR in .noise")

    # CTA1 at the corner: the wake-up and sweep, then the state after reset held
    output = run_ngspice(folder, "cta1", fill("benches/model/cta1.sp", env))
    cta1 = cta1_sweep(folder, echoed(output, "sweep_start_s"))
    supply_tran = echoed(output, "cta1_supply_ua")
    output_cm = echoed(output, "ocm_v")
    held = {f"HOLD_{node.upper()}": echoed(output, f"hold_{node}_v")
            for node in ("na", "nb", "pa", "pb", "cm", "op", "on")}
    output = run_ngspice(folder, "cta1_hold", fill("benches/model/cta1_hold.sp", env, held))
    if "Using SPARSE" not in output or "Using KLU" in output:
        raise BenchError("the CTA1 noise run did not use the sparse solver")
    c_in = echoed(output, "cin_ff") * 1e-15
    supply_op = echoed(output, "op_supply_ua")
    if abs(supply_op / supply_tran - 1) > 0.1:
        raise BenchError(f"CTA1 and bias draw {supply_op:.3g} uA in the operating point of the noise "
                         f"run against {supply_tran:.3g} uA after reset")
    leaks = {node: echoed(output, f"leak_{node}_a") for node in ("na", "nb", "pa", "pb", "cm")}
    for name in ("XP", "XN"):
        capacitance[index[name], index[name]] += c_in

    # the woken macro on transistors
    run_ngspice(folder, "gain", fill("benches/model/gain.sp", env))
    gain_transistors, supply_current = transistor_gain(folder)

    # GAIN AND INPUT RESISTANCE
    code = committed_code()

    def front_end(trim_code=0):
        return model.FrontEnd(nodes, capacitance, cta1, output_cm=output_cm, trim_code=trim_code)

    gain_model, _ = model.dc_gain_and_current(front_end)
    _, rin = model.dc_gain_and_current(lambda: front_end(code))
    dtlna = gain_model / cta1.gain
    figures["gain_model_db"] = 20 * math.log10(gain_model)
    figures["gain_transistors_db"] = 20 * math.log10(gain_transistors)
    figures["gain_error_db"] = abs(figures["gain_model_db"] - figures["gain_transistors_db"])
    figures["dtlna_gain"] = dtlna
    figures["cta1_gain"] = cta1.gain
    figures["rin_mohm"] = rin / 1e6

    # LINEARITY
    times, readings = model.tone_readings(front_end(), FULL_SCALE_VPP / 2, THD_FREQ_HZ, periods=2)
    figures["thd_dbc"] = thd_db(harmonic_amplitudes(times, readings, THD_FREQ_HZ, 5))
    tone_input = FULL_SCALE_VPP / 2 * np.sin(2 * math.pi * THD_FREQ_HZ * times)
    np.savetxt(folder / "model_tone.csv", np.column_stack([times, tone_input, readings]),
               delimiter=",", header="time_s,input_v,output_v", comments="")

    # NOISE ESTIMATE
    units = [(f"{p}{s}.t{i}", f"{p}{s}.b{i}") for p in "pn" for s in "ab" for i in (1, 2, 3)]
    c_s = np.mean([-capacitance[index[t], index[b]] for t, b in units])
    c_bp = np.mean([capacitance[index[b], index[b]] + capacitance[index[t], index[b]]
                    for t, b in units])
    c_pc = capacitance[index["pc3p"], index["pc3p"]]
    low, high = BAND_HZ
    powers = {
        "ktc": model.sampled_ktc_psd(model.UNITS, c_s, model.F_SAMPLE, temp, dtlna) * (high - low),
        "precharge": model.precharge_ktc_psd(c_pc, c_bp, c_s, model.F_SAMPLE, temp, dtlna) * (high - low),
    }
    freq, onoise = read_spectrum(folder / "cta1_noise.txt")
    s_out = onoise ** 2
    referred = gain_model ** 2
    powers["cta1"] = (model.band_power(freq, s_out, low, high)
                      + model.folded_power(freq, s_out, READ_RATE_HZ, low, high, NOISE_TOP_HZ)) / referred
    leak_power = 0.0
    grid = np.logspace(math.log10(low), math.log10(high), 121)
    leak_psd = np.zeros_like(grid)
    for node, current in leaks.items():
        f_leak, z_out = read_spectrum(folder / f"cta1_leak_{node}.txt")
        psd = 2 * model.Q_ELECTRON * current * z_out ** 2
        leak_power += model.band_power(f_leak, psd, low, high)
        leak_psd += np.interp(np.log(grid), np.log(f_leak), psd) / referred
    powers["leakage"] = leak_power / referred

    # input-referred densities for the datasheet's noise plot
    flat = {name: powers[name] / (high - low) for name in ("ktc", "precharge")}
    folded = model.folded_power(freq, s_out, READ_RATE_HZ, low, high, NOISE_TOP_HZ) / referred / (high - low)
    cta1_psd = np.interp(np.log(grid), np.log(freq), s_out) / referred + folded
    columns = [grid, np.full_like(grid, flat["ktc"]), np.full_like(grid, flat["precharge"]),
               cta1_psd, leak_psd]
    columns.append(sum(columns[1:]))
    np.savetxt(folder / "model_noise.csv", np.column_stack(columns), delimiter=",",
               header="freq_hz,ktc_v2hz,precharge_v2hz,cta1_v2hz,leakage_v2hz,total_v2hz", comments="")
    total = sum(powers.values())
    figures["noise_uvrms"] = math.sqrt(total) * 1e6
    for name, power in powers.items():
        figures[f"noise_{name}_uvrms"] = math.sqrt(power) * 1e6
    figures["dr_db"] = model.dynamic_range_db(FULL_SCALE_VPP, math.sqrt(total))
    figures["nef"] = model.nef(total, supply_current, high, temp)
    figures["supply_ua"] = supply_current * 1e6
    figures["leak_max_pa"] = max(leaks.values()) * 1e12
    figures["cin_ff"] = c_in * 1e15
    figures["c_s_ff"] = c_s * 1e15
    figures["c_bp_ff"] = c_bp * 1e15

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
