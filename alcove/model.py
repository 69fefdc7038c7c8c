"""Behavioural model of the front end: DTLNA with its IRB loop, CTA1 and the noise budget.

The equations follow "An Impedance-Boosted Transformer-First Discrete-Time
Analog Front-End Achieving 0.34 NEF and 389 MOhm Input Impedance" (IEEE JSSC,
2024), Sections II.B to II.D and III.B to III.C, and the NEF definition of
"Quantifying Biomedical Amplifier Efficiency: The noise efficiency factor"
(IEEE Solid-State Circuits Magazine, 2023). Every quantity is in SI units.
"""
import math
from dataclasses import dataclass, field

import numpy as np
from numpy.polynomial import polynomial
from scipy import constants, fft, integrate, linalg, sparse
from scipy.sparse import csgraph

K_BOLTZMANN = constants.k
Q_ELECTRON = constants.e

CYCLE_S = 625e-9
CYCLES_PER_FRAME = 16
FRAME_S = CYCLES_PER_FRAME * CYCLE_S
F_SAMPLE = 1 / FRAME_S            # each stage samples once a frame
UNITS = 3                          # N, sampling capacitors a stage
DOWNCONVERTER_M = 8


def thermal_voltage(temp_c):
    return K_BOLTZMANN * (temp_c + 273.15) / Q_ELECTRON


# SERIES-PARALLEL GAIN

def chi(n, alpha):
    """chi_1 .. chi_N of the series-parallel stage, chi_(i+1) = chi_i + alpha * sum(chi_1..chi_i)."""
    values = [1.0]
    for _ in range(n - 1):
        values.append(values[-1] + alpha * sum(values))
    return values


def series_parallel_gain(n, alpha):
    """Single-ended gain A = 1 + sum(chi_i / chi_N) with alpha = C_BP / C_S."""
    if n < 1 or alpha < 0:
        raise ValueError("n must be at least 1 and alpha not negative")
    values = chi(n, alpha)
    return 1 + sum(value / values[-1] for value in values)


def series_parallel_gain_small_alpha(n, alpha):
    """The same for alpha << 1: 1 + (2N + alpha N (N^2 - 1) / 3) / (2 + N (N - 1) alpha)."""
    return 1 + (2 * n + alpha * n * (n * n - 1) / 3) / (2 + n * (n - 1) * alpha)


def dtlna_gain(n, alpha):
    """Differential gain of the two paths: each stacks (A - 1) V_DM on its own input, so 2A - 1."""
    return 2 * series_parallel_gain(n, alpha) - 1


# INPUT RESISTANCE, CLOSED FORMS

def rin_series_parallel(n, alpha, c_s, f_s):
    """One single-ended stage without precharge: R_IN = 1 / (C_BP f_s (N + 1 - A))."""
    return 1 / (alpha * c_s * f_s * (n + 1 - series_parallel_gain(n, alpha)))


def rin_exact_precharge(n, c_bp, f_s, plates_to_vcm=False):
    """Differential R_in of the ping-pong DTLNA whose bottom plates are preset to their hold voltages.

    Per-pin charge balance: each bottom plate i of one path samples on the
    opposite pin and comes back from its hold voltage, i V_DM away, or from
    VCM, V_DM / 2 away, when the plates go to VCM before sampling. Two stages
    sample each frame.
    """
    if c_bp <= 0:
        return math.inf
    if plates_to_vcm:
        charge_per_volt = n * c_bp / 2
    else:
        charge_per_volt = c_bp * n * (n + 1) / 2
    return 1 / (2 * f_s * charge_per_volt)


# CHARGE NETWORK

