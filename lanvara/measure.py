"""Figures from ngspice output: resonance, noise figure, ringing decay, selectivity."""
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    pass


@dataclass
class Resonance:
    f0: float          # peak of |H|, Hz
    q: float           # f0 over the -3 dB bandwidth
    f_pole: float      # natural frequency of the fitted pole pair, Hz
    q_fit: float       # Q of the fitted pole pair, negative when it grows
    peak: float        # |H| at f0

    @property
    def stable(self):
        return self.q_fit > 0


def load_table(path, columns):
    """Read a wrdata file; every row must hold `columns` numbers."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(x) for x in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number row: {line[:60]!r}")
        if len(values) != columns:
            raise MeasurementError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < 3:
        raise MeasurementError(f"{path}: {len(rows)} rows")
    return np.array(rows)


def load_ac(path):
    """Complex response from `wrdata FILE real(h) imag(h)` (frequency repeated per vector)."""
    table = load_table(path, 4)
    return table[:, 0], table[:, 1] + 1j * table[:, 3]


def fit_biquad(f, h):
    """Least-squares biquad (n0 + n1 s + n2 s^2) / (s^2 + a s + b) by Levy's linearisation.

    Returns (f_pole, q_fit); q_fit < 0 when the pole pair lies in the right half plane.
    """
    w = 2 * np.pi * np.asarray(f)
    s = 1j * w
    scale = w.mean()
    sn = s / scale
    columns = [h * sn, h, -np.ones_like(sn), -sn, -sn**2]
    matrix = np.stack(columns, axis=1)
    rhs = -h * sn**2
    weights = 1 / np.maximum(np.abs(h), 1e-30)
    matrix = matrix * weights[:, None]
    rhs = rhs * weights
    real_matrix = np.vstack([matrix.real, matrix.imag])
    real_rhs = np.concatenate([rhs.real, rhs.imag])
    solution, *_ = np.linalg.lstsq(real_matrix, real_rhs, rcond=None)
    a, b = solution[0], solution[1]
    if b <= 0:
        raise MeasurementError("fit gives no resonance (b <= 0)")
    w_pole = np.sqrt(b) * scale
    if a == 0:
        raise MeasurementError("fit gives zero damping")
    return w_pole / (2 * np.pi), np.sqrt(b) / a


def resonance(f, h, fit_span=0.5):
    """Peak, -3 dB bandwidth and a pole fit around the peak.

    The sweep must hold both -3 dB points; a sweep cut short of either fails.
    """
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.size < 10 or np.any(np.diff(f) <= 0):
        raise MeasurementError("sweep too short or not increasing")
    if not np.all(np.isfinite(h)):
        raise MeasurementError("response holds non-finite values")
    magnitude = np.abs(h)
    top = int(np.argmax(magnitude))
    if top == 0 or top == f.size - 1:
        raise MeasurementError("peak at the end of the sweep")
    # parabolic peak on log scales
    x = np.log(f[top - 1:top + 2])
    y = np.log(magnitude[top - 1:top + 2])
    step = x[1] - x[0]
    shift = 0.5 * (y[0] - y[2]) / (y[0] - 2 * y[1] + y[2]) if (y[0] - 2 * y[1] + y[2]) else 0.0
    f0 = float(np.exp(x[1] + shift * step))
    peak = float(np.exp(y[1] - 0.25 * (y[0] - y[2]) * shift))
    half = peak / np.sqrt(2)
    below = np.where(magnitude[:top] < half)[0]
    above = np.where(magnitude[top:] < half)[0]
    if below.size == 0 or above.size == 0:
        raise MeasurementError("sweep does not reach both -3 dB points")
    lower_index = below[-1]
    upper_index = top + above[0]
    f_low = np.interp(half, magnitude[lower_index:lower_index + 2], f[lower_index:lower_index + 2])
    f_high = np.interp(half, magnitude[upper_index - 1:upper_index + 1][::-1],
                       f[upper_index - 1:upper_index + 1][::-1])
    q = f0 / (f_high - f_low)
    window = (f > f0 * (1 - fit_span / max(q, 1))) & (f < f0 * (1 + fit_span / max(q, 1)))
    if window.sum() < 8:
        window = np.zeros_like(window)
        window[max(top - 8, 0):top + 9] = True
    f_pole, q_fit = fit_biquad(f[window], h[window])
    return Resonance(f0=f0, q=float(q), f_pole=float(f_pole), q_fit=float(q_fit), peak=peak)


BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure_db(input_noise, source_ohms, emf_per_input=1.0):
    """Spot noise figure from ngspice's input-referred noise density (V/sqrt(Hz)).

    `input_noise` is referred to the analysis source; `emf_per_input` is the differential
    source emf per volt of that source (2 when the source drives both sides in antiphase).
    """
    if not np.isfinite(input_noise) or input_noise <= 0:
        raise MeasurementError(f"input noise {input_noise!r} is not a positive number")
    source = 4 * BOLTZMANN * T0 * source_ohms / emf_per_input**2
    factor = input_noise**2 / source
    if factor < 1 - 1e-6:
        raise MeasurementError(f"noise factor {factor:.4f} is below 1: the source noise is mis-scaled")
    return float(10 * np.log10(factor))


def period_envelope(t, v, frequency):
    """Peak |v| in each whole period; returns period centres and peaks."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 10 or np.any(np.diff(t) <= 0):
        raise MeasurementError("time axis too short or not increasing")
    period = 1 / frequency
    count = int((t[-1] - t[0]) / period)
    if count < 2:
        raise MeasurementError("record shorter than two periods")
    edges = t[0] + period * np.arange(count + 1)
    index = np.searchsorted(t, edges)
    centres, peaks = [], []
    for start, stop in zip(index[:-1], index[1:]):
        if stop - start < 4:
            raise MeasurementError("fewer than 4 samples in a period")
        centres.append(t[start:stop].mean())
        peaks.append(np.abs(v[start:stop]).max())
    return np.array(centres), np.array(peaks)


