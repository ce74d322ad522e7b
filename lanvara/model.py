"""Resonator model of the core, fitted from the extracted core at the bench's own corner.

    python3 -m lanvara.model [bench|compression|codes] [--corner tt --core CORE]
bench prints f0_err_pct, p1db_dbm and iip3_dbm; compression and codes print their tables.
Figures and tables go to standard output, the steps to bench.log in the run folder.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
import warnings
from contextlib import contextmanager
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import OptimizeWarning, curve_fit

from . import measure, trim
from .bench import say
from .bench import TARGET, held_codes
from .filter import SWEEP, Filter, alters, fixture
from .measure import MeasurementError
from .spice import ROOT, Context, SimulationError

SOURCE = ROOT / "model" / "resonator.va"
OSDI = ROOT / "build" / "model" / "resonator.osdi"
WRAPPER = ROOT / "model" / "lanvara_core_model.spice"

CORE_PORTS = "vdd vss xp xn q0 q1 q2 q3 q4 q5 b0 b1 vtune ibias".split()
# inner nets of the extracted core brought out as ports of its probe copy
PROBED = {"yp": "yp", "yn": "yn", "g1p": "xg_g1p", "g1n": "xg_g1n", "g2p": "xg_g2p",
          "g2n": "xg_g2n", "vg": "vg", "ngp": "xn_gp", "ngn": "xn_gn", "nvbn": "xn_vbn",
          "ndp": "xn_dp", "ndn": "xn_dn", "xgp": "xx_gp", "xgn": "xx_gn"}
PORTS = ["xp", "xn", "yp", "yn"]
GATES = ["g1p", "g1n", "g2p", "g2n", "ngp", "ngn", "xgp", "xgn"]
PROBE = "xf.xdut.xc"

SOURCE_OHMS = 100.0
HELD_F0_MHZ = 5.0       # the held setting serves a corner whose f0 is this close to 2.44 GHz
HELD_Q_SPREAD = 0.1     # and whose Q is this close to 20
Y_SPAN = 0.1            # Y-parameter sweep, f0 +/- 10 percent
Y_POINTS = 21
FIT_SPAN = 0.05         # node fits, f0 +/- 5 percent
SWEEP_VOLTS = 0.3       # DC gate drive per side
SWEEP_STEP = 0.0025
FIT_SHARE = 0.5         # tanh fits over half of Vlim
FIT_CODES = [8, 16, 32, 48, 63]
RESONANCE_SPREAD = 0.05  # the fitted core's own resonance against the filter's f0


class FitError(MeasurementError):
    pass


# netlists

def expand(path, seen=None):
    """Netlist text with its .include lines replaced by the files they name."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise SimulationError(f"{path}: included twice")
    seen.add(path.resolve())
    if not path.is_file():
        raise SimulationError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.lower().startswith(".include"):
            name = Path(line.split(None, 1)[1].strip().strip('"'))
            lines.append(expand(name if name.is_absolute() else path.parent / name, seen))
        else:
            lines.append(line)
    return "\n".join(lines)


def split_core(text):
    """Body of the lanvara_core subcircuit, and the netlist without it."""
    start = re.search(r"^\.subckt\s+lanvara_core\s+(.*)$", text, re.M | re.I)
    if not start:
        raise SimulationError("netlist holds no lanvara_core subcircuit")
    end = re.compile(r"^\.ends\b.*$", re.M | re.I).search(text, start.end())
    if not end:
        raise SimulationError("lanvara_core subcircuit has no .ends")
    ports = start.group(1).split()
    if ports != CORE_PORTS:
        raise SimulationError(f"lanvara_core ports {' '.join(ports)}, expected {' '.join(CORE_PORTS)}")
    body = text[start.end():end.start()]
    rest = text[:start.start()] + text[end.end():]
    return body, rest


def ported_core(body):
    """The extracted core as lanvara_core_ported, with the probed inner nets as extra ports."""
    missing = [net for net in PROBED.values() if not re.search(rf"(?<![\w.]){net}(?![\w.])", body)]
    if missing:
        raise SimulationError(f"core netlist lacks the nets {', '.join(missing)}; "
                              "the model fit needs the flat extracted core")
    ports = " ".join(CORE_PORTS + list(PROBED.values()))
    return f".subckt lanvara_core_ported {ports}{body}.ends lanvara_core_ported\n"


def probe_instance():
    inner = " ".join(PROBED)
    return f"XP vdd vss cxp cxn q0 q1 q2 q3 q4 q5 b0 b1 vtune cib {inner} lanvara_core_ported"


def ac_probe():
    """The core behind bias tees: DC through 1 H to the filter, AC from 1 F to a source a port.

    The tees keep gm_in, out_buffer and the bias tree at their own operating point while the
    Y-parameters are those of the core alone. The filter's side of x has tees of its own, so
    the load that the core sees on x is measured too.
    """
    lines = [".subckt lanvara_core " + " ".join(CORE_PORTS)]
    for side in ("xp", "xn"):
        lines += [f"Vi{side} {side} d{side} dc 0", f"L{side} d{side} c{side} 1",
                  f"Ce{side} d{side} ae{side} 1", f"Vae{side} ae{side} 0 dc 0 ac 0"]
    lines.append("Viib ibias cib dc 0")
    for port in PORTS:
        node = "c" + port if port.startswith("x") else port
        lines += [f"C{port} {node} a{port} 1", f"Va{port} a{port} 0 dc 0 ac 0"]
    lines += [probe_instance(), ".ends lanvara_core", ""]
    return "\n".join(lines)


