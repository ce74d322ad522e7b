"""Trim search: band code, vtune and Q code for a target f0 and Q.

The searches take a `measure` callable, settings in and Resonance results out, so they run
on ngspice through Filter or on a synthetic response in the tests.
"""
from dataclasses import dataclass, field, replace

import numpy as np

from .measure import MeasurementError

CODES = 64
BANDS = 4
MID_CODE = 32


@dataclass(frozen=True)
class Setting:
    band: int      # pin levels b1 b0; 0 puts every switched unit on, the lowest f0
    vtune: float
    code: int


@dataclass
class Trim:
    setting: Setting
    result: object
    notes: list = field(default_factory=list)

    @property
    def reached(self):
        return not self.notes


TOLERANCE = 1e6    # Hz; the reach rows allow 5 MHz
SECANT_STEPS = 2


def tune_vtune(measure, band, code, target, vmax, notes, points=(7, 5)):
    """vtune that puts f0 on target, by two grid passes, interpolation and secant steps.

    f0 bends over vtune where the varactors leave depletion, so the straight line through the
    last grid pair can land a few MHz off; up to two secant steps from the nearest bracketing
    point follow.
    """
    low, high = 0.0, vmax
    for count in points:
        grid = np.linspace(low, high, count)
        results = measure([Setting(band, float(v), code) for v in grid])
        f0 = np.array([r.f0 for r in results])
        if target <= f0[0] and low == 0.0:
            notes.append(f"band {band} code {code}: f0 {f0[0] / 1e9:.4f} GHz at vtune 0 is above target")
            return 0.0, results[0]
        if target >= f0[-1] and high == vmax:
            notes.append(f"band {band} code {code}: f0 {f0[-1] / 1e9:.4f} GHz at vtune max is below target")
            return vmax, results[-1]
        crossing = np.where((f0[:-1] <= target) & (f0[1:] >= target))[0]
        if crossing.size == 0:
            nearest = int(np.argmin(abs(f0 - target)))
            notes.append(f"band {band} code {code}: f0 not monotonic in vtune, nearest point taken")
            return float(grid[nearest]), results[nearest]
        index = int(crossing[0])
        low, high = float(grid[index]), float(grid[index + 1])
        f_low, f_high = f0[index], f0[index + 1]
    vtune = low + (high - low) * (target - f_low) / (f_high - f_low) if f_high > f_low else low
    result = measure([Setting(band, vtune, code)])[0]
    for _ in range(SECANT_STEPS):
        if abs(result.f0 - target) <= TOLERANCE:
            break
        if result.f0 < target:
            low, f_low = vtune, result.f0
        else:
            high, f_high = vtune, result.f0
        if f_high <= f_low:
            break
        vtune = low + (high - low) * (target - f_low) / (f_high - f_low)
        result = measure([Setting(band, vtune, code)])[0]
    return vtune, result


def choose_band(measure, code, target, vmax, notes):
    """Band whose vtune range holds the target nearest its middle."""
    settings = [Setting(band, v, code) for band in range(BANDS) for v in (0.0, vmax)]
    results = measure(settings)
    best, best_margin = None, None
    for band in range(BANDS):
        f_low, f_high = results[2 * band].f0, results[2 * band + 1].f0
        span = max(f_high - f_low, 1.0)
        margin = min(target - f_low, f_high - target) / span
        if best_margin is None or margin > best_margin:
            best, best_margin = band, margin
    if best_margin < 0:
        notes.append(f"no band holds {target / 1e9:.4f} GHz at code {code}; nearest band {best} taken")
    return best


def first_code(predicate, low, high):
    """Lowest code in (low, high] where a monotonic predicate holds; false at low, true at high."""
    while high - low > 1:
        middle = (low + high) // 2
        if predicate(middle):
            high = middle
        else:
            low = middle
    return high


def find_code(measure, band, vtune, q_target, notes, mode="nearest"):
    """Q code for q_target at a fixed band and vtune.

    Q rises with the code until the fitted damping turns negative. A code is 'high' when its
    Q reaches the target or it is unstable; the lowest high code is found by bisection.
    mode 'nearest' returns the stable code with Q nearest the target (ratio), mode 'at_least'
    the lowest stable code at or above it, else the highest stable code below.
    """
    cache = {}

    def at(code):
        if code not in cache:
            cache[code] = measure([Setting(band, vtune, code)])[0]
        return cache[code]

    def high(code):
        result = at(code)
        return (not result.stable) or result.q >= q_target

    low_code, high_code = 0, CODES - 1
    if high(low_code):
        if not at(low_code).stable:
            raise MeasurementError(f"band {band} vtune {vtune:.3f}: unstable at code 0")
        return low_code, at(low_code)
    if not high(high_code):
        notes.append(f"band {band} vtune {vtune:.3f}: top code gives Q {at(high_code).q:.2f}, "
                     f"short of {q_target}")
        return high_code, at(high_code)
    high_code = first_code(high, low_code, high_code)
    low_code = high_code - 1
    above, below = at(high_code), at(low_code)
    if not above.stable:
        notes.append(f"band {band} vtune {vtune:.3f}: Q jumps from {below.q:.2f} at code {low_code} "
                     f"to unstable at code {high_code}")
        return low_code, below
    if mode == "at_least":
        return high_code, above
    if abs(np.log(above.q / q_target)) <= abs(np.log(below.q / q_target)):
        return high_code, above
    return low_code, below


def trim(measure, target, q_target, vmax, mode="nearest", rounds=3):
    """Band at the mid code, vtune, Q code, then vtune again at that code.

    The retune moves Q as well (the varactors' loss depends on vtune), so the code search and
    the retune repeat until the code stays put, at most `rounds` times.
    """
    notes = []
    band = choose_band(measure, MID_CODE, target, vmax, notes)
    vtune, _ = tune_vtune(measure, band, MID_CODE, target, vmax, notes)
    code = None
    for _ in range(rounds):
        code_notes, retune_notes = [], []
        new_code, _ = find_code(measure, band, vtune, q_target, code_notes, mode)
        vtune, result = tune_vtune(measure, band, new_code, target, vmax, retune_notes)
        settled = new_code == code
        code = new_code
        if settled:
            break
    else:
        code_notes.append(f"code still moving after {rounds} rounds of code search and retune")
    notes += code_notes + retune_notes
    if result.stable and mode == "at_least" and result.q < q_target:
        notes.append(f"Q {result.q:.2f} after the vtune retune is below {q_target}")
    return Trim(Setting(band, vtune, code), result, notes)


def highest_stable_code(measure, setting):
    """Highest code whose fitted damping is positive, at the setting's band and vtune."""
    def stable(code):
        return measure([replace(setting, code=code)])[0].stable

    if stable(CODES - 1):
        return CODES - 1
    if not stable(0):
        raise MeasurementError("unstable at code 0")
    return first_code(lambda code: not stable(code), 0, CODES - 1) - 1
