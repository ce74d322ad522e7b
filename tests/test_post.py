import numpy as np
import pytest

from lanvara import post
from lanvara.measure import MeasurementError


def write_ac(path, q, f0=2.44e9):
    f = np.geomspace(1.2e9, 4.5e9, 3000)
    w0 = 2 * np.pi * f0
    s = 2j * np.pi * f
    h = (w0 / q) * s / (s**2 + (w0 / q) * s + w0**2)
    np.savetxt(path, np.column_stack([f, h.real, f, h.imag]))


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_held_step_error_and_order(tmp_path, capsys):
    for name, q in (("q20_below", 18.0), ("q20", 21.0), ("q20_above", 24.0),
                    ("q40_below", 37.0), ("q40", 42.0)):
        write_ac(tmp_path / f"{name}.txt", q)
    post.held(tmp_path)
    result = figures(capsys)
    assert result["q20_step_err"] == pytest.approx(1 / 3, rel=0.03)
    assert result["q40_q"] == pytest.approx(42, rel=0.01)
    assert result["q40_below_q"] == pytest.approx(37, rel=0.01)
    assert result["q20_f0_err_mhz"] < 1


def test_held_fails_when_q_falls_with_the_code(tmp_path):
    for name, q in (("q20_below", 24.0), ("q20", 21.0), ("q20_above", 18.0),
                    ("q40_below", 37.0), ("q40", 42.0)):
        write_ac(tmp_path / f"{name}.txt", q)
    with pytest.raises(MeasurementError):
        post.held(tmp_path)


def test_held_missing_file_fails(tmp_path):
    write_ac(tmp_path / "q20.txt", 20)
    assert post.main(["held", str(tmp_path)]) == 1


SHOW_ALL = """
 PSP103VA: A simulator independent device loaded with OSDI
     device n.xf.xdut.xc.xg.xt1p. n.xf.xdut.xc.xg.xt1p. n.xf.xdut.xc.xn.xk5.n
        ids              0.00042              0.00041               0.00015
        vds                 0.20                 0.18                  0.01
       vdss                 0.15                 0.15                  0.20
     device n.xf.xmp.xmi.nsg13_lv   n.xf.xdut.xb.xpd.ns
        ids               0.0002                1e-05
        vds                 0.01                 -0.6
       vdss                 0.10                -0.35
"""


def test_headroom_keeps_repeated_names_apart(tmp_path):
    path = tmp_path / "operating.txt"
    path.write_text(SHOW_ALL)
    # the second of the two equally named tails sets it; switches are left out
    assert post.headroom_mv(path) == pytest.approx(30, abs=1e-6)


# each pair: a device in triode by design, then one beside it that still counts
TRIODE_BY_DESIGN = {
    "stacked diode": ("n.xf.xdut.xc.xn.xd0c.", "n.xf.xdut.xc.xn.xd0a."),
    "start-up detector": ("n.xf.xdut.xc.xg.xnk.", "n.xf.xdut.xc.xg.xpk."),
}


@pytest.mark.parametrize("names", TRIODE_BY_DESIGN.values(), ids=TRIODE_BY_DESIGN.keys())
def test_headroom_skips_devices_in_triode_by_design(tmp_path, names):
    path = tmp_path / "operating.txt"
    path.write_text(SHOW_ALL + f"""
     device {names[0]} {names[1]}
        ids              1.7e-06              1.7e-06
        vds                0.035                 0.40
       vdss                 0.20                 0.20
""")
    assert post.headroom_mv(path) == pytest.approx(30, abs=1e-6)


def test_headroom_without_devices_fails(tmp_path):
    path = tmp_path / "operating.txt"
    path.write_text("nothing here\n")
    with pytest.raises(MeasurementError):
        post.headroom_mv(path)


def write_stab(path, slow_mv, rf_hz=2.5e9, duration=300e-9):
    t = np.arange(0, duration, 4e-12)
    slow = slow_mv * 1e-3 / 2 * np.sign(np.sin(2 * np.pi * 40e6 * t))
    v = 0.3 * np.sin(2 * np.pi * rf_hz * t) + slow
    np.savetxt(path, np.column_stack([t, v]))


@pytest.mark.parametrize("slow_mv", [0.0, 20.0])
def test_stability_swing_off_2g44(tmp_path, capsys, slow_mv):
    write_stab(tmp_path / "stab.txt", slow_mv)
    post.stab(tmp_path)
    assert figures(capsys)["lf_pp_mv"] == pytest.approx(slow_mv, abs=2.5)