def dc_probe(op):
    """The core with x, y and the negr drains held at their operating point, gates driven in pairs.

    Each pair's gates sit on their own bias net plus and minus the swept source.
    """
    lines = [".subckt lanvara_core " + " ".join(CORE_PORTS), "Viib ibias cib dc 0",
             "Vfxp cxp xp dc 0", "Vfxn cxn xn dc 0"]
    for node in ("xp", "xn", "yp", "yn", "ndp", "ndn"):
        lines.append(f"Vh{node} {node} 0 dc {op[node]:.7g}")
    for name, plus, minus, bias in (("1", "g1p", "g1n", "vg"), ("2", "g2p", "g2n", "vg"),
                                    ("n", "ngp", "ngn", "nvbn"), ("x", "xgp", "xgn", "vg")):
        lines += [f"Vs{name} {plus} {bias} dc 0", f"Es{name} {minus} {bias} {bias} {plus} 1"]
    lines += [probe_instance(), ".ends lanvara_core", ""]
    return "\n".join(lines)


@contextmanager
def netlist(context, path):
    """Runs of the context take `path` as their cells for a while."""
    saved = context.netlist
    context.netlist = Path(path)
    try:
        yield
    finally:
        context.netlist = saved


# runs on the extracted core

def current(port):
    return f"(-i(v.{PROBE}.va{port}))"


def y_deck(vdd, settings, centre):
    """Operating point and the four single-ended excitations at each setting."""
    low, high = centre * (1 - Y_SPAN), centre * (1 + Y_SPAN)
    vectors = [current(port) for port in PORTS] + [f"v({PROBE}.{gate})" for gate in GATES]
    written = " ".join(f"real({v}) imag({v})" for v in vectors)
    control = [".control"]
    for index, setting in enumerate(settings):
        control += alters(setting)
        control.append("op")
        for name, vector in (("xp", "cxp"), ("xn", "cxn"), ("yp", "yp"), ("yn", "yn"),
                             ("ndp", "ndp"), ("ndn", "ndn"), ("ib", "cib")):
            control += [f"let op_{name} = v({PROBE}.{vector})", f'echo "op{index}_{name} = $&op_{name}"']
        for side, source in (("ixp", "vixp"), ("ixn", "vixn"), ("iib", "viib")):
            control += [f"let op_{side} = i(v.{PROBE}.{source})", f'echo "op{index}_{side} = $&op_{side}"']
        sources = PORTS + ["exp", "exn"]
        load = " ".join(f"real({current(side)}) imag({current(side)})" for side in ("exp", "exn"))
        for port in sources:
            control += [f"alter @v.{PROBE}.va{other}[acmag] = {int(other == port)}" for other in sources]
            control.append(f"ac lin {Y_POINTS} {low:.6e} {high:.6e}")
            if port in PORTS:
                control.append(f"wrdata y{index}_{port}.txt {written}")
            else:
                control.append(f"wrdata load{index}_{port[1:]}.txt {load}")
        control.append("destroy all")
    control.append(".endc")
    return fixture(vdd, "Vin emfp 0 dc 0") + "\n".join(control)


@dataclass
class Admittance:
    """One setting's operating point and single-ended Y-parameters, with the gate nodes' response."""
    frequency: np.ndarray
    y: np.ndarray          # (frequency, 4, 4) over xp, xn, yp, yn, current into the core
    gates: np.ndarray      # (frequency, 8, 4) gate voltages of GATES for each excitation
    op: dict
    load: np.ndarray       # (frequency,) per-side admittance of the filter around the core at x


def load_admittance(folder, index, figures):
    columns = 2 * (len(PORTS) + len(GATES))
    y, gates, frequency = [], [], None
    for port in PORTS:
        table = measure.load_table(Path(folder) / f"y{index}_{port}.txt", 2 * columns)
        values = table[:, 1::2]
        complex_values = values[:, 0::2] + 1j * values[:, 1::2]
        if not np.all(np.isfinite(complex_values)):
            raise FitError(f"y{index}_{port}.txt holds non-finite values")
        frequency = table[:, 0]
        y.append(complex_values[:, :len(PORTS)])
        gates.append(complex_values[:, len(PORTS):])
    names = ("xp", "xn", "yp", "yn", "ndp", "ndn", "ib", "ixp", "ixn", "iib")
    missing = [name for name in names if f"op{index}_{name}" not in figures]
    if missing:
        raise FitError(f"operating point {index} lacks {', '.join(missing)}")
    op = {name: figures[f"op{index}_{name}"] for name in names}
    currents = {}
    for side in ("xp", "xn"):
        table = measure.load_table(Path(folder) / f"load{index}_{side}.txt", 8)
        if table.shape[0] != frequency.size or not np.allclose(table[:, 0], frequency):
            raise FitError(f"load{index}_{side}.txt does not share the Y-parameter sweep")
        values = table[:, 1::2]
        currents[side] = values[:, 0::2] + 1j * values[:, 1::2]
    # a differential volt across the load, both sides' currents
    load = 0.5 * (currents["xp"] - currents["xn"])
    load = load[:, 0] - load[:, 1]
    if not np.all(np.isfinite(load)):
        raise FitError(f"load{index} holds non-finite values")
    return Admittance(frequency, np.stack(y, axis=2), np.stack(gates, axis=2), op, load)