class ChargeNetwork:
    """Capacitors between nodes, connected by ideal switches, under charge conservation.

    The capacitance matrix is in Maxwell form over the named nodes, with every
    other node at a fixed potential (Q = C V). Each settle() closes a set of
    switches and drives some nodes; nodes joined by closed switches share one
    potential, and a group with no driven node keeps its total charge.
    """

    def __init__(self, nodes, capacitance):
        self.nodes = list(nodes)
        self.index = {name: k for k, name in enumerate(self.nodes)}
        self.c = np.asarray(capacitance, dtype=float)
        if self.c.shape != (len(self.nodes), len(self.nodes)):
            raise ValueError("capacitance matrix does not match the node list")
        self.v = np.zeros(len(self.nodes))
        self.known_groups = {}

    def charge(self):
        return self.c @ self.v

    def groups(self, closed):
        """Group number of every node, shared by the nodes that closed switches join."""
        # Every frame repeats the same few switch sets, and building the graph
        # costs more than the settling, so each set's groups are kept.
        key = tuple(closed)
        if key not in self.known_groups:
            count = len(self.nodes)
            ends = np.array([(self.index[a], self.index[b]) for a, b in closed], dtype=int)
            ends = ends.reshape(-1, 2)
            switches = sparse.coo_array((np.ones(len(ends)), (ends[:, 0], ends[:, 1])),
                                        shape=(count, count))
            self.known_groups[key] = csgraph.connected_components(switches, directed=False)[1]
        return self.known_groups[key]

    def settle(self, closed, driven):
        """New node potentials; returns the charge that each driven node supplied."""
        unknown = sorted(name for name, value in driven.items() if not math.isfinite(value))
        if unknown:
            raise ValueError(f"driven nodes {unknown} have no finite level")
        q_old = self.charge()
        labels = self.groups(closed)
        sources = {}
        for name in driven:
            sources.setdefault(labels[self.index[name]], []).append(name)

        v_new = np.zeros(len(self.nodes))
        for group, names in sources.items():
            if len({driven[name] for name in names}) > 1:
                raise ValueError(f"switches short driven nodes {sorted(names)}")
            v_new[labels == group] = driven[names[0]]
        floating = np.array([group for group in range(labels.max() + 1) if group not in sources])
        if len(floating):
            # one unknown a floating group: sum over the group of C V_new equals its old charge
            incidence = (labels == floating[:, None]).astype(float)
            rows = incidence @ self.c
            known = rows @ v_new
            system = rows @ incidence.T
            target = incidence @ q_old - known
            v_groups = linalg.solve(system, target)
            v_new += incidence.T @ v_groups
        self.v = v_new

        moved = np.bincount(labels, weights=self.charge() - q_old)
        return {name: float(moved[labels[self.index[name]]]) for name in driven}


# FRONT END

