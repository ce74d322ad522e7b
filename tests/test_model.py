import re
from dataclasses import fields, replace

import numpy as np
import pytest

from lanvara import model
from lanvara.measure import MeasurementError
from lanvara.model import Admittance, FitError, Parameters
from lanvara.spice import ROOT, SimulationError
from lanvara.trim import Setting

F0 = 2.44e9
SETTING = Setting(3, 0.25, 39)

# a known core, per side
KNOWN = dict(c1=140e-15, g1_net=0.26e-3, c2=285e-15, g2=0.56e-3, cb0=35e-15, gb0=0.02e-3,
             cb1=70e-15, gb1=0.04e-3, gm1=3.4e-3, gm2=3.5e-3, gn_ref=1.0e-3, gn_power=0.7,
             cn_ref=-7.5e-15, cn_power=0.85, a1=0.91, a2=0.9, an=0.84, ax=0.83,
             vlim1_gate=0.12, vlim2_gate=0.121, vlimn_gate=0.086, vlimx_gate=0.115,
             gn_ratio=0.78, gx_dc=0.42e-3)


def negr(code, core):
    if code == 0:
        return 0.0, 0.0
    scale = code / SETTING.code
    return core["gn_ref"] * scale ** core["gn_power"], core["cn_ref"] * scale ** core["cn_power"]


def node_admittances(setting, core, phase, w):
    low0, low1 = 1 - (setting.band & 1), 1 - (setting.band >> 1)
    gn, cn = negr(setting.code, core)
    yx = core["g1_net"] + 1j * w * core["c1"]
    yy = (core["g2"] + low0 * core["gb0"] + low1 * core["gb1"] - gn
          + 1j * w * (core["c2"] + low0 * core["cb0"] + low1 * core["cb1"] + cn))
    return yx, yy, core["gm1"] * np.exp(-1j * phase), -core["gm2"] * np.exp(-1j * phase)


def load(w, phase):
    """The filter's load on x that puts the known core's resonance at F0."""
    w0 = 2 * np.pi * F0
    yx, yy, y21, y12 = node_admittances(SETTING, KNOWN, phase, w0)
    capacitance = -(yx - y12 * y21 / yy).imag / w0
    return 0.15e-3 + 1j * w * capacitance