def dc_deck(vdd, setting):
    control = [".control", *alters(setting)]
    sweeps = (("1", "yp", "yn"), ("2", "xp", "xn"), ("n", "ndp", "ndn"), ("x", "xp", "xn"))
    for name, plus, minus in sweeps:
        held = "vf" if plus.startswith("x") else "vh"
        # current into the core at plus less that at minus
        difference = f"i(v.{PROBE}.{held}{minus}) - i(v.{PROBE}.{held}{plus})"
        control += [f"dc v.{PROBE}.vs{name} {-SWEEP_VOLTS} {SWEEP_VOLTS} {SWEEP_STEP}",
                    f"let d = {difference}", f"wrdata dc_{name}.txt d", "destroy all"]
    control.append(".endc")
    return fixture(vdd, "Vin emfp 0 dc 0") + "\n".join(control)


def load_transfer(folder, name):
    """Swept gate drive per side and the current into the core per side."""
    table = measure.load_table(Path(folder) / f"dc_{name}.txt", 2)
    if not np.all(np.isfinite(table)):
        raise FitError(f"dc_{name}.txt holds non-finite values")
    return table[:, 0], table[:, 1] / 2


# fits

def per_side(frequency, y):
    """Per-side two-port Y between x and y from the single-ended four-port (xp, xn, yp, yn).

    skrf's mixed modes give the differential Y with Vd = Vp - Vn and Id = (Ip - In) / 2, which
    is half a side's admittance.
    """
    frequency = np.asarray(frequency, dtype=float)
    y = np.asarray(y, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 5 or np.any(np.diff(frequency) <= 0):
        raise FitError("Y-parameter sweep too short or not increasing")
    if y.shape != (frequency.size, 4, 4):
        raise FitError(f"Y-parameters of shape {y.shape}, expected ({frequency.size}, 4, 4)")
    if not np.all(np.isfinite(y)):
        raise FitError("Y-parameters hold non-finite values")
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), y=y, z0=50)
    network.se2gmm(p=2)
    return 2 * network.y[:, :2, :2]


def at(frequency, values, f0):
    """Complex value at f0, linear between sweep points."""
    if not frequency[0] <= f0 <= frequency[-1]:
        raise FitError(f"{f0 / 1e9:.4f} GHz lies outside the sweep")
    return np.interp(f0, frequency, values.real) + 1j * np.interp(f0, frequency, values.imag)


def fit_node(frequency, y, f0, span=FIT_SPAN, tolerance=0.02):
    """g and C of y = g + j w C over f0 +/- span."""
    keep = np.abs(frequency / f0 - 1) <= span * (1 + 1e-9)
    if np.count_nonzero(keep) < 3:
        raise FitError(f"fewer than 3 points within {span:.0%} of {f0 / 1e9:.4f} GHz")
    w = 2 * np.pi * frequency[keep]
    values = y[keep]
    g = float(values.real.mean())
    c = float(np.sum(w * values.imag) / np.sum(w * w))
    residual = np.sqrt(np.mean(np.abs(values - (g + 1j * w * c)) ** 2) / np.mean(np.abs(values) ** 2))
    if not np.isfinite(residual) or residual > tolerance:
        raise FitError(f"g + jwC misses the admittance by {residual:.1%} around {f0 / 1e9:.4f} GHz")
    return g, c


def fit_gyrator(frequency, y2, f0):
    """Gm1 (x onto y) and Gm2 (y onto x) at f0, and the factor that folds the loop's phase into y.

    The model's transconductances are real, so Y22 times |Y12 Y21| / (Y12 Y21) at each
    frequency puts the gyrator's phase into y's admittance, where it gives x the same
    admittance as the core's.
    """
    y21, y12 = at(frequency, y2[:, 1, 0], f0), at(frequency, y2[:, 0, 1], f0)
    if not (y21.real > 0 and y12.real < 0):
        raise FitError(f"Y21 {y21 * 1e3:.3f} mS and Y12 {y12 * 1e3:.3f} mS do not form the core's gyrator")
    gm1, gm2 = abs(y21), abs(y12)
    loop = -y2[:, 0, 1] * y2[:, 1, 0]
    return gm1, gm2, gm1 * gm2 / loop


def gate_ratio(admittance, plus, minus, drive, f0):
    """Differential gate swing per differential volt at x or y."""
    first, second = (0, 1) if drive == "x" else (2, 3)
    gates = admittance.gates
    plus_index, minus_index = GATES.index(plus), GATES.index(minus)
    response = 0.5 * (gates[:, :, first] - gates[:, :, second])
    return abs(at(admittance.frequency, response[:, plus_index] - response[:, minus_index], f0))


