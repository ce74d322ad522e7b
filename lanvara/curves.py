"""Datasheet curves and Touchstone files of the whole filter, with the extracted core."""
import argparse
import shutil
import sys
import textwrap
from pathlib import Path

import matplotlib
import numpy as np
import skrf

from . import measure, trim
from .bench import TARGET, held_codes
from .filter import Filter, alters, fixture
from .measure import MeasurementError
from .spice import ROOT, Context, SimulationError

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

CORE = ROOT / "build" / "extracted" / "lanvara_core_merged.spice"
DATA = ROOT / "build" / "curves"
TOUCHSTONE = ROOT / "build" / "touchstone"
NETLIST = "extracted core"
MODEL_NETLIST = "Verilog-A model"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TITLE_KEYS = ("corner", "netlist", "setting")

RESPONSE_SWEEP = "ac lin 801 1.5e9 3.5e9"
VTUNE_POINTS = 7
KNEE_VTUNE = np.arange(0.05, 0.6, 0.05)
Q_CODES = sorted(set(range(0, trim.CODES, 4)) | set(range(36, trim.CODES)))
NOISE_SWEEP = "lin 21 2.3e9 2.6e9"
PORT_SWEEP = "ac lin 401 1.5e9 3.5e9"
PORT_OHMS = 100.0
DPI = 80
SIZE = (5.0, 3.4)


class TableError(MeasurementError):
    pass


# run folders

def context(corner, name):
    """A fresh run folder under build/curves/runs, so that the curves' bench.log never mixes
    with a bench's own."""
    folder = DATA / "runs" / corner / name
    shutil.rmtree(folder, ignore_errors=True)
    return Context.from_environment(corner, name, CORE, folder)


def runs(context_):
    return sorted(str(path.relative_to(ROOT)) for path in context_.folder.iterdir() if path.is_dir())


def describe(setting):
    return f"band {setting.band}, vtune {setting.vtune:.4f} V, code {setting.code}"


def held_setting(name="q20"):
    values = held_codes()
    if f"{name}_code" not in values:
        raise MeasurementError(f"held codes lack {name}_code")
    return trim.Setting(int(values[f"{name}_band"]), values[f"{name}_vtune"], int(values[f"{name}_code"]))


# data tables

def write_table(path, meta, columns, rows):
    """CSV with '# key: value' lines, a header row and one row a point."""
    missing = [key for key in TITLE_KEYS if key not in meta]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)} for the title")
    lines = [f"# {key}: {value}" for key, value in meta.items()]
    lines.append(",".join(columns))
    for row in rows:
        if len(row) != len(columns):
            raise TableError(f"{path}: row {row!r} does not match {columns}")
        lines.append(",".join(f"{value:.9g}" for value in row))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_table(path, columns, minimum=3, given=None, defaults=None):
    """Comment lines and the named columns of a table; a short, cut or malformed table fails.

    Fields may be separated by commas or blanks. A table that does not end with a newline was
    cut while written, so it fails even when its last row happens to parse. Title fields in
    `given` take the place of the table's own, and those in `defaults` fill in for missing ones.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    text = path.read_text()
    if not text.endswith("\n"):
        raise TableError(f"{path}: does not end with a newline, so it was cut short")
    meta, header, rows = {}, None, []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("#"):
            key, colon, value = stripped[1:].partition(":")
            if colon:
                meta[key.strip()] = value.strip()
            continue
        fields = stripped.replace(",", " ").split()
        if header is None:
            header = fields
            continue
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path}:{number}: not a number row: {line[:60]!r}")
    if header is None:
        raise TableError(f"{path}: no header row")
    missing = [name for name in columns if name not in header]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < minimum:
        raise TableError(f"{path}: {len(rows)} rows, expected at least {minimum}")
    meta = {**(defaults or {}), **meta}
    meta.update({key: value for key, value in (given or {}).items() if value is not None})
    missing = [key for key in TITLE_KEYS if key not in meta]
    if missing:
        raise TableError(f"{path}: no '# {missing[0]}:' line for the title, and none given")
    table = np.array(rows)
    return meta, {name: table[:, header.index(name)] for name in columns}


# drawing

def title(meta):
    """Wrapped to the figure's width."""
    return "\n".join(textwrap.wrap(f"{meta['corner']}, {meta['netlist']}, {meta['setting']}", 64))


def figure(meta, xlabel, ylabel):
    fig, axes = pyplot.subplots(figsize=SIZE)
    axes.set_title(title(meta), fontsize=8)
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return fig, axes


