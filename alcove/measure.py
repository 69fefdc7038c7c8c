import math
from pathlib import Path

import numpy as np
from scipy import integrate, linalg

# Below this many points a period the trapezoid weights no longer keep the
# tone apart from its harmonics.
MIN_POINTS_PER_PERIOD = 16


class NotSettled(ValueError):
    """A record that has not reached its final value within the asked resolution."""


# WAVEFORM FILES

def read_wrdata(path, names, single_scale=False):
    """Read the vectors `names` from an ngspice wrdata file into arrays.

    ngspice writes a time column before every vector by default, and one time
    column alone after `set wr_singlescale`; pass single_scale=True for the
    latter. A header line from `set wr_vecnames` is accepted when it names
    exactly these vectors. The result holds "time" and one array per name.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    columns = len(names) + 1 if single_scale else 2 * len(names)
    if single_scale:
        header = ["time", *names]
    else:
        header = [word for name in names for word in ("time", name)]

    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if not rows and [word.lower() for word in words] == [word.lower() for word in header]:
            continue
        if len(words) != columns:
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected {columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 needed")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite value")
    time = table[:, 0]
    if not single_scale:
        for index in range(1, len(names)):
            if not np.array_equal(table[:, 2 * index], time):
                raise ValueError(f"{path}: the time columns of {names[0]} and {names[index]} differ")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")

    data = {"time": time}
    for index, name in enumerate(names):
        data[name] = table[:, index + 1] if single_scale else table[:, 2 * index + 1]
    return data


# WINDOWS

def _check_record(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise ValueError("time and values must be 1-D arrays of one length")
    if len(t) < 2:
        raise ValueError("a record needs at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("NaN or infinite value in the record")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, y


def _check_window(t, start, stop):
    slack = 1e-12 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s lies beyond the record, "
                         f"{t[0]:.6g} to {t[-1]:.6g} s")


def _on_grid(t, y, edges):
    """The record restricted to [edges[0], edges[-1]], with a point interpolated at every edge."""
    inside = (t > edges[0]) & (t < edges[-1])
    grid = np.union1d(t[inside], edges)
    return grid, np.interp(grid, t, y)


def window_integrals(t, y, edges):
    """Trapezoid integral of y between consecutive edges."""
    t, y = _check_record(t, y)
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("window edges must increase")
    _check_window(t, edges[0], edges[-1])
    edges = np.clip(edges, t[0], t[-1])
    grid, values = _on_grid(t, y, edges)
    running = integrate.cumulative_trapezoid(values, grid, initial=0)
    return np.diff(running[np.searchsorted(grid, edges)])


def _frame_edges(t0, frame, count):
    if frame <= 0:
        raise ValueError("frame must be positive")
    if int(count) != count or count < 1:
        raise ValueError("count must be a whole number of at least 1")
    return t0 + frame * np.arange(int(count) + 1)


def frame_averages(t, y, t0, frame, count):
    """Mean of y over each of `count` frames from t0."""
    return window_integrals(t, y, _frame_edges(t0, frame, count)) / frame


def frame_charges(t, i, t0, frame, count):
    """Charge of the current i over each of `count` frames from t0."""
    return window_integrals(t, i, _frame_edges(t0, frame, count))


# SINE FIT

def sine_fit(t, y, freq, t_start, periods):
    """Fit y = offset + a sin(2 pi f t) + b cos(2 pi f t) over whole periods from t_start.

    The squared error is integrated with the trapezoid rule over the
    simulator's own points, so uneven time steps carry their true weight.
    Returns (amplitude, phase, offset) with y = offset + amplitude
    sin(2 pi f t + phase), phase in radians and t the record's own time.
    """
    t, y = _check_record(t, y)
    if freq <= 0:
        raise ValueError("frequency must be positive")
    if int(periods) != periods or periods < 1:
        raise ValueError("periods must be a whole number of at least 1")
    t_stop = t_start + periods / freq
    _check_window(t, t_start, t_stop)

    grid, values = _on_grid(t, y, np.clip([t_start, t_stop], t[0], t[-1]))
    if len(grid) < MIN_POINTS_PER_PERIOD * periods:
        raise ValueError(f"{len(grid)} points over {periods} periods, "
                         f"at least {MIN_POINTS_PER_PERIOD} a period needed")

    omega = 2 * math.pi * freq
    basis = np.column_stack([np.ones_like(grid), np.sin(omega * grid), np.cos(omega * grid)])
    weights = np.zeros_like(grid)
    weights[1:] += np.diff(grid) / 2
    weights[:-1] += np.diff(grid) / 2
    root = np.sqrt(weights)
    offset, a, b = linalg.lstsq(basis * root[:, None], values * root)[0]
    return math.hypot(a, b), math.atan2(b, a), offset


def gain_db(t, vin_diff, vout_diff, freq, t_start, periods):
    """20 log10 of the output amplitude over the input amplitude at freq."""
    amplitude_in = sine_fit(t, vin_diff, freq, t_start, periods)[0]
    amplitude_out = sine_fit(t, vout_diff, freq, t_start, periods)[0]
    if amplitude_in == 0 or amplitude_out == 0:
        raise ValueError("zero amplitude, so no gain")
    return 20 * math.log10(amplitude_out / amplitude_in)


# VALID WINDOW

def falling_edges(t, y, threshold):
    """Times at which y falls through threshold, interpolated between points."""
    t, y = _check_record(t, y)
    above = y > threshold
    index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1, y0, y1 = t[index], t[index + 1], y[index], y[index + 1]
    return t0 + (y0 - threshold) * (t1 - t0) / (y0 - y1)


def rising_edges(t, y, threshold):
    """Times at which y rises through threshold."""
    t, y = _check_record(t, y)
    return falling_edges(t, -y, -threshold)


def valid_instants(t, holds, threshold, lead):
    """Reading instants, lead before the end of every hold phase of every signal in holds, in order."""
    if lead < 0:
        raise ValueError("lead must not be negative")
    ends = np.sort(np.concatenate([falling_edges(t, hold, threshold) for hold in holds]))
    if len(ends) == 0:
        raise ValueError("no hold phase ends in the record")
    return ends - lead


def values_at(t, y, instants):
    """y interpolated at each instant, which must lie within the record."""
    t, y = _check_record(t, y)
    instants = np.asarray(instants, dtype=float)
    if len(instants) and (instants.min() < t[0] or instants.max() > t[-1]):
        raise ValueError("an instant lies beyond the record")
    return np.interp(instants, t, y)


def window_ripple(t, y, ends, length):
    """Largest departure of y over [end - length, end] from y(end), as a share of |y(end)|.

    The worst over every window is returned.
    """
    t, y = _check_record(t, y)
    ends = np.asarray(ends, dtype=float)
    if len(ends) == 0:
        raise ValueError("no window")
    if length <= 0:
        raise ValueError("length must be positive")
    worst_share = 0.0
    for end in ends:
        _check_window(t, end - length, end)
        grid, values = _on_grid(t, y, [end - length, end])
        final = values[-1]
        if final == 0:
            raise ValueError(f"the value at {end:.6g} s is zero, so no relative ripple")
        worst_share = max(worst_share, np.max(np.abs(values - final)) / abs(final))
    return worst_share


# HARMONICS

def harmonic_amplitudes(t, y, freq, count):
    """Amplitudes of the first `count` harmonics of freq in samples y(t), by least squares.

    The samples must span whole periods of freq for the harmonics to stay apart.
    """
    t, y = _check_record(t, y)
    if freq <= 0 or int(count) != count or count < 1:
        raise ValueError("frequency must be positive and count a whole number of at least 1")
    if len(t) < 2 * count + 2:
        raise ValueError(f"{len(t)} samples are too few for {count} harmonics")
    omega = 2 * math.pi * freq
    columns = [np.ones_like(t)]
    for order in range(1, int(count) + 1):
        columns += [np.sin(order * omega * t), np.cos(order * omega * t)]
    solution = linalg.lstsq(np.column_stack(columns), y)[0]
    return np.hypot(solution[1::2], solution[2::2])


def thd_db(amplitudes):
    """Total harmonic distortion in dB of the fundamental, from harmonic amplitudes."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(amplitudes) < 2 or amplitudes[0] <= 0:
        raise ValueError("a fundamental and at least one harmonic are needed")
    return 20 * math.log10(math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


# SETTLING

def settling_time(t_ends, values, final, tol=0.01):
    """End time of the first window from which every value stays within tol |final| of final."""
    t_ends = np.asarray(t_ends, dtype=float)
    values = np.asarray(values, dtype=float)
    if t_ends.ndim != 1 or t_ends.shape != values.shape or len(t_ends) == 0:
        raise ValueError("window end times and values must be 1-D arrays of one length")
    if not (np.all(np.isfinite(t_ends)) and np.all(np.isfinite(values))):
        raise ValueError("NaN or infinite value")
    if np.any(np.diff(t_ends) <= 0):
        raise ValueError("window end times do not increase")
    if final == 0 or not math.isfinite(final):
        raise ValueError("the final value must be finite and nonzero")
    outside = np.abs(values - final) > tol * abs(final)
    if outside[-1]:
        raise NotSettled(f"the last value {values[-1]:.6g} is more than {tol:g} of {final:.6g} away")
    last_outside = np.flatnonzero(outside)
    return t_ends[last_outside[-1] + 1] if len(last_outside) else t_ends[0]


# INPUT RESISTANCE

def rin_from_windows(q_pos, q_neg, v_pos, v_neg, frame, q_tol=0.1e-15):
    """Input resistance from frame charges at a positive and a negative input.

    Charges are those that flow into the input, one a frame. Either window
    whose last two frames differ by more than q_tol is still settling, and
    NotSettled is raised. Equal mean currents give an infinite resistance.
    """
    if frame <= 0:
        raise ValueError("frame must be positive")
    windows = []
    for label, charges in (("positive", q_pos), ("negative", q_neg)):
        charges = np.asarray(charges, dtype=float)
        if charges.ndim != 1 or len(charges) < 2:
            raise ValueError(f"the {label} window needs at least 2 frame charges")
        if not np.all(np.isfinite(charges)):
            raise ValueError(f"NaN or infinite charge in the {label} window")
        change = abs(charges[-1] - charges[-2])
        if change > q_tol:
            raise NotSettled(f"the {label} window's last two frames differ by {change:.3g} C, "
                             f"more than {q_tol:.3g} C")
        windows.append(charges)

    i_pos = windows[0].sum() / (len(windows[0]) * frame)
    i_neg = windows[1].sum() / (len(windows[1]) * frame)
    if i_pos == i_neg:
        return math.inf
    return (v_pos - v_neg) / (i_pos - i_neg)


# CORNERS

def worst(values, sense):
    """The (name, value) pair that is worst among values, a mapping of name to figure.

    sense "max" takes the largest as worst (a figure with an upper limit),
    "min" the smallest.
    """
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
    items = list(dict(values).items())
    if not items:
        raise ValueError("no values")
    if any(not math.isfinite(value) for _, value in items):
        raise ValueError("NaN or infinite value")
    pick = max if sense == "max" else min
    return pick(items, key=lambda item: item[1])
