import numpy as np
import pytest

from lanvara import measure, trim
from lanvara.measure import MeasurementError

VDD = 1.2


class Synthetic:
    """A filter with four overlapping bands, vtune moving f0, and Q = Q0 / (1 - x(code)).

    Codes whose x passes 1 give a growing pole pair; their |H| looks like a stable peak.
    """

    def __init__(self, q0=4.0, x_step=0.0185, pull=0.0003):
        self.q0, self.x_step, self.pull = q0, x_step, pull
        self.calls = 0

    def f0(self, setting):
        base = 1.9e9 + 0.22e9 * setting.band
        return (base + 0.35e9 * np.tanh(2 * setting.vtune / VDD)) * (1 - self.pull * setting.code)

    def q(self, setting):
        x = self.x_step * setting.code
        return self.q0 / (1 - x)

    def measure(self, settings):
        self.calls += 1
        f = np.geomspace(1.2e9, 4.5e9, 3000)
        results = []
        for setting in settings:
            w0 = 2 * np.pi * self.f0(setting)
            q = self.q(setting)
            s = 2j * np.pi * f
            results.append(measure.resonance(f, (w0 / abs(q)) * s / (s**2 + (w0 / q) * s + w0**2)))
        return results


def test_negative_damping_counts_as_unstable():
    filter_ = Synthetic()
    setting = trim.Setting(2, 0.5, 60)      # x = 1.11
    result = filter_.measure([setting])[0]
    assert result.q > 0 and not result.stable
    assert trim.highest_stable_code(filter_.measure, setting) == 54


def test_find_code_never_picks_an_unstable_code():
    filter_ = Synthetic(x_step=0.03)        # coarse steps: Q 20 then unstable
    notes = []
    code, result = trim.find_code(filter_.measure, 1, 0.5, 500, notes)
    assert result.stable
    assert code == 33
    assert notes and "unstable" in notes[0]


@pytest.mark.parametrize("q_target", [20, 40])
def test_find_code_nearest_and_at_least(q_target):
    filter_ = Synthetic()
    notes = []
    code, result = trim.find_code(filter_.measure, 1, 0.5, q_target, notes, mode="at_least")
    below = filter_.measure([trim.Setting(1, 0.5, code - 1)])[0]
    assert result.q >= q_target > below.q
    code_near, near = trim.find_code(filter_.measure, 1, 0.5, q_target, notes)
    assert code_near in (code - 1, code)
    assert not notes


def test_trim_reaches_f0_after_the_code_pulls_it():
    filter_ = Synthetic()
    result = trim.trim(filter_.measure, 2.44e9, 20, VDD)
    assert result.reached
    assert result.result.f0 == pytest.approx(2.44e9, abs=2e6)
    assert result.result.q == pytest.approx(20, rel=0.15)
    # the retune matters: at the mid code's vtune the chosen code sits off target
    assert filter_.f0(trim.Setting(result.setting.band, result.setting.vtune, trim.MID_CODE)) != \
        pytest.approx(2.44e9, abs=2e6)


def test_trim_says_when_the_target_is_out_of_range():
    filter_ = Synthetic()
    result = trim.trim(filter_.measure, 3.5e9, 20, VDD)
    assert not result.reached
    assert result.setting.band == trim.BANDS - 1
    assert result.setting.vtune == VDD


def test_find_code_short_of_target_measures_the_top_code():
    filter_ = Synthetic(x_step=0.002)
    notes = []
    code, result = trim.find_code(filter_.measure, 0, 0.0, 40, notes)
    assert code == trim.CODES - 1
    assert notes and "short of 40" in notes[0]


def test_unstable_at_code_zero_fails():
    filter_ = Synthetic(q0=-4.0)
    with pytest.raises(MeasurementError):
        trim.find_code(filter_.measure, 0, 0.0, 20, [])


def test_negr_schematic_found_inline_or_included(tmp_path):
    from lanvara.filter import defines_negr
    inline = tmp_path / "inline.spice"
    inline.write_text("* cells\n.subckt negr vdd vss yp yn\n.ends negr\n")
    assert defines_negr(inline)
    cell = tmp_path / "negr.spice"
    cell.write_text(".SUBCKT negr vdd vss\n.ends\n")
    listing = tmp_path / "cells.spice"
    listing.write_text(f".include {cell}\n")
    assert defines_negr(listing)
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt lanvara_core vdd vss\nXxn_1 xn_dp a b c sg13_lv_nmos\n.ends\n")
    assert not defines_negr(flat)


def test_vtune_lands_within_tolerance_on_a_bent_curve():
    filter_ = Synthetic()
    filter_.f0 = lambda s: 2.0e9 + 0.6e9 * np.tanh(4 * s.vtune / VDD) ** 3
    vtune, result = trim.tune_vtune(filter_.measure, 1, 30, 2.40e9, VDD, [], points=(4, 3))
    assert abs(result.f0 - 2.40e9) <= trim.TOLERANCE
    assert filter_.calls <= 4 + 3 + 1 + trim.SECANT_STEPS