def run(setting, core, phase=0.0, frequency=None):
    """Single-ended Y, gate responses and operating point of the core at one setting."""
    f = np.linspace(0.9 * F0, 1.1 * F0, 21) if frequency is None else frequency
    w = 2 * np.pi * f
    yx, yy, y21, y12 = node_admittances(setting, core, phase, w)
    y = np.zeros((f.size, 4, 4), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = yx
    y[:, 2, 2] = y[:, 3, 3] = yy
    y[:, 2, 0] = y[:, 3, 1] = y21
    y[:, 0, 2] = y[:, 1, 3] = y12
    gates = np.zeros((f.size, 8, 4), dtype=complex)
    gates[:, 0, 0] = gates[:, 1, 1] = core["a1"]     # pair 1 from x
    gates[:, 2, 2] = gates[:, 3, 3] = core["a2"]     # pair 2 from y
    gates[:, 4, 3] = gates[:, 5, 2] = core["an"]     # negr from the opposite y
    gates[:, 6, 1] = gates[:, 7, 0] = core["ax"]     # negx from the opposite x
    op = dict(xp=0.6, xn=0.6, yp=0.598, yn=0.598, ndp=0.79, ndn=0.79, ib=0.40,
              ixp=-165e-6, ixn=-166e-6, iib=10.4e-6)
    return Admittance(f, y, gates, op, load(w, phase))


def tanh_transfer(gm, vlim):
    v = np.arange(-0.3, 0.3001, 0.005)
    return v, gm * vlim * np.tanh(v / vlim)


def transfers(core):
    gn_dc = core["gn_ref"] / (core["gn_ratio"] * core["an"])
    return {"pair1": tanh_transfer(core["gm1"] / core["a1"], core["vlim1_gate"]),
            "pair2": tanh_transfer(-core["gm2"] / core["a2"], core["vlim2_gate"]),
            "negr": tanh_transfer(gn_dc, core["vlimn_gate"]),
            "negx": tanh_transfer(core["gx_dc"], core["vlimx_gate"])}


def runs(core, phase=0.0):
    settings = ([SETTING] + [replace(SETTING, band=band, code=0) for band in range(4)]
                + [replace(SETTING, code=code) for code in (8, 16, 32, 48, 63)])
    return {s: run(s, core, phase) for s in settings}


def fit(core=KNOWN, phase=0.0, dc=None):
    return model.fit_parameters(runs(core, phase), dc or transfers(core), SETTING, F0)


def test_fit_recovers_the_known_core():
    p = fit()
    gx = KNOWN["gx_dc"] * KNOWN["ax"]
    expected = dict(c1=KNOWN["c1"], g1=KNOWN["g1_net"] + gx, gx=gx, c2=KNOWN["c2"], g2=KNOWN["g2"],
                    cb0=KNOWN["cb0"], gb0=KNOWN["gb0"], cb1=KNOWN["cb1"], gb1=KNOWN["gb1"],
                    gm1=KNOWN["gm1"], gm2=KNOWN["gm2"], gn_ref=KNOWN["gn_ref"], cn_ref=KNOWN["cn_ref"],
                    gn_power=KNOWN["gn_power"], cn_power=KNOWN["cn_power"],
                    vlim1=KNOWN["vlim1_gate"] / KNOWN["a1"], vlim2=KNOWN["vlim2_gate"] / KNOWN["a2"],
                    vlimn=KNOWN["vlimn_gate"] / KNOWN["an"], vlimx=KNOWN["vlimx_gate"] / KNOWN["ax"],
                    code_ref=39, vx0=0.6, vy0=0.598, ixp=-165e-6, ixn=-166e-6, vib=0.40, iib=10.4e-6)
    for name, value in expected.items():
        assert getattr(p, name) == pytest.approx(value, rel=2e-3, abs=1e-18), name


def x_admittance(c1, g1, gm1, gm2, yy, w):
    return g1 + 1j * w * c1 + gm1 * gm2 / yy


def test_loop_phase_folded_into_y_keeps_the_x_admittance():
    phase = 0.03
    p = fit(phase=phase)
    w = 2 * np.pi * np.array([0.98, 1.0, 1.02]) * F0
    gn, cn = negr(SETTING.code, KNOWN)
    known = (KNOWN["g1_net"] + 1j * w * KNOWN["c1"]
             + KNOWN["gm1"] * KNOWN["gm2"] * np.exp(-2j * phase)
             / (KNOWN["g2"] - gn + 1j * w * (KNOWN["c2"] + cn)))
    fitted = x_admittance(p.c1, p.g1 - p.gx, p.gm1, p.gm2, p.g2 - p.gn_ref + 1j * w * (p.c2 + p.cn_ref), w)
    error = np.abs(fitted / known - 1)
    assert error[1] < 1e-4 and error.max() < 0.01
    # the lag shows up as less loss on y
    assert p.g2 < KNOWN["g2"] - 0.5 * 2 * phase * 2 * np.pi * F0 * KNOWN["c2"]


def test_per_side_admittance_is_one_side():
    f = np.linspace(2.3e9, 2.6e9, 7)
    y = run(SETTING, KNOWN, frequency=f).y
    y2 = model.per_side(f, y)
    w = 2 * np.pi * f
    assert np.allclose(y2[:, 0, 0], KNOWN["g1_net"] + 1j * w * KNOWN["c1"], rtol=1e-9)
    assert np.allclose(y2[:, 1, 0], KNOWN["gm1"], rtol=1e-9)
    assert np.allclose(y2[:, 0, 1], -KNOWN["gm2"], rtol=1e-9)


@pytest.mark.parametrize("name", ["c1", "c2"])
def test_doubled_capacitance_is_caught(name):
    with pytest.raises(FitError, match="resonate"):
        fit(dict(KNOWN, **{name: 2 * KNOWN[name]}))


def test_small_shift_of_capacitance_passes_and_shows():
    p = fit(dict(KNOWN, c2=1.02 * KNOWN["c2"]))
    assert p.c2 == pytest.approx(1.02 * KNOWN["c2"], rel=1e-3)


@pytest.mark.parametrize("name", ["gm1", "gm2"])
def test_doubled_ac_gm_against_the_dc_sweep_is_caught(name):
    doubled = dict(KNOWN, **{name: 2 * KNOWN[name]})
    with pytest.raises(FitError):
        fit(doubled, dc=transfers(KNOWN))


def test_doubled_dc_gm_is_caught():
    dc = transfers(KNOWN)
    v, i = dc["pair1"]
    dc["pair1"] = (v, 2 * i)
    with pytest.raises(FitError):
        fit(dc=dc)


def test_reversed_gyrator_is_caught():
    with pytest.raises(FitError):
        fit(dict(KNOWN, gm1=-KNOWN["gm1"], gm2=-KNOWN["gm2"]))


def test_wrong_sign_of_a_dc_transfer_is_caught():
    dc = transfers(KNOWN)
    v, i = dc["negr"]
    dc["negr"] = (v, -i)
    with pytest.raises(FitError):
        fit(dc=dc)


@pytest.mark.parametrize("gm, vlim, offset", [(3.8e-3, 0.12, 0.0), (-3.9e-3, 0.09, 2e-3), (0.4e-3, 0.2, 0.0)])
def test_tanh_fit(gm, vlim, offset):
    v = np.arange(-0.3, 0.3001, 0.005)
    i = gm * vlim * np.tanh((v - offset) / vlim) + 1e-6
    fitted_gm, fitted_vlim, residual = model.fit_tanh(v, i)
    assert fitted_gm == pytest.approx(gm, rel=1e-4)
    assert fitted_vlim == pytest.approx(vlim, rel=1e-4)
    assert residual < 1e-4


def test_tanh_fit_rejects_a_shape_it_cannot_hold():
    v = np.arange(-0.3, 0.3001, 0.005)
    with pytest.raises(FitError):
        model.fit_tanh(v, 1e-3 * np.sign(v) * np.abs(v) ** 0.3)


def test_power_law_and_a_sign_change():
    codes = [8, 16, 39, 63]
    values = [1e-3 * (c / 39) ** 0.7 for c in codes]
    anchor, power, misfit = model.fit_power(codes, values, 39)
    assert anchor == pytest.approx(1e-3) and power == pytest.approx(0.7) and misfit < 1e-9
    with pytest.raises(FitError):
        model.fit_power(codes, [1e-15, -1e-15, -2e-15, -3e-15], 39)
    with pytest.raises(FitError):
        model.fit_power(codes, values, 40)


@pytest.mark.parametrize("reference", [0, 3])
def test_band_steps_exact_at_the_reference(reference):
    bands = {0: 390.0, 1: 355.0, 2: 320.5, 3: 286.0}
    (base, step0, step1), misfit = model.fit_bands(bands, reference)
    predicted = {band: base + (1 - (band & 1)) * step0 + (1 - (band >> 1)) * step1 for band in bands}
    assert predicted[reference] == pytest.approx(bands[reference], abs=1e-3)
    assert 0.1 < misfit <= 0.5
    _, exact = model.fit_bands({**bands, 0: 389.5}, reference)
    assert exact < 1e-9
    with pytest.raises(FitError):
        model.fit_bands({0: 1.0, 1: 2.0, 3: 3.0}, 3)


def test_available_power_of_the_emf():
    # -46 dBm from 100 ohm is 4.48 mV peak across the pair, half of it on each side
    assert 2 * model.emf_amplitude(-46) == pytest.approx(4.48e-3, rel=2e-3)
    assert model.emf_amplitude(-40) / model.emf_amplitude(-46) == pytest.approx(10 ** 0.3, rel=1e-9)


# garbled and missing inputs

def write_table(path, rows):
    path.write_text("\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows) + "\n")


def y_files(folder, rows=5, columns=48, value=1.0):
    for name, width in [(f"y0_{port}", columns) for port in model.PORTS] + [("load0_xp", 8), ("load0_xn", 8)]:
        data = np.full((rows, width), value)
        data[:, 0::2] = np.linspace(2.3e9, 2.6e9, rows)[:, None]
        write_table(folder / f"{name}.txt", data)


OP = {f"op0_{name}": 0.5 for name in ("xp", "xn", "yp", "yn", "ndp", "ndn", "ib", "ixp", "ixn", "iib")}


def test_admittance_files_load(tmp_path):
    y_files(tmp_path)
    admittance = model.load_admittance(tmp_path, 0, OP)
    assert admittance.y.shape == (5, 4, 4) and admittance.gates.shape == (5, 8, 4)


@pytest.mark.parametrize("name", ["y0_yn", "load0_xn"])
def test_missing_admittance_file_fails(tmp_path, name):
    y_files(tmp_path)
    (tmp_path / f"{name}.txt").unlink()
    with pytest.raises(MeasurementError):
        model.load_admittance(tmp_path, 0, OP)


def test_missing_column_fails(tmp_path):
    y_files(tmp_path, columns=46)
    with pytest.raises(MeasurementError):
        model.load_admittance(tmp_path, 0, OP)


def test_nan_in_admittance_fails(tmp_path):
    y_files(tmp_path)
    path = tmp_path / "y0_xp.txt"
    path.write_text(path.read_text().replace("1.000000e+00", "nan", 1))
    with pytest.raises(MeasurementError):
        model.load_admittance(tmp_path, 0, OP)


def test_missing_operating_point_fails(tmp_path):
    y_files(tmp_path)
    with pytest.raises(FitError):
        model.load_admittance(tmp_path, 0, {k: v for k, v in OP.items() if k != "op0_ixn"})


def test_garbled_transfer_fails(tmp_path):
    v, i = tanh_transfer(3.8e-3, 0.12)
    write_table(tmp_path / "dc_1.txt", np.column_stack([v, 2 * i]))
    assert model.load_transfer(tmp_path, "1")[1] == pytest.approx(i)
    (tmp_path / "dc_2.txt").write_text("0.0 1e-3\n0.1 oops\n0.2 3e-3\n")
    with pytest.raises(MeasurementError):
        model.load_transfer(tmp_path, "2")
    with pytest.raises(MeasurementError):
        model.load_transfer(tmp_path, "n")
    with pytest.raises(FitError):
        model.fit_tanh(v, np.where(v > 0.1, np.nan, i))


def test_missing_runs_fail():
    everything = runs(KNOWN)
    del everything[replace(SETTING, band=1, code=0)]
    with pytest.raises(FitError):
        model.fit_parameters(everything, transfers(KNOWN), SETTING, F0)
    dc = transfers(KNOWN)
    del dc["negx"]
    with pytest.raises(FitError):
        model.fit_parameters(runs(KNOWN), dc, SETTING, F0)


def test_sweep_that_misses_f0_fails():
    short = run(SETTING, KNOWN, frequency=np.linspace(2.0e9, 2.2e9, 21))
    y2 = model.per_side(short.frequency, short.y)
    with pytest.raises(FitError):
        model.fit_node(short.frequency, y2[:, 0, 0], F0)
    with pytest.raises(FitError):
        model.fit_gyrator(short.frequency, y2, F0)


def test_nan_admittance_fails_the_fit():
    broken = run(SETTING, KNOWN)
    broken.y[3, 0, 0] = np.nan
    with pytest.raises(FitError):
        model.per_side(broken.frequency, broken.y)


# netlists

CORE = """* cells
.subckt gm_in a b
R1 a b 1k
.ends gm_in
.subckt lanvara_core vdd vss xp xn q0 q1 q2 q3 q4 q5 b0 b1 vtune ibias
{body}
.ends lanvara_core
.subckt out_buffer a b
R1 a b 1k
.ends out_buffer
"""


def test_core_is_split_and_ported():
    body = "\n".join(f"R{n} {net} vss 1k" for n, net in enumerate(model.PROBED.values()))
    text = CORE.format(body=body)
    inner, rest = model.split_core(text)
    assert "lanvara_core" not in rest and ".subckt gm_in" in rest and ".subckt out_buffer" in rest
    ported = model.ported_core(inner)
    header = ported.splitlines()[0].split()
    assert header[1] == "lanvara_core_ported"
    assert header[2:] == model.CORE_PORTS + list(model.PROBED.values())


def test_schematic_core_is_refused():
    inner, _ = model.split_core(CORE.format(body="XG vdd vss xp xn yp yn ib it vg gyrator"))
    with pytest.raises(SimulationError):
        model.ported_core(inner)
    with pytest.raises(SimulationError):
        model.split_core(CORE.replace("lanvara_core vdd", "other vdd"))
    with pytest.raises(SimulationError):
        model.split_core(CORE.replace("vtune ibias", "ibias vtune"))


def test_model_files_agree():
    """Every resonator parameter reaches the wrapper, and every wrapper value comes from the fit."""
    source = (ROOT / "model" / "resonator.va").read_text()
    wrapper = model.WRAPPER.read_text()
    declared = set(re.findall(r"parameter real (\w+)", source))
    passed = dict(re.findall(r"(\w+)=\{model_(\w+)\}", wrapper))
    assert all(key == value for key, value in passed.items())
    assert declared - set(passed) == {"gcm", "vbit"}
    used = set(re.findall(r"model_(\w+)", wrapper))
    assert used == {field.name for field in fields(Parameters)}