@dataclass
class FrontEnd:
    """The DTLNA, the precharge bank and the downconverter as a charge network, with CTA1 as a function.

    capacitance is the Maxwell matrix over nodes (names as in node_names());
    cta1 maps the differential voltage on CTA1's input plates to its
    differential output, and output_cm is the output common mode. precharge
    is "irb" (the downconverter and the precharge capacitors), "exact" (every
    bottom plate driven to its hold voltage, as design review R1 takes it) or
    "none".
    """
    nodes: list
    capacitance: np.ndarray
    cta1: object
    vcm: float = 0.45
    output_cm: float = 0.9
    trim_code: int = 0
    plates_to_vcm: bool = True
    precharge: str = "irb"
    network: ChargeNetwork = field(init=False)

    def __post_init__(self):
        if self.precharge not in ("irb", "exact", "none"):
            raise ValueError(f"precharge {self.precharge!r}")
        self.network = ChargeNetwork(self.nodes, self.capacitance)
        self.network.v[:] = self.vcm
        for name in ("OUTP", "OUTN"):
            if name in self.network.index:
                self.network.v[self.network.index[name]] = self.output_cm

    # SWITCHES OF ONE PHASE
    @staticmethod
    def stage_switches(path, stage, phase):
        top, bottom = ("INP", "INN") if path == "p" else ("INN", "INP")
        out = "XP" if path == "p" else "XN"
        node = f"{path}{stage}."
        if phase == "sample":
            return ([(node + f"t{i}", top) for i in (1, 2, 3)]
                    + [(node + f"b{i}", bottom) for i in (1, 2, 3)])
        if phase == "hold":
            return [(top, node + "b1"), (node + "t1", node + "b2"),
                    (node + "t2", node + "b3"), (node + "t3", out)]
        if phase == "precharge":
            return [(node + "b2", f"pc2{path}"), (node + "b3", f"pc3{path}")]
        if phase == "plates":
            return [(node + f"b{i}", "VCM") for i in (1, 2, 3)]
        raise ValueError(phase)

    @staticmethod
    def downconverter_switches(phase):
        if phase == "series":
            return [("OUTP", "d.t1"), ("d.t5", "d.t2"), ("d.t6", "d.t3"), ("d.t7", "d.t4"),
                    ("d.t8", "OUTN")]
        if phase == "parallel":
            return ([(f"d.t{i}", "PCP") for i in (1, 2, 3, 4)]
                    + [(f"d.t{i}", "PCN") for i in (5, 6, 7, 8)]
                    + [(f"d.m{i}", "VCM") for i in (1, 2, 3, 4)]
                    + [("PCP", "pc2p"), ("PCP", "pc3p"), ("PCN", "pc2n"), ("PCN", "pc3n")])
        if phase == "clear":
            return [(f"d.t{i}", f"d.m{(i - 1) % 4 + 1}") for i in range(1, 9)]
        raise ValueError(phase)

    def bank_switches(self):
        return [(f"pc2{path}", f"k{bit}{path}") for path in "pn" for bit in range(4)
                if (self.trim_code >> bit) & 1]

    # FRAME TABLE
    @staticmethod
    def phases(half_cycle):
        """Phases closed in one half cycle of the frame, 0 to 31."""
        cycle, second_half = divmod(half_cycle, 2)
        active = set()
        if 1 <= half_cycle <= 14:
            active.add(("a", "sample"))
        if cycle == 8:
            active.add(("a", "precharge"))
        if 10 <= cycle <= 14:
            active.add(("a", "hold"))
        if 17 <= half_cycle <= 30:
            active.add(("b", "sample"))
        if cycle == 0:
            active.add(("b", "precharge"))
        if 2 <= cycle <= 6:
            active.add(("b", "hold"))
        if cycle == 15 and second_half:
            active.add(("a", "plates"))
        if cycle == 7 and second_half:
            active.add(("b", "plates"))
        if cycle in (3, 4, 11, 12):
            active.add(("d", "series"))
        if cycle in (6, 14):
            active.add(("d", "parallel"))
        if cycle in (1, 9):
            active.add(("d", "clear"))
        return active

    def closed_switches(self, active):
        closed = list(self.bank_switches())
        for stage, phase in active:
            if stage == "d":
                if self.precharge == "irb":
                    closed += self.downconverter_switches(phase)
            elif phase == "precharge" and self.precharge != "irb":
                continue
            elif phase == "plates" and not self.plates_to_vcm:
                continue
            else:
                for path in "pn":
                    closed += self.stage_switches(path, stage, phase)
        return closed

    def hold_voltages(self, active, v_dm):
        """Every bottom plate of a stage in precharge at its voltage in the coming hold, b1 included."""
        levels = {}
        for stage, phase in active:
            if phase != "precharge":
                continue
            for i in (1, 2, 3):
                levels[f"p{stage}.b{i}"] = self.vcm + v_dm / 2 + (i - 1) * v_dm
                levels[f"n{stage}.b{i}"] = self.vcm - v_dm / 2 - (i - 1) * v_dm
        return levels

    # ONE FRAME
    def output(self):
        v = self.network.v
        index = self.network.index
        return self.cta1(v[index["XP"]] - v[index["XN"]])

    def run_frame(self, vin, t0=0.0):
        """Run one frame; vin(t) gives V_DM. Returns the charges from INP and INN and the two readings.

        The readings are CTA1's differential output at the end of the B hold
        and of the A hold, the two valid windows of the frame.
        """
        charge = {"INP": 0.0, "INN": 0.0}
        readings = []
        out_d = self.output()
        for half in range(2 * CYCLES_PER_FRAME):
            t = t0 + (half + 1) * CYCLE_S / 2
            v_dm = vin(t)
            active = self.phases(half)
            driven = {"INP": self.vcm + v_dm / 2, "INN": self.vcm - v_dm / 2, "VCM": self.vcm,
                      "OUTP": self.output_cm + out_d / 2, "OUTN": self.output_cm - out_d / 2}
            if self.precharge == "exact":
                driven.update(self.hold_voltages(active, v_dm))
            supplied = self.network.settle(self.closed_switches(active), driven)
            # CTA1 answers within the half cycle; the outputs drive only the downconverter
            new_out = self.output()
            if new_out != out_d:
                out_d = new_out
                driven["OUTP"] = self.output_cm + out_d / 2
                driven["OUTN"] = self.output_cm - out_d / 2
                more = self.network.settle(self.closed_switches(active), driven)
                for name in supplied:
                    supplied[name] += more[name]
            charge["INP"] += supplied["INP"]
            charge["INN"] += supplied["INN"]
            cycle = half // 2
            if half % 2 and cycle in (6, 14):
                readings.append(out_d)
        return charge, readings

    def settle_dc(self, v_dm, frames=60):
        for _ in range(frames):
            charge, readings = self.run_frame(lambda t: v_dm)
        return charge, readings


def dc_gain_and_current(front_end_factory, v_dm=5e-3, frames=60):
    """DC gain and differential input current from +v_dm and -v_dm, each settled over `frames`.

    The current is the charge into INP less that into INN, halved, over one frame,
    as the rin testbench reads it.
    """
    results = {}
    for sign in (1, -1):
        front_end = front_end_factory()
        charge, readings = front_end.settle_dc(sign * v_dm, frames)
        results[sign] = ((charge["INP"] - charge["INN"]) / 2 / FRAME_S, float(np.mean(readings)))
    gain = (results[1][1] - results[-1][1]) / (2 * v_dm)
    current = results[1][0] - results[-1][0]
    resistance = 2 * v_dm / current if current != 0 else math.inf
    return gain, resistance