def ring_decay_db(t, v, frequency, start, window=20e-9, average=2):
    """Decay of the ringing envelope from `start` to `start + window`, in dB (positive decays)."""
    t = np.asarray(t, dtype=float)
    if t[0] > start or t[-1] < start + window:
        raise MeasurementError(f"record {t[0]:.3g}..{t[-1]:.3g} s does not cover the window")
    keep = (t >= start - 1e-15) & (t <= start + window + 1e-15)
    centres, peaks = period_envelope(t[keep], np.asarray(v)[keep], frequency)
    if peaks.size < 2 * average + 1:
        raise MeasurementError("window holds too few periods")
    first = peaks[:average].mean()
    last = peaks[-average:].mean()
    if first <= 0 or last <= 0:
        raise MeasurementError("zero envelope in the window")
    # scale to the whole window, since the averaged periods sit inside it
    spread = centres[-average:].mean() - centres[:average].mean()
    return float(20 * np.log10(first / last) * window / spread)


def tone_amplitude(t, v, frequency):
    """Amplitude of one tone by correlation over the whole record (whole periods assumed)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 10 or np.any(np.diff(t) <= 0):
        raise MeasurementError("time axis too short or not increasing")
    step = np.diff(t)
    if step.max() > 1.01 * step.min():
        raise MeasurementError("time axis is not uniform")
    cycles = (t[-1] + step[0] - t[0]) * frequency
    if abs(cycles - round(cycles)) > 0.02:
        raise MeasurementError(f"record holds {cycles:.3f} periods of {frequency:.4g} Hz, not a whole number")
    phase = np.exp(-2j * np.pi * frequency * t)
    return float(2 * abs(np.mean(v * phase)))


def selectivity_db(t, v, wanted, unwanted):
    """Output at the wanted tone over the output at the unwanted one, in dB."""
    return float(20 * np.log10(tone_amplitude(t, v, wanted) / tone_amplitude(t, v, unwanted)))


def worst(values, key, larger_is_worse):
    """Worst entry of `values` by `key`, whichever order they come in."""
    values = list(values)
    if not values:
        raise MeasurementError("nothing to pick from")
    return max(values, key=key) if larger_is_worse else min(values, key=key)