def fit_tanh(v, i, rounds=10, share=FIT_SHARE):
    """Gm and Vlim of i = Gm Vlim tanh(v / Vlim), fitted over |v| <= share * Vlim.

    The window starts at the whole sweep and follows Vlim until it stays put. At half of Vlim
    the third-order term sets the shape, and that is the swing that the gates see up to and
    past 1 dB compression (about 20 mV at tt), so the fit holds the curvature that sets P1dB
    and IIP3 rather than the pair's flat ends.
    """
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.size != i.size or v.size < 11 or np.any(np.diff(v) <= 0):
        raise FitError("transfer sweep too short or not increasing")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise FitError("transfer holds non-finite values")
    middle = int(np.argmin(np.abs(v)))
    slope = float(np.gradient(i, v)[middle])
    if slope == 0:
        raise FitError("transfer has no slope at zero drive")

    def curve(v, scale, vlim, offset, current):
        return scale * np.tanh((v - offset) / vlim) + current

    reach = float(np.abs(v).max())
    vlim = min(np.ptp(i) / 2 / abs(slope), reach)
    window = reach
    for _ in range(rounds):
        keep = np.abs(v) <= window * (1 + 1e-9)
        if np.count_nonzero(keep) < 7:
            raise FitError(f"fewer than 7 points within {window:.3g} V")
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", OptimizeWarning)
                (scale, vlim, offset, current), _ = curve_fit(
                    curve, v[keep], i[keep], p0=[slope * vlim, vlim, 0.0, 0.0], maxfev=20000)
        except (RuntimeError, ValueError) as error:
            raise FitError(f"tanh fit: {error}")
        if vlim < 0:
            scale, vlim = -scale, -vlim
        if not (np.isfinite(scale) and 0 < vlim < 10 * reach):
            raise FitError(f"tanh fit gives Vlim {vlim:.3g} V")
        settled = abs(min(share * vlim, reach) - window) <= 0.01 * window
        window = min(share * vlim, reach)
        if settled:
            break
    keep = np.abs(v) <= window * (1 + 1e-9)
    fitted = curve(v[keep], scale, vlim, offset, current)
    residual = float(np.sqrt(np.mean((fitted - i[keep]) ** 2)) / abs(scale))
    if residual > 0.02:
        raise FitError(f"tanh misses the transfer by {residual:.1%} of its limit")
    return scale / vlim, vlim, residual


def fit_bands(bands, reference):
    """Value at band 3 and the steps that each band pin adds when low, exact at `reference`.

    `bands` maps each band code 0 to 3 to a value; a band is b1 b0, and a low pin switches
    its varactor units on.
    """
    missing = [band for band in range(trim.BANDS) if band not in bands]
    if missing:
        raise FitError(f"no fit at band {', '.join(map(str, missing))}")
    rows = np.array([[1, 1 - (band & 1), 1 - (band >> 1)] for band in range(trim.BANDS)], dtype=float)
    values = np.array([bands[band] for band in range(trim.BANDS)], dtype=float)
    if not np.all(np.isfinite(values)):
        raise FitError("band values hold non-finite numbers")
    weights = np.where(np.arange(trim.BANDS) == reference, 1e3, 1.0)
    solution, *_ = np.linalg.lstsq(rows * weights[:, None], values * weights, rcond=None)
    misfit = float(np.max(np.abs(rows @ solution - values)))
    return solution, misfit


def fit_power(codes, values, reference):
    """value(code) = value(reference) * (code / reference)^p by least squares on logarithms."""
    table = dict(zip(codes, values))
    if reference not in table:
        raise FitError(f"no value at the reference code {reference}")
    anchor = table[reference]
    others = [(c, v) for c, v in table.items() if c not in (0, reference)]
    if not others:
        raise FitError("no code besides the reference to fit a power of the code")
    ratios = np.array([v / anchor for _, v in others]) if anchor else np.array([-1.0])
    if not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise FitError("values change sign with the code; no power law holds")
    steps = np.log([c / reference for c, _ in others])
    power = float(np.sum(np.log(ratios) * steps) / np.sum(steps * steps))
    misfit = float(np.max(np.abs(np.exp(power * steps) / ratios - 1)))
    return anchor, power, misfit


@dataclass
class Parameters:
    """The resonator's parameters, per side, as model/resonator.va names them."""
    c1: float
    g1: float
    gx: float
    vlimx: float
    c2: float
    g2: float
    cb0: float
    gb0: float
    cb1: float
    gb1: float
    gm1: float
    vlim1: float
    gm2: float
    vlim2: float
    gn_ref: float
    cn_ref: float
    code_ref: float
    gn_power: float
    cn_power: float
    vlimn: float
    vx0: float
    ixp: float
    ixn: float
    vy0: float
    vib: float
    iib: float
    gib: float = 0.2e-3     # about one diode at the reference's 10 uA

    def lines(self):
        return "\n".join(f".param model_{field.name}={getattr(self, field.name):.7e}" for field in fields(self))

    def x_admittance(self, frequency, band, code):
        """Small-signal per-side admittance of the model at x, y left to itself."""
        w = 2 * np.pi * np.asarray(frequency, dtype=float)
        low0, low1 = 1 - (band & 1), 1 - (band >> 1)
        scale = code / self.code_ref
        gn = self.gn_ref * scale ** self.gn_power if code else 0.0
        cn = self.cn_ref * scale ** self.cn_power if code else 0.0
        y = (self.g2 + low0 * self.gb0 + low1 * self.gb1 - gn
             + 1j * w * (self.c2 + low0 * self.cb0 + low1 * self.cb1 + cn))
        return self.g1 - self.gx + 1j * w * self.c1 + self.gm1 * self.gm2 / y