def tone_readings(front_end, amplitude, freq, periods, settle_frames=40):
    """Valid-window readings of a tone of V_DM amplitude, after settle_frames at zero."""
    front_end.settle_dc(0.0, settle_frames)
    frames = int(round(periods / freq / FRAME_S))
    times, values = [], []
    for frame in range(frames):
        t0 = frame * FRAME_S
        _, readings = front_end.run_frame(lambda t: amplitude * math.sin(2 * math.pi * freq * t), t0)
        times += [t0 + 7 * CYCLE_S, t0 + 15 * CYCLE_S]
        values += readings
    return np.array(times), np.array(values)


# CTA1 POLYNOMIAL

class Cta1Polynomial:
    """CTA1's differential output against the differential voltage on its input plates."""

    def __init__(self, coefficients):
        self.coefficients = np.asarray(coefficients, dtype=float)   # lowest order first

    @classmethod
    def fit(cls, x, y, order=5):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if len(x) != len(y) or len(x) < 2 * (order + 1):
            raise ValueError("too few sweep points for the polynomial")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ValueError("sweep holds NaN or infinite values")
        return cls(linalg.lstsq(polynomial.polyvander(x, order), y)[0])

    def __call__(self, x):
        # offset removed: CTA1's output is read against its value after reset
        return float(polynomial.polyval(x, self.coefficients) - self.coefficients[0])

    @property
    def gain(self):
        return float(self.coefficients[1])


def harmonic_distortion_dbc(function, amplitude, harmonics=5, points=4096):
    """THD of function() driven by a sine of `amplitude`, from its Fourier series."""
    phase = 2 * math.pi * np.arange(points) / points
    y = np.array([function(amplitude * math.sin(p)) for p in phase])
    # one whole period, so no window
    spectrum = np.abs(fft.rfft(y)) / points * 2
    fundamental = spectrum[1]
    rest = spectrum[2:harmonics + 1]
    return 20 * math.log10(math.sqrt(np.sum(rest ** 2)) / fundamental)


# NOISE

def sampled_ktc_psd(n, c_s, f_s, temp_c, gain):
    """Input-referred PSD of the stages' sampled kT/C, ping-pong and fully differential.

    Every half frame a new output carries the noise of 2N capacitors, 2N kT/C_S;
    spread over the Nyquist band of 2 f_s samples a second it is 2N kT / (C_S f_s).
    """
    kt = K_BOLTZMANN * (temp_c + 273.15)
    variance = 2 * n * kt / c_s
    return 2 * variance / (2 * f_s) / gain ** 2


def precharge_ktc_psd(c_pc, c_bp, c_s, f_s, temp_c, gain, plates=2):
    """Input-referred PSD of the precharge kT/C, left on each precharged plate's C_BP.

    The plate's charge error C_BP v_n, with v_n^2 = kT / (C_PC + C_BP), moves the
    stack by about C_BP v_n / C_S, on `plates` plates a path.
    """
    kt = K_BOLTZMANN * (temp_c + 273.15)
    variance = 2 * plates * (c_bp / c_s) ** 2 * kt / (c_pc + c_bp)
    return 2 * variance / (2 * f_s) / gain ** 2


def band_power(freq, psd, f_low, f_high):
    """Integral of a PSD over f_low..f_high, interpolated in log-log onto log-spaced points."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq[0] > f_low or freq[-1] < f_high:
        raise ValueError(f"PSD covers {freq[0]:g} to {freq[-1]:g} Hz, not {f_low:g} to {f_high:g} Hz")
    if np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise ValueError("PSD holds a value that is not positive and finite")
    grid = np.logspace(math.log10(f_low), math.log10(f_high), 2000)
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(psd)))
    return float(integrate.trapezoid(values, grid))


def folded_power(freq, psd, f_read, f_low, f_high, f_top):
    """Power above the Nyquist band of a reading rate f_read that folds into f_low..f_high."""
    nyquist = f_read / 2
    return band_power(freq, psd, nyquist, f_top) * (f_high - f_low) / nyquist


def dynamic_range_db(full_scale_vpp, noise_rms):
    return 20 * math.log10(full_scale_vpp / (2 * math.sqrt(2)) / noise_rms)


def nef(noise_power_in_band, total_current, f_bw, temp_c):
    """NEF = v_rms,in sqrt(2 I_tot / (pi U_T 4kT f_BW)), v_rms,in scaled by the pi/2 noise bandwidth."""
    kt = K_BOLTZMANN * (temp_c + 273.15)
    v_rms = math.sqrt(noise_power_in_band * math.pi / 2)
    return v_rms * math.sqrt(2 * total_current / (math.pi * thermal_voltage(temp_c) * 4 * kt * f_bw))