def save(fig, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    pyplot.close(fig)
    return path


def draw_response(table, png):
    meta, data = read_table(table, ("code", "f_hz", "gain_db"), minimum=10)
    fig, axes = figure(meta, "frequency (GHz)", "gain, source emf to output (dB)")
    for code in np.unique(data["code"]):
        keep = data["code"] == code
        label = f"code {int(code)}"
        if f"q_code{int(code)}" in meta:
            label += f", Q {meta[f'q_code{int(code)}']}"
        axes.plot(data["f_hz"][keep] / 1e9, data["gain_db"][keep], linewidth=1, label=label)
    axes.legend(fontsize=7)
    return save(fig, png)


def draw_tuning(table, png):
    meta, data = read_table(table, ("band", "vtune_v", "f0_hz", "q", "stable"))
    fig, axes = figure(meta, "vtune (V)", "f0 (GHz)")
    for band in np.unique(data["band"]):
        keep = data["band"] == band
        axes.plot(data["vtune_v"][keep], data["f0_hz"][keep] / 1e9, marker="o", markersize=3,
                  linewidth=1, label=f"band {int(band)}")
        growing = keep & (data["stable"] == 0)
        axes.plot(data["vtune_v"][growing], data["f0_hz"][growing] / 1e9, "rx", markersize=6)
    axes.axhspan(2.402, 2.480, color="0.85", zorder=0, label="2.402 to 2.480 GHz")
    axes.legend(fontsize=7)
    return save(fig, png)


def draw_q(table, png):
    meta, data = read_table(table, ("code", "q", "stable"))
    fig, axes = figure(meta, "Q code", "loaded Q, f0 over -3 dB bandwidth")
    stable = data["stable"] == 1
    axes.semilogy(data["code"][stable], data["q"][stable], color="0.6", linewidth=0.8)
    axes.semilogy(data["code"][stable], data["q"][stable], "o", markersize=3, label="stable")
    if np.any(~stable):
        axes.semilogy(data["code"][~stable], data["q"][~stable], "rx", markersize=6,
                      label="unstable (fitted damping below 0)")
    if "no_resonance_codes" in meta:
        axes.plot([], [], " ", label=f"no fit at codes {meta['no_resonance_codes']}")
    axes.legend(fontsize=7)
    return save(fig, png)


def draw_noise(table, png):
    meta, data = read_table(table, ("f_hz", "nf_db"))
    fig, axes = figure(meta, "frequency (GHz)", "noise figure (dB)")
    axes.plot(data["f_hz"] / 1e9, data["nf_db"], marker="o", markersize=3, linewidth=1)
    if "f0_hz" in meta:
        f0 = float(meta["f0_hz"]) / 1e9
        axes.axvline(f0, color="0.5", linestyle="--", linewidth=0.8, label=f"f0 {f0:.4f} GHz")
        axes.legend(fontsize=7)
    return save(fig, png)


def input_p1db(pin, pout):
    """Input power where the gain has fallen 1 dB below its value at the lowest input, or None."""
    gain = pout - pin
    drop = gain[0] - gain
    beyond = np.where(drop >= 1)[0]
    if beyond.size == 0:
        return None
    index = int(beyond[0])
    if index == 0:
        return float(pin[0])
    return float(np.interp(1.0, drop[index - 1:index + 1], pin[index - 1:index + 1]))


def draw_compression(table, outdir, given=None):
    """Output against input from the table of `lanvara.model compression`.

    The table gives the available input power (pin_dbm) and the differential output's peak
    amplitude (vout_mv). The PNG is named after the corner.
    """
    meta, data = read_table(table, ("pin_dbm", "vout_mv"), minimum=5, given=given,
                            defaults={"netlist": MODEL_NETLIST})
    pin, vout = data["pin_dbm"], data["vout_mv"]
    if np.any(np.diff(pin) <= 0):
        raise TableError(f"{table}: pin_dbm does not increase row by row")
    if np.any(vout <= 0):
        raise TableError(f"{table}: vout_mv holds a level at or below zero")
    output = 20 * np.log10(vout / 1e3)
    fig, axes = figure(meta, "available input power (dBm)", "differential output, peak (dBV)")
    axes.plot(pin, output, marker="o", markersize=3, linewidth=1, label="simulated")
    axes.plot(pin, output[0] + pin - pin[0], "--", color="0.5", linewidth=0.8, label="linear gain")
    p1db = input_p1db(pin, output)
    if p1db is not None:
        axes.axvline(p1db, color="r", linewidth=0.8, label=f"input P1dB {p1db:.1f} dBm")
    axes.legend(fontsize=7)
    return save(fig, Path(outdir) / f"compression_{meta['corner']}.png"), p1db


# simulations

def base_meta(context_, setting_text):
    return {"corner": context_.corner, "netlist": NETLIST, "setting": setting_text,
            "temperature_c": f"{context_.temp:g}", "vdd_v": f"{context_.vdd:g}"}


def response_codes(values=None):
    """Code 0, half the Q = 20 code, the held Q = 20 and Q = 40 codes and the highest decaying
    code of benches/held_codes.spice, so that every curve is a setting that does not oscillate."""
    values = held_codes() if values is None else values
    missing = {"q20_code", "q40_code", "best_code"} - set(values)
    if missing:
        raise MeasurementError(f"benches/held_codes.spice: no {', '.join(sorted(missing))}")
    q20 = int(values["q20_code"])
    return sorted({0, q20 // 2, q20, int(values["q40_code"]), int(values["best_code"])})


def response_curve(corner, held, data):
    context_ = context(corner, "response")
    filter_ = Filter(context_)
    settings = [trim.Setting(held.band, held.vtune, code) for code in response_codes()]
    responses = filter_._ac(settings, [RESPONSE_SWEEP] * len(settings))
    meta = base_meta(context_, f"band {held.band}, vtune {held.vtune:.4f} V")
    rows = []
    for setting, (f, h) in zip(settings, responses):
        try:
            result = measure.resonance(f, h)
            meta[f"q_code{setting.code}"] = f"{result.q:.1f}"
        except MeasurementError as error:
            context_.note(f"code {setting.code}: no resonance in {RESPONSE_SWEEP}: {error}")
        rows += [(setting.code, fi, 20 * np.log10(abs(hi))) for fi, hi in zip(f, h)]
    meta["runs"] = " ".join(runs(context_))
    return write_table(data / f"response_{corner}.csv", meta, ("code", "f_hz", "gain_db"), rows), meta["runs"]


def tuning_curve(corner, held, data):
    context_ = context(corner, "tuning")
    filter_ = Filter(context_)
    # f0 moves over the lower 0.4 V of vtune and hardly above it, so the grid is dense there
    grid = np.unique(np.round(np.concatenate([np.linspace(0, context_.vdd, VTUNE_POINTS), KNEE_VTUNE]), 4))
    settings = [trim.Setting(band, float(vtune), held.code) for band in range(trim.BANDS) for vtune in grid]
    results = filter_.sweep(settings, strict=False)
    rows = [(s.band, s.vtune, r.f0, r.q, int(r.stable)) for s, r in zip(settings, results) if r is not None]
    if len(rows) < len(settings):
        raise MeasurementError(f"{len(settings) - len(rows)} tuning points without a resonance "
                               f"(see {context_.folder / 'bench.log'})")
    meta = base_meta(context_, f"code {held.code} (held Q = 20 code of band {held.band}, {held.vtune:.4f} V)")
    meta["runs"] = " ".join(runs(context_))
    return (write_table(data / f"tuning_{corner}.csv", meta, ("band", "vtune_v", "f0_hz", "q", "stable"), rows),
            meta["runs"])


def q_curve(corner, held, data):
    context_ = context(corner, "q_code")
    filter_ = Filter(context_)
    settings = [trim.Setting(held.band, held.vtune, code) for code in Q_CODES]
    results = filter_.sweep(settings, strict=False)
    rows = [(s.code, r.f0, r.q, r.q_fit, int(r.stable)) for s, r in zip(settings, results) if r is not None]
    lost = [s.code for s, r in zip(settings, results) if r is None]
    meta = base_meta(context_, f"band {held.band}, vtune {held.vtune:.4f} V")
    if lost:
        meta["no_resonance_codes"] = " ".join(str(code) for code in lost)
        print(f"q_code at {corner}: no resonance fit at codes {meta['no_resonance_codes']}", file=sys.stderr)
    meta["runs"] = " ".join(runs(context_))
    return (write_table(data / f"q_code_{corner}.csv", meta, ("code", "f0_hz", "q", "q_fit", "stable"), rows),
            meta["runs"])


def noise_curve(corner, held, data):
    context_ = context(corner, "noise")
    result = Filter(context_).sweep([held], strict=False)[0]
    # source resistors at 290 K
    offset = 16.85 - context_.temp
    control = [".control", *alters(held),
               f"noise v(outp,outn) vin {NOISE_SWEEP}",
               "setplot noise1", "wrdata inoise.txt inoise_spectrum", ".endc"]
    folder, _ = context_.run("noise", fixture(context_.vdd, offset=offset) + "\n".join(control))
    table = measure.load_table(folder / "inoise.txt", 2)
    rows = [(f, measure.noise_figure_db(density, 100.0, emf_per_input=2.0)) for f, density in table]
    meta = base_meta(context_, describe(held))
    meta["source"] = "100 ohm differential at 290 K"
    if result is not None:
        meta["f0_hz"] = f"{result.f0:.6g}"
    meta["runs"] = " ".join(runs(context_))
    return write_table(data / f"noise_{corner}.csv", meta, ("f_hz", "nf_db"), rows), meta["runs"]


CURVES = {"response": (response_curve, draw_response), "tuning": (tuning_curve, draw_tuning),
          "q_code": (q_curve, draw_q), "noise": (noise_curve, draw_noise)}


def plots(corner, outdir, data=DATA, names=tuple(CURVES), redraw=False):
    """Simulate each curve into its table and draw it; with redraw, draw from the tables alone."""
    held = held_setting()
    made = []
    for name in names:
        simulate, draw = CURVES[name]
        if redraw:
            table = Path(data) / f"{name}_{corner}.csv"
            run_list = read_table(table, ())[0].get("runs", "no runs listed")
        else:
            table, run_list = simulate(corner, held, Path(data))
        png = draw(table, Path(outdir) / f"{name}_{corner}.png")
        made.append((png, table, run_list))
        print(f"{rel(png)} and {rel(table)} from {run_list}", flush=True)
    return made


def rel(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# two-port

def s_from_drives(emf, drives, z0=(PORT_OHMS, PORT_OHMS)):
    """S-parameters from one run a port, each driven through its reference, the other terminated.

    drives[j] holds the port voltages (v1, v2) with port j driven by `emf`. Against real
    references the incident wave is emf / (2 sqrt(z0_j)) and a terminated port's outgoing wave
    is v_k / sqrt(z0_k), so S_jj = 2 v_j / emf - 1 and S_kj = 2 v_k / emf sqrt(z0_j / z0_k).
    """
    z0 = np.asarray(z0, dtype=float)
    first = np.asarray(drives[0][0])
    s = np.zeros(first.shape + (2, 2), dtype=complex)
    for j, voltages in enumerate(drives):
        for k, v in enumerate(voltages):
            v = np.asarray(v, dtype=complex)
            if k == j:
                s[..., k, j] = 2 * v / emf - 1
            else:
                s[..., k, j] = 2 * v / emf * np.sqrt(z0[j] / z0[k])
    return s


def write_touchstone(path, f, s, comments, z0=PORT_OHMS):
    network = skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(f), unit="Hz"), s=s, z0=z0,
                           comments="\n".join(comments))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(str(path.with_suffix("")), form="ri")
    if not path.is_file():
        raise TableError(f"{path}: not written")
    return path


def pin_levels(setting, vdd):
    bits = [(f"q{i}", (setting.code >> i) & 1) for i in range(6)]
    bits += [(f"b{i}", (setting.band >> i) & 1) for i in range(2)]
    return [(pin, vdd * bit) for pin, bit in bits] + [("vt", setting.vtune)]


def port_deck(setting, vdd):
    """The filter between two 100 ohm differential ports, each 50 ohm a side to its drive.

    The output port's drives sit on a node that a large capacitor holds to ground at AC only,
    because a DC path would pull the followers off their operating point. The input pins are
    AC-coupled inside and sit at 0 V as in the fixture.
    """
    lines = [f"Vdd vdd 0 dc {vdd}",
             "XR vdd iref fixture_reference",
             "XDUT vdd 0 inp inn outp outn iref q0 q1 q2 q3 q4 q5 b0 b1 vt lanvara"]
    for pin, level in pin_levels(setting, vdd):
        lines += [f"Vl{pin} l{pin} 0 dc {level:.6f}", f"Xp{pin} l{pin} {pin} fixture_pin"]
    lines += [".param a1=0.5 a2=0",
              "R1p inp d1p 50", "R1n inn d1n 50",
              "V1p d1p 0 dc 0 ac {a1}", "V1n d1n 0 dc 0 ac {a1} 180",
              "R2p outp d2p 50", "R2n outn d2n 50",
              "V2p d2p c2 dc 0 ac {a2}", "V2n d2n c2 dc 0 ac {a2} 180",
              "C2 c2 0 10u"]
    control = [".control"]
    for index, (a1, a2) in enumerate(((0.5, 0), (0, 0.5)), 1):
        control += [f"alterparam a1={a1}", f"alterparam a2={a2}", "reset", PORT_SWEEP,
                    "let v1 = v(inp) - v(inn)", "let v2 = v(outp) - v(outn)",
                    f"wrdata drive{index}.txt real(v1) imag(v1) real(v2) imag(v2)", "destroy all"]
    control.append(".endc")
    return "\n".join(lines + control) + "\n"


def load_drive(path):
    table = measure.load_table(path, 8)
    f = table[:, 0]
    for column in (2, 4, 6):
        if not np.allclose(table[:, column], f):
            raise MeasurementError(f"{path}: frequency columns disagree")
    return f, (table[:, 1] + 1j * table[:, 3], table[:, 5] + 1j * table[:, 7])


def corner_setting(context_, corner):
    """The Q = 20 setting at 2.44 GHz: held at tt, searched elsewhere; with its fixture figures."""
    filter_ = Filter(context_)
    if corner == "tt":
        setting = held_setting()
        result = filter_.measure([setting])[0]
        notes = ["held Q = 20 setting of benches/held_codes.spice"]
    else:
        found = trim.trim(filter_.measure, TARGET, 20, context_.vdd)
        setting, result = found.setting, found.result
        notes = ["trim search for 2.44 GHz and Q = 20"]
        notes += [f"target not reached, nearest setting taken: {note}" for note in found.notes]
    for note in notes:
        context_.note(note)
    return setting, result, notes


def touchstone(corner, folder=TOUCHSTONE):
    context_ = context(corner, "touchstone")
    setting, result, notes = corner_setting(context_, corner)
    run_folder, _ = context_.run("ports", port_deck(setting, context_.vdd))
    f, drive1 = load_drive(run_folder / "drive1.txt")
    f2, drive2 = load_drive(run_folder / "drive2.txt")
    if f.shape != f2.shape or not np.allclose(f, f2):
        raise MeasurementError(f"{run_folder}: the two drives have different sweeps")
    s = s_from_drives(1.0, (drive1, drive2))
    comments = [
        f"Lanvara filter, {NETLIST} ({CORE.name}), corner {corner}, {context_.temp:g} C, vdd {context_.vdd:g} V",
        f"Setting {describe(setting)}, from the {notes[0]}",
        *notes[1:],
        f"In the bench fixture at this setting f0 is {result.f0 / 1e9:.4f} GHz and Q is {result.q:.2f}",
        "Port 1 is inp, inn and port 2 is outp, outn, each differential with a 100 ohm reference",
        "Each port is 50 ohm a side to its drive, so the port terminations replace the bench's",
        "source capacitance and passive-mixer load for these S-parameters",
        "The input pins sit at 0 V DC through their terminations, and port 2's terminations are",
        "AC-coupled by a large capacitor so that the outputs keep their DC level",
    ]
    path = write_touchstone(Path(folder) / f"lanvara_{corner}.s2p", f, s, comments)
    print(f"{rel(path)} from {' '.join(runs(context_))}", flush=True)
    return path


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    plot = commands.add_parser("plots", help="the simulated curves at one corner")
    plot.add_argument("outdir")
    plot.add_argument("--corner", default="tt")
    plot.add_argument("--data", default=str(DATA), help="folder for the data tables")
    plot.add_argument("--curve", action="append", choices=sorted(CURVES), help="one curve; every curve when left out")
    plot.add_argument("--redraw", action="store_true", help="draw from the data tables without simulating")
    ports = commands.add_parser("touchstone", help="a two-port Touchstone file a corner")
    ports.add_argument("--corner", choices=CORNERS, help="one corner; every sign-off corner when left out")
    ports.add_argument("--out", default=str(TOUCHSTONE))
    compress = commands.add_parser("compression", help="the compression curve from the model's table")
    compress.add_argument("table")
    compress.add_argument("outdir")
    compress.add_argument("--corner", help="for the title, when the table has no '# corner:' line")
    compress.add_argument("--setting", help="for the title, when the table has no '# setting:' line")
    compress.add_argument("--netlist", help=f"for the title; {MODEL_NETLIST!r} when neither gives one")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "plots":
            plots(arguments.corner, arguments.outdir, arguments.data, arguments.curve or tuple(CURVES),
                  arguments.redraw)
        elif arguments.command == "touchstone":
            for corner in [arguments.corner] if arguments.corner else CORNERS:
                touchstone(corner, arguments.out)
        else:
            given = {"corner": arguments.corner, "setting": arguments.setting, "netlist": arguments.netlist}
            png, p1db = draw_compression(arguments.table, arguments.outdir, given)
            reached = f"input P1dB {p1db:.2f} dBm" if p1db is not None else "1 dB compression not reached"
            print(f"{rel(png)} from {rel(arguments.table)}, {reached}", flush=True)
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"{arguments.command} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