def fit_parameters(runs, transfers, setting, f0, note=lambda text: None):
    """The resonator's parameters from the core's runs around `setting`.

    `runs` maps settings to Admittance: the setting itself, each band at code 0 and a few
    codes at the setting's band. `transfers` holds the DC sweeps of pair1, pair2, negr and negx.
    """
    try:
        here = runs[setting]
        band_runs = {band: runs[replace(setting, band=band, code=0)] for band in range(trim.BANDS)}
    except KeyError as error:
        raise FitError(f"no Y-parameters at {error}")
    missing = [name for name in ("pair1", "pair2", "negr", "negx") if name not in transfers]
    if missing:
        raise FitError(f"no DC transfer of {', '.join(missing)}")

    def y_node(run):
        y2 = per_side(run.frequency, run.y)
        _, _, fold = fit_gyrator(run.frequency, y2, f0)
        return fit_node(run.frequency, y2[:, 1, 1] * fold, f0)

    # x and the gyrator at the setting
    y2 = per_side(here.frequency, here.y)
    g1_net, c1 = fit_node(here.frequency, y2[:, 0, 0], f0)
    gm1, gm2, fold = fit_gyrator(here.frequency, y2, f0)
    phase = np.degrees(np.angle(1 / at(here.frequency, fold, f0)))
    note(f"fit: Y11 g {g1_net * 1e3:.4f} mS C {c1 * 1e15:.2f} fF, Gm1 {gm1 * 1e3:.4f} mS, "
         f"Gm2 {gm2 * 1e3:.4f} mS, loop phase {phase:.2f} deg folded into y")

    # y: bands at code 0, then the negr's codes at the setting's band
    bands = {band: y_node(run) for band, run in band_runs.items()}
    for band, (g, c) in bands.items():
        note(f"fit: band {band} code 0: y g {g * 1e3:.4f} mS C {c * 1e15:.2f} fF")
    (c2, cb0, cb1), c_misfit = fit_bands({b: v[1] for b, v in bands.items()}, setting.band)
    (g2, gb0, gb1), g_misfit = fit_bands({b: v[0] for b, v in bands.items()}, setting.band)
    note(f"fit: bands add up within {c_misfit * 1e15:.2f} fF and {g_misfit * 1e6:.2f} uS")
    base_g, base_c = bands[setting.band]
    codes, gn, cn = [], [], []
    for key, run in runs.items():
        if key.band == setting.band and key.vtune == setting.vtune and key.code > 0:
            g, c = y_node(run)
            codes.append(key.code)
            gn.append(base_g - g)
            cn.append(c - base_c)
            note(f"fit: code {key.code}: gn {gn[-1] * 1e3:.4f} mS, C {cn[-1] * 1e15:+.2f} fF")
    if setting.code == 0:
        gn_ref, gn_power, cn_ref, cn_power = 0.0, 1.0, 0.0, 1.0
    else:
        gn_ref, gn_power, gn_misfit = fit_power(codes, gn, setting.code)
        if gn_ref <= 0:
            raise FitError(f"negr gives no negative conductance at code {setting.code}")
        note(f"fit: gn = {gn_ref * 1e3:.4f} mS (code / {setting.code})^{gn_power:.3f}, "
             f"within {gn_misfit:.1%} at the other codes")
        try:
            cn_ref, cn_power, cn_misfit = fit_power(codes, cn, setting.code)
            note(f"fit: negr C = {cn_ref * 1e15:+.3f} fF (code / {setting.code})^{cn_power:.3f}, "
                 f"within {cn_misfit:.1%} at the other codes")
        except FitError as error:
            cn_ref, cn_power = dict(zip(codes, cn))[setting.code], 1.0
            note(f"fit: negr C taken in proportion to the code ({error})")

    # large-signal transfers, their limits moved from the gates to x and y
    def limit(name, plus, minus, drive, sign, small_signal=None, low=0.8, high=1.25):
        gm_dc, vlim_gate, residual = fit_tanh(*transfers[name])
        if np.sign(gm_dc) != sign:
            raise FitError(f"{name}: DC transconductance {gm_dc * 1e3:.4f} mS has the wrong sign")
        ratio = gate_ratio(here, plus, minus, drive, f0)
        note(f"fit: {name}: DC Gm {gm_dc * 1e3:.4f} mS, Vlim {vlim_gate * 1e3:.1f} mV at the gates "
             f"(misfit {residual:.2%}), gate swing {ratio:.4f} of {drive}")
        if small_signal is not None:
            agreement = small_signal / (abs(gm_dc) * ratio)
            note(f"fit: {name}: AC over DC times gate swing {agreement:.3f}")
            if not low <= agreement <= high:
                raise FitError(f"{name}: AC transconductance {small_signal * 1e3:.4f} mS against "
                               f"{abs(gm_dc) * ratio * 1e3:.4f} mS from the DC sweep")
        return abs(gm_dc) * ratio, vlim_gate / ratio

    _, vlim1 = limit("pair1", "g1p", "g1n", "x", 1, gm1)
    _, vlim2 = limit("pair2", "g2p", "g2n", "y", -1, gm2)
    # at code 0 the negr's pair carries no current and has no limit to fit
    vlimn = limit("negr", "ngp", "ngn", "y", 1, gn_ref, low=0.5)[1] if setting.code else 1.0
    gx, vlimx = limit("negx", "xgp", "xgn", "x", 1)

    parameters = Parameters(
        c1=c1, g1=g1_net + gx, gx=gx, vlimx=vlimx, c2=c2, g2=g2, cb0=cb0, gb0=gb0, cb1=cb1, gb1=gb1,
        gm1=gm1, vlim1=vlim1, gm2=gm2, vlim2=vlim2, gn_ref=gn_ref, cn_ref=cn_ref,
        code_ref=max(setting.code, 1), gn_power=gn_power, cn_power=cn_power, vlimn=vlimn,
        vx0=(here.op["xp"] + here.op["xn"]) / 2, ixp=here.op["ixp"], ixn=here.op["ixn"],
        vy0=(here.op["yp"] + here.op["yn"]) / 2, vib=here.op["ib"], iib=here.op["iib"])
    for name in ("c1", "c2", "g1", "g2"):
        if not getattr(parameters, name) > 0:
            raise FitError(f"fitted {name} = {getattr(parameters, name):.4g} is not positive")
    if not all(np.isfinite(value) for value in asdict(parameters).values()):
        raise FitError("fit holds non-finite parameters")

    # The fitted core with the filter's own load on x must resonate near the filter's f0, or a
    # capacitance or transconductance came out of the runs mis-scaled.
    susceptance = (parameters.x_admittance(here.frequency, setting.band, setting.code) + here.load).imag
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rising.size != 1:
        raise FitError(f"fitted core with its x load does not resonate within {Y_SPAN:.0%} of "
                       f"{f0 / 1e9:.4f} GHz")
    k = int(rising[0])
    resonance = np.interp(0, susceptance[k:k + 2], here.frequency[k:k + 2])
    note(f"fit: the fitted core with the filter's load on x resonates at {resonance / 1e9:.4f} GHz")
    if abs(resonance / f0 - 1) > RESONANCE_SPREAD:
        raise FitError(f"fitted core resonates at {resonance / 1e9:.4f} GHz against the filter's "
                       f"{f0 / 1e9:.4f} GHz")
    return parameters