def test_startup_settle_known_answer(tmp_path, capsys):
    t = np.arange(0, 3e-6, 0.2e-9)
    final = np.array([0.8, 0.81, 0.3, 0.85, 0.9, 0.5, 0.5, 0.55])
    # every node reaches 1% of its final value 1 us after the ramp's 90% point (90 ns)
    tau = 1e-6 / np.log(100)
    shape = np.where(t < 90e-9, 0.0, 1 - np.exp(-(t - 90e-9) / tau))
    columns = []
    for value in final:
        columns += [t, value * (0.0 + shape)]
    np.savetxt(tmp_path / "startup.txt", np.column_stack(columns))
    (tmp_path / "operating.txt").write_text(SHOW_ALL)
    post.startup(tmp_path)
    result = figures(capsys)
    assert result["settle_us"] == pytest.approx(1.0, abs=0.02)
    assert result["xcm_v"] == pytest.approx(0.8, abs=1e-3)
    assert result["ycm_v"] == pytest.approx(0.81, abs=1e-3)
    assert result["cm_ripple_mv"] < 5


@pytest.mark.parametrize("swing", [0.0, 0.4])
def test_common_mode_ripple_catches_an_oscillation(swing):
    t = np.arange(0, 1e-6, 1e-9)
    settle = 0.6 * (1 - np.exp(-t / 150e-9))
    burst = (t > 150e-9) & (t < 250e-9)
    v = settle + np.where(burst, swing / 2 * np.sin(2 * np.pi * 100e6 * t), 0.0)
    ripple = post.common_mode_ripple(t, v, 90e-9)
    # the slow settle alone stays within a few mV; the burst reads its own swing
    assert ripple == pytest.approx(swing, abs=0.05 * swing + 0.005)


def test_common_mode_ripple_on_a_short_record_fails():
    t = np.arange(0, 30e-9, 1e-9)
    with pytest.raises(MeasurementError):
        post.common_mode_ripple(t, np.zeros_like(t), 0.0)


def test_unknown_kind_is_refused():
    assert post.main(["nothing"]) == 2


EXTRACTED_CORE = """.subckt lanvara_core vdd vss xp xn q0 q1 q2 q3 q4 q5 b0 b1 vtune ibias
X3 xn_tail q0 xn_l0 vss sg13_lv_nmos w=1u l=0.13u
X4 vss ibias net_40_89_18_1 vss sg13_lv_nmos w=3u l=3.75u
X5 ibias ibias net_7_1 vss sg13_lv_nmos w=3u l=3.75u
X6 xg_k ibias vss vss sg13_lv_nmos w=3u l=3.75u
X7 xn_l0 ibias vss vss sg13_lv_nmos w=3.6u l=3.75u
X8 vss iloc net_64_89_18_1 vss sg13_lv_nmos w=3u l=3.75u
X9 xg_k iloc vss vss sg13_lv_nmos w=3u l=3.75u
X10 xn_l1 iloc vss vss sg13_lv_nmos w=3.6u l=3.75u
.ends lanvara_core
"""


@pytest.mark.parametrize("skipped, kept",
                         [("x3", "x7"), ("x4", "x5"), ("x6", "x7"), ("x8", "x10"), ("x9", "x10")],
                         ids=["DAC switch", "stacked diode", "start-up detector",
                              "stacked diode fed by the reference", "detector fed by the reference"])
def test_headroom_finds_triode_devices_of_an_extracted_core_by_net(tmp_path, skipped, kept):
    (tmp_path / "cells.spice").write_text(EXTRACTED_CORE)
    path = tmp_path / "operating.txt"
    path.write_text(SHOW_ALL + f"""
     device n.xf.xdut.xc.{skipped}.nsg n.xf.xdut.xc.{kept}.nsg
        ids              1.7e-06              1.7e-06
        vds                0.035                 0.40
       vdss                 0.20                 0.20
""")
    assert post.headroom_mv(path) == pytest.approx(30, abs=1e-6)


def test_steady_ring_keeps_its_end_swing(tmp_path, capsys):
    write_stab(tmp_path / "stab.txt", 0.0, rf_hz=1.64e9, duration=1e-6)
    post.stab_long(tmp_path)
    found = figures(capsys)
    assert found["end_pp_mv"] == pytest.approx(600, rel=0.02)
    assert abs(found["swing_change_db"]) < 0.5
    assert found["lf_pp_mv"] < 5


def test_decaying_ring_leaves_nothing_at_the_end(tmp_path, capsys):
    t = np.arange(0, 1e-6, 4e-12)
    v = 0.3 * np.exp(-t / 50e-9) * np.sin(2 * np.pi * 2.44e9 * t)
    np.savetxt(tmp_path / "stab.txt", np.column_stack([t, v]))
    post.stab_long(tmp_path)
    found = figures(capsys)
    assert found["end_pp_mv"] < 1e-3
    assert found["swing_change_db"] < -100


def test_decaying_swing_on_a_short_record_fails(tmp_path):
    write_stab(tmp_path / "stab.txt", 0.0, duration=300e-9)
    with pytest.raises(MeasurementError):
        post.stab_long(tmp_path)
