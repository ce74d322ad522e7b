import numpy as np
import pytest

from lanvara import measure
from lanvara.measure import MeasurementError

F0 = 2.44e9


def rlc(f, f0=F0, q=20.0, gain=3.0):
    """Parallel RLC as a band-pass: gain at f0, known Q; negative q gives a growing pole pair."""
    w0 = 2 * np.pi * f0
    s = 2j * np.pi * np.asarray(f)
    return gain * (w0 / q) * s / (s**2 + (w0 / q) * s + w0**2)


@pytest.mark.parametrize("q", [4.0, 20.0, 40.0, 100.0])
def test_rlc_f0_and_q(q):
    f = np.geomspace(1.2e9, 4.5e9, 1400)
    result = measure.resonance(f, rlc(f, q=q))
    assert result.f0 == pytest.approx(F0, rel=1e-3)
    assert result.q == pytest.approx(q, rel=0.02)
    assert result.q_fit == pytest.approx(q, rel=1e-3)
    assert result.stable


def test_factor_of_two_is_visible():
    f = np.geomspace(0.5e9, 4.5e9, 2400)
    half = measure.resonance(f, rlc(f, f0=F0 / 2, q=10))
    assert half.f0 == pytest.approx(F0 / 2, rel=1e-3)
    wide = measure.resonance(f, rlc(f, q=10))
    narrow = measure.resonance(f, rlc(f, q=20))
    assert narrow.q / wide.q == pytest.approx(2, rel=0.02)


def test_mis_scaled_frequency_axis_is_caught():
    # a sweep written in rad/s instead of Hz puts f0 off by 2 pi
    f = np.geomspace(1.2e9, 4.5e9, 1400)
    result = measure.resonance(f * 2 * np.pi, rlc(f))
    assert result.f0 == pytest.approx(2 * np.pi * F0, rel=1e-3)
    assert abs(result.f0 - F0) > 0.5 * F0


def test_sign_flipped_damping_is_caught():
    f = np.geomspace(1.2e9, 4.5e9, 1400)
    growing = measure.resonance(f, rlc(f, q=-20))
    decaying = measure.resonance(f, rlc(f, q=20))
    # the magnitudes agree, only the fitted damping tells them apart
    assert growing.q == pytest.approx(decaying.q, rel=1e-6)
    assert growing.q_fit == pytest.approx(-20, rel=1e-3)
    assert not growing.stable


def test_background_does_not_move_the_fit():
    f = np.geomspace(1.2e9, 4.5e9, 1400)
    h = rlc(f, q=30) + 0.05 + 0.02j * f / F0
    result = measure.resonance(f, h)
    assert result.q_fit == pytest.approx(30, rel=0.05)
    assert result.f_pole == pytest.approx(F0, rel=2e-3)


def test_truncated_sweep_fails():
    f = np.geomspace(1.2e9, 2.5e9, 600)
    with pytest.raises(MeasurementError, match="-3 dB"):
        measure.resonance(f, rlc(f, q=10))
    f = np.geomspace(1.2e9, 2.44e9, 600)
    with pytest.raises(MeasurementError):
        measure.resonance(f, rlc(f, q=10))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        measure.load_ac(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e9 0.1 1e9 0.2\n2e9 0.1 2e9\n3e9 0.1 3e9 0.2\n")
    with pytest.raises(MeasurementError, match=":2: 3 columns"):
        measure.load_ac(garbled)
    garbled.write_text("1e9 0.1 1e9 0.2\n2e9 nan? 2e9 0.2\n3e9 0.1 3e9 0.2\n")
    with pytest.raises(MeasurementError, match=":2: not a number"):
        measure.load_ac(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasurementError, match="0 rows"):
        measure.load_ac(empty)


def test_load_ac_reads_wrdata_layout(tmp_path):
    f = np.geomspace(1.2e9, 4.5e9, 400)
    h = rlc(f)
    path = tmp_path / "ac.txt"
    np.savetxt(path, np.column_stack([f, h.real, f, h.imag]))
    read_f, read_h = measure.load_ac(path)
    assert np.allclose(read_f, f) and np.allclose(read_h, h)


def test_noise_figure_known_answer():
    kt = measure.BOLTZMANN * measure.T0
    # noise factor 2 against a 100 ohm source, referred to a source that drives half the emf
    density = np.sqrt(2 * 4 * kt * 100 / 4)
    assert measure.noise_figure_db(density, 100, emf_per_input=2) == pytest.approx(3.0103, abs=1e-3)
    assert measure.noise_figure_db(np.sqrt(10 * 4 * kt * 50), 50) == pytest.approx(10, abs=1e-6)


def test_noise_figure_mis_scaled_source_is_caught():
    kt = measure.BOLTZMANN * measure.T0
    density = np.sqrt(4 * kt * 100 / 4)      # exactly the source alone, F = 1
    assert measure.noise_figure_db(density, 100, emf_per_input=2) == pytest.approx(0, abs=1e-6)
    with pytest.raises(MeasurementError, match="below 1"):
        measure.noise_figure_db(density, 100, emf_per_input=1)
    with pytest.raises(MeasurementError):
        measure.noise_figure_db(-density, 100)
    with pytest.raises(MeasurementError):
        measure.noise_figure_db(float("nan"), 100)


def test_ring_decay_known_answer_and_sign():
    t = np.arange(0, 40e-9, 2e-12)
    tau = 5e-9
    decaying = np.exp(-t / tau) * np.sin(2 * np.pi * F0 * t)
    growing = np.exp(t / tau / 4) * np.sin(2 * np.pi * F0 * t)
    expected = 20 / 5 * 20 * np.log10(np.e)
    assert measure.ring_decay_db(t, decaying, F0, 5e-9) == pytest.approx(expected, rel=0.01)
    assert measure.ring_decay_db(t, growing, F0, 5e-9) == pytest.approx(-expected / 4, rel=0.01)


def test_ring_decay_needs_the_whole_window():
    t = np.arange(0, 20e-9, 2e-12)
    v = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(MeasurementError, match="does not cover"):
        measure.ring_decay_db(t, v, F0, 5e-9)


def test_selectivity_known_answer_and_order():
    step = 2e-12
    t = np.arange(0, 25e-9, step)
    v = 3e-3 * np.sin(2 * np.pi * 2.44e9 * t) + 1e-3 * np.sin(2 * np.pi * 2.20e9 * t + 0.3)
    assert measure.selectivity_db(t, v, 2.44e9, 2.20e9) == pytest.approx(20 * np.log10(3), abs=0.01)
    assert measure.selectivity_db(t, v, 2.20e9, 2.44e9) == pytest.approx(-20 * np.log10(3), abs=0.01)
    assert measure.tone_amplitude(t, v, 2.44e9) == pytest.approx(3e-3, rel=1e-3)


def test_selectivity_refuses_a_partial_period():
    t = np.arange(0, 24.9e-9, 2e-12)
    v = np.sin(2 * np.pi * 2.44e9 * t)
    with pytest.raises(MeasurementError, match="whole number"):
        measure.selectivity_db(t, v, 2.44e9, 2.20e9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pick_in_both_orders(order):
    entries = [("tt", 12.0), ("ss_hot", 18.5), ("ff_cold", 9.0)][::order]
    assert measure.worst(entries, key=lambda e: e[1], larger_is_worse=True) == ("ss_hot", 18.5)
    assert measure.worst(entries, key=lambda e: e[1], larger_is_worse=False) == ("ff_cold", 9.0)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        measure.worst([], key=lambda e: e, larger_is_worse=True)