# the bench

def compile_model():
    """Compile model/resonator.va when its .osdi is missing or older; a rename keeps it whole
    for benches that start side by side."""
    if OSDI.is_file() and OSDI.stat().st_mtime >= SOURCE.stat().st_mtime:
        return
    OSDI.parent.mkdir(parents=True, exist_ok=True)
    handle, partial = tempfile.mkstemp(suffix=".osdi", dir=OSDI.parent)
    os.close(handle)
    try:
        result = subprocess.run(["openvaf", str(SOURCE), "-o", partial], capture_output=True, text=True)
        if result.returncode != 0 or Path(partial).stat().st_size == 0:
            raise SimulationError(f"openvaf failed on {SOURCE}: {(result.stdout + result.stderr).strip()[-400:]}")
        os.chmod(partial, 0o755)
        os.replace(partial, OSDI)
    finally:
        if os.path.exists(partial):
            os.remove(partial)


def response(context, setting, name):
    """Differential response over the trim sweep, saved in the run folder, and its resonance."""
    control = [".control", *alters(setting), SWEEP, "let h = v(outp) - v(outn)",
               "wrdata ac.txt real(h) imag(h)", ".endc"]
    folder, _ = context.run(name, fixture(context.vdd) + "\n".join(control))
    f, h = measure.load_ac(folder / "ac.txt")
    return measure.resonance(f, h)


def corner_setting(context, transistors):
    """The held Q = 20 setting when it serves this corner, else the corner's own from the trim search."""
    codes = held_codes()
    if "q20_code" not in codes:
        raise MeasurementError("held codes lack q20_code")
    held = trim.Setting(int(codes["q20_band"]), codes["q20_vtune"], int(codes["q20_code"]))
    result = transistors.measure([held])[0]
    if (result.stable and abs(result.f0 - TARGET) <= HELD_F0_MHZ * 1e6
            and abs(result.q / 20 - 1) <= HELD_Q_SPREAD):
        context.note(f"setting: held Q = 20 setting serves this corner (f0 {result.f0 / 1e9:.4f} GHz, "
                     f"Q {result.q:.2f})")
        return held
    context.note(f"setting: held Q = 20 setting gives f0 {result.f0 / 1e9:.4f} GHz Q {result.q:.2f} "
                 f"fit {result.q_fit:.2f} here; searching this corner's own")
    search = trim.trim(transistors.measure, TARGET, 20, context.vdd)
    for text in search.notes:
        context.note(f"setting: target not reached: {text}")
    context.note(f"setting: own Q = 20 setting band {search.setting.band} vtune {search.setting.vtune:.4f} "
                 f"code {search.setting.code}")
    return search.setting


def fit_core(context, setting, f0):
    """Y-parameter and DC runs of the extracted core around the setting, and the fit."""
    body, rest = split_core(expand(context.netlist))
    ported = ported_core(body)
    codes = [code for code in [*FIT_CODES, setting.code] if code > 0]
    settings = list(dict.fromkeys([setting] + [replace(setting, band=band, code=0) for band in range(trim.BANDS)]
                                  + [replace(setting, code=code) for code in codes]))
    probe = context.folder / "core_ac.spice"
    probe.write_text(rest + "\n" + ported + ac_probe())
    with netlist(context, probe):
        folder, figures = context.run("core_y", y_deck(context.vdd, settings, f0))
    runs = {s: load_admittance(folder, index, figures) for index, s in enumerate(settings)}
    op = runs[setting].op
    context.note(f"core: x {op['xp']:.4f} {op['xn']:.4f} V, y {op['yp']:.4f} {op['yn']:.4f} V, "
                 f"into x {op['ixp'] * 1e6:.2f} {op['ixn'] * 1e6:.2f} uA, ibias {op['ib']:.4f} V "
                 f"{op['iib'] * 1e6:.2f} uA")
    probe = context.folder / "core_dc.spice"
    probe.write_text(rest + "\n" + ported + dc_probe(op))
    with netlist(context, probe):
        folder, _ = context.run("core_dc", dc_deck(context.vdd, setting))
    transfers = {name: load_transfer(folder, key)
                 for name, key in (("pair1", "1"), ("pair2", "2"), ("negr", "n"), ("negx", "x"))}
    parameters = fit_parameters(runs, transfers, setting, f0, context.note)
    for field in fields(parameters):
        context.note(f"parameter: {field.name} = {getattr(parameters, field.name):.6g}")
    return parameters, rest


def model_netlist(context, rest, parameters):
    path = context.folder / "model_cells.spice"
    path.write_text("\n".join([rest, parameters.lines(), WRAPPER.read_text(),
                               ".control", f"pre_osdi {OSDI}", ".endc", ""]))
    return path


class Model:
    """The fitted model in the whole filter at one corner, with the transistor filter beside it."""

    def __init__(self, context):
        compile_model()
        self.context = context
        self.setting = corner_setting(context, Filter(context))
        self.core = response(context, self.setting, "core_ac")
        context.note(f"core: f0 {self.core.f0 / 1e9:.4f} GHz Q {self.core.q:.2f} fit {self.core.q_fit:.2f}")
        self.parameters, rest = fit_core(context, self.setting, self.core.f0)
        self.netlist = model_netlist(context, rest, self.parameters)
        with netlist(context, self.netlist):
            self.model = response(context, self.setting, "model_ac")
        context.note(f"model: f0 {self.model.f0 / 1e9:.4f} GHz Q {self.model.q:.2f} fit {self.model.q_fit:.2f}")

    def run(self, name, source, stop, settle):
        """Differential output of a model transient after `settle`, on the step's grid."""
        control = [".control", *alters(self.setting), f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}",
                   "linearize v(outp) v(outn)", "let h = v(outp) - v(outn)", "wrdata tones.txt h", ".endc"]
        with netlist(self.context, self.netlist):
            folder, _ = self.context.run(name, fixture(self.context.vdd, source) + "\n".join(control))
        table = measure.load_table(folder / "tones.txt", 2)
        keep = table[:, 0] >= settle - STEP / 2
        return table[keep, 0], table[keep, 1]

    def gain(self, level):
        """Gain from the differential EMF to the output at f0, in dB, for `level` dBm available."""
        amplitude = emf_amplitude(level)
        periods = int(round(WINDOW * self.model.f0))
        window = periods / self.model.f0
        t, v = self.run("tone", f"Vin emfp 0 dc 0 sin(0 {amplitude:.6e} {self.model.f0:.6e})",
                        SETTLE + window, SETTLE)
        count = int(round(window / STEP))
        if t.size < count:
            raise MeasurementError("tone record shorter than its window")
        t, v = t[:count], v[:count]
        half = int(round(periods // 2 / self.model.f0 / STEP))
        first = measure.tone_amplitude(t[:half], v[:half], self.model.f0)
        last = measure.tone_amplitude(t[-half:], v[-half:], self.model.f0)
        output = measure.tone_amplitude(t, v, self.model.f0)
        drift = abs(20 * np.log10(last / first))
        gain = 20 * np.log10(output / (2 * amplitude))
        self.context.note(f"tone {level:.2f} dBm: output {output * 1e3:.4f} mV, gain {gain:.3f} dB, "
                          f"{drift:.3f} dB apart between the window's halves")
        if drift > 0.1:
            self.context.note(f"tone {level:.2f} dBm: output still moving after {SETTLE * 1e9:.0f} ns")
        return gain, output

    def p1db(self):
        """Available input power at 1 dB compression, from a few levels and linear interpolation."""
        reference, _ = self.gain(SMALL_SIGNAL_DBM)
        points = []
        for level in np.arange(START_DBM, STOP_DBM + 0.01, STEP_DB):
            points.append((level, reference - self.gain(level)[0]))
            if points[-1][1] >= 1:
                break
        else:
            raise MeasurementError(f"no 1 dB compression up to {STOP_DBM} dBm")
        if len(points) < 2:
            raise MeasurementError(f"compressed by 1 dB already at {START_DBM} dBm")
        (low, below), (high, above) = points[-2], points[-1]
        guess = low + (high - low) * (1 - below) / (above - below)
        points.append((guess, reference - self.gain(guess)[0]))
        points.sort()
        compression = np.array([p[1] for p in points])
        index = int(np.nonzero(compression >= 1)[0][0])
        if index == 0:
            raise MeasurementError("compression curve does not cross 1 dB between its levels")
        (low, below), (high, above) = points[index - 1], points[index]
        return low + (high - low) * (1 - below) / (above - below)

    def iip3(self, level):
        """Input third-order intercept from two tones f0 -/+ 5 MHz at `level` dBm each."""
        centre = round((self.model.f0 - TONE_GRID / 2) / TONE_GRID) * TONE_GRID + TONE_GRID / 2
        low, high = centre - TONE_GRID / 2, centre + TONE_GRID / 2
        amplitude = emf_amplitude(level)
        source = (f"Vin emfp mid dc 0 sin(0 {amplitude:.6e} {low:.6e})\n"
                  f"Vin2 mid 0 dc 0 sin(0 {amplitude:.6e} {high:.6e})")
        window = 1 / TONE_GRID
        t, v = self.run("two_tone", source, SETTLE + window, SETTLE)
        count = int(round(window / STEP))
        if t.size < count:
            raise MeasurementError("two-tone record shorter than its window")
        t, v = t[:count], v[:count]
        tones = [measure.tone_amplitude(t, v, f) for f in (low, high, 2 * low - high, 2 * high - low)]
        wanted, third = np.mean(tones[:2]), np.mean(tones[2:])
        if third <= 0:
            raise MeasurementError("no third-order product in the two-tone record")
        intercept = level + 10 * np.log10(wanted / third)
        self.context.note(f"two tones {low / 1e9:.4f} and {high / 1e9:.4f} GHz at {level:.2f} dBm: "
                          f"output {wanted * 1e3:.4f} mV, IM3 {20 * np.log10(third / wanted):.2f} dBc, "
                          f"IIP3 {intercept:.2f} dBm")
        return intercept, third


STEP = 5e-12
SETTLE = 30e-9
WINDOW = 20e-9
TONE_GRID = 10e6
SMALL_SIGNAL_DBM = -70.0
START_DBM, STOP_DBM, STEP_DB = -62.0, -10.0, 3.0
IIP3_BACKOFF_DB = 15.0


def emf_amplitude(level):
    """Peak EMF per side for `level` dBm available from the 100 ohm differential source.

    The fixture drives the two sides in antiphase, so the differential EMF is twice this.
    """
    power = 10 ** ((level - 30) / 10)
    return float(np.sqrt(8 * SOURCE_OHMS * power) / 2)


def bench(context):
    model = Model(context)
    error = abs(model.model.f0 - model.core.f0) / model.core.f0 * 100
    say("f0_err_pct", error)
    compression = model.p1db()
    context.note(f"p1db: {compression:.2f} dBm")
    say("p1db_dbm", compression)
    level = compression - IIP3_BACKOFF_DB
    intercept, third = model.iip3(level)
    check, third_high = model.iip3(level + 5)
    slope = 20 * np.log10(third_high / third) / 5
    context.note(f"iip3: {intercept:.2f} dBm from {level:.2f} dBm; IM3 rises {slope:.2f} dB/dB "
                 f"up to {level + 5:.2f} dBm, where the intercept reads {check:.2f} dBm")
    say("iip3_dbm", intercept)


def compression_curve(context):
    model = Model(context)
    reference, _ = model.gain(SMALL_SIGNAL_DBM)
    print(f"# corner: {context.corner}")
    print("# netlist: Verilog-A model fitted to the extracted core, transistor gm_in and out_buffer")
    print(f"# setting: band {model.setting.band}, vtune {model.setting.vtune:.4f} V, code {model.setting.code}")
    print("pin_dbm vout_mv gain_db compression_db")
    for level in np.arange(-70.0, -17.9, 2.0):
        gain, output = model.gain(level)
        print(f"{level:.1f} {output * 1e3:.4f} {gain:.3f} {reference - gain:.3f}", flush=True)


def code_sweep(context):
    model = Model(context)
    settings = [replace(model.setting, band=band, code=code)
                for band in range(trim.BANDS) for code in range(trim.CODES)]
    with netlist(context, model.netlist):
        results = Filter(context).measure(settings)
    print(f"band code f0_ghz q q_fit (vtune {model.setting.vtune:.4f} V)")
    for setting, result in zip(settings, results):
        print(f"{setting.band} {setting.code} {result.f0 / 1e9:.4f} {result.q:.3f} {result.q_fit:.3f}")


COMMANDS = {"bench": bench, "compression": compression_curve, "codes": code_sweep}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("command", nargs="?", default="bench", choices=sorted(COMMANDS))
    parser.add_argument("--corner", help="corner name when run outside signoff")
    parser.add_argument("--core", help="extracted core netlist, outside signoff")
    arguments = parser.parse_args(argv)
    name = "model" if arguments.command == "bench" else f"model_{arguments.command}"
    try:
        context = Context.from_environment(arguments.corner, name, arguments.core)
        COMMANDS[arguments.command](context)
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"model {arguments.command} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
