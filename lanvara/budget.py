"""f0 and x spread of a sign-off run allocated to its terms, against the band, vtune and Q-code ranges."""
import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path

import numpy as np

from .spice import FIGURE, ROOT

BLE_LOW = 2.402     # GHz
BLE_HIGH = 2.480
TARGET = 2.44
Q_TYPICAL = 20
Q_HIGH = 40
Q_LOW = 8
TOP_CODE = 63
MID_CODE = 32
SIGMAS = 3
LIMITS = ROOT / "signoff" / "lanvara.limits.toml"
CORNER_HEADERS = ROOT / "benches" / "corners"
TUNE_FIGURES = ("f0_min_ghz", "f0_max_ghz", "miss_2402_mhz", "miss_2480_mhz")
QTUNE_FIGURES = ("q_min", "q_high")
SAMPLE_FIGURES = ("q", "q_fit", "f0_ghz")
HELD_FIGURES = ("q20_f0_err_mhz", "q20_q")
ENDS = ("low", "high")
END_LABELS = {"low": "f0_min_ghz", "high": "f0_max_ghz"}

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
AC_LINE = re.compile(rf"^ac band (\d) vtune (\d+\.\d{{4}}) code (\d+): f0 ({NUMBER}) GHz "
                     rf"Q ({NUMBER}) fit ({NUMBER})( \(kept\))?$")
RING_LINE = re.compile(rf"^ring band (\d) vtune (\d+\.\d{{4}}) code (\d+): ({NUMBER}|nan|-?inf) dB over 20 ns$")
END_LINE = re.compile(rf"^(f0_min_ghz|f0_max_ghz): band (\d) vtune (\d+\.\d{{3}}) code (\d+) "
                      rf"f0 ({NUMBER}) GHz Q ({NUMBER})$")
SEARCH_LINE = re.compile(rf"^q_high search: band (\d) vtune (\d+\.\d{{4}}) code (\d+) f0 ({NUMBER}) GHz "
                         rf"Q ({NUMBER}) fit ({NUMBER})$")
NOTE_LINE = re.compile(r"^(f0_min_ghz|f0_max_ghz|miss_2402_mhz|miss_2480_mhz|q_high search|q_min|q_high|"
                       r"q_best|noise trim|func trim|stab_decaying|q20|q40): \S.*$")
LIB_LINE = re.compile(r"^\.lib\s+\S*corner(MOSlv|RES|CAP)\.lib\s+(\w+)", re.I)

TERM_ORDER = ["extraction", "process", "process, MOS only", "process, passives only", "supply", "temperature"]
FACTOR_NAMES = {"mos": "process", "passives": "passives", "vdd": "supply", "temp": "temperature",
                "netlist": "extraction"}
RANKS = {"mos": {"ss": 0, "tt": 1, "ff": 2}, "passives": {"wcs": 0, "typ": 1, "bcs": 2},
         "netlist": {"schematic": 0, "extracted": 1}}


class BudgetError(RuntimeError):
    pass


# conditions

@dataclass(frozen=True)
class Condition:
    mos: str
    passives: str
    vdd: float
    temp: float
    netlist: str = "extracted"

    def differences(self, other):
        return {name for name in ("mos", "passives", "vdd", "temp", "netlist")
                if getattr(self, name) != getattr(other, name)}

    def describe(self):
        passives = {"typ": "typical", "wcs": "slow", "bcs": "fast"}[self.passives]
        return f"{self.mos} MOS, {passives} passives, {self.vdd:g} V, {self.temp:g} C, {self.netlist}"


def passives_corner(res, cap, where):
    if res != cap:
        raise BudgetError(f"{where}: resistors at {res} and capacitors at {cap}; the budget moves them together")
    return res


def read_limits(path):
    """Corners and the mismatch sample count of the locked limits."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BudgetError(f"{path}: {error}")
    corners = {}
    for corner in limits.get("corner", []):
        try:
            name = corner["name"]
            corners[name] = Condition(corner["process"],
                                      passives_corner(corner.get("res", "typ"), corner.get("cap", "typ"), path),
                                      round(float(corner["vdd"]), 3), round(float(corner["temp"]), 1))
        except (KeyError, ValueError) as error:
            raise BudgetError(f"{path}: corner without {error}")
    typical = [name for name, condition in corners.items() if condition.mos == "tt"]
    if len(typical) != 1:
        raise BudgetError(f"{path}: {len(typical)} corners at tt MOS, expected one")
    samples = [row.get("samples") for row in limits.get("spec", []) if row.get("figure") == "mc_q20.q"]
    if len(samples) != 1 or not isinstance(samples[0], int):
        raise BudgetError(f"{path}: no sample count on the mc_q20.q row")
    return corners, typical[0], samples[0]


def read_header(path, netlist="extracted"):
    """Condition from a corner header: the MOS, resistor and capacitor libraries, .temp and .param vdd."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    libraries, vdd, temp = {}, None, None
    for line in path.read_text().splitlines():
        match = LIB_LINE.match(line.strip())
        if match:
            libraries[match.group(1).upper()] = match.group(2).lower().removesuffix("_mismatch")
        match = re.match(r"^\.param\s+vdd\s*=\s*(\S+)", line.strip(), re.I)
        if match:
            vdd = match.group(1)
        match = re.match(r"^\.temp\s+(\S+)", line.strip(), re.I)
        if match:
            temp = match.group(1)
    try:
        mos = libraries["MOSLV"].removeprefix("mos_")
        res = libraries["RES"].removeprefix("res_")
        cap = libraries["CAP"].removeprefix("cap_")
        return Condition(mos, passives_corner(res, cap, path), round(float(vdd), 3), round(float(temp), 1), netlist)
    except (KeyError, TypeError, ValueError):
        raise BudgetError(f"{path}: no MOS, resistor or capacitor library, .temp or .param vdd")


def netlist_kind(path):
    """'schematic' when the cells hold the core's own subcircuits, 'extracted' when they hold the drawn core."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    text = path.read_text()
    if re.search(r"^\.subckt\s+gyrator\b|^\.include\s+\S*/gyrator\.spice", text, re.I | re.M):
        return "schematic"
    if re.search(r"^\.subckt\s+lanvara_core\b|^\.include\s+\S*extracted\S*\.spice", text, re.I | re.M):
        return "extracted"
    raise BudgetError(f"{path}: neither the core's schematic nor an extracted core")


# logs

def read_figures(path, names):
    """'name = value' lines; every line must be one, and every name must be there."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise BudgetError(f"{path}:{number}: not a 'name = value' line: {line[:60]!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BudgetError(f"{path}:{number}: not a number: {line[:60]!r}")
        if not math.isfinite(value):
            raise BudgetError(f"{path}:{number}: {match.group(1)} is {value}")
        figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise BudgetError(f"{path}: no {', '.join(missing)}")
    return figures


@dataclass
class BenchLog:
    path: Path
    points: list = field(default_factory=list)     # (line, band, vtune text, code, (f0, q, fit))
    notes: list = field(default_factory=list)      # (line, label, text)

    def curve(self, band, vtune, before=None):
        """The latest result at each code before a line, at one band and printed vtune.

        Two vtunes a secant step apart can print alike, so a code measured again keeps its
        latest result rather than failing.
        """
        text = f"{vtune:.4f}"
        points = {}
        for line, b, v, code, point in self.points:
            if b == band and v == text and (before is None or line < before):
                points[code] = point
        if not points:
            raise BudgetError(f"{self.path}: no results at band {band} vtune {text}")
        return Curve(f"{self.path} band {band} vtune {text}", points)

    def labelled(self, label):
        return [(line, text) for line, name, text in self.notes if name == label]


def read_bench_log(path):
    """Every line of a command bench's bench.log; an unknown or cut line fails."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    log = BenchLog(path)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = AC_LINE.match(line)
        if match:
            point = tuple(float(match.group(k)) for k in (4, 5, 6))
            log.points.append((number, int(match.group(1)), match.group(2), int(match.group(3)), point))
            continue
        if RING_LINE.match(line):
            continue
        match = NOTE_LINE.match(line)
        if match:
            log.notes.append((number, match.group(1), line[len(match.group(1)) + 2:]))
            continue
        raise BudgetError(f"{path}:{number}: cannot read {line[:70]!r}")
    return log


class Curve:
    """x against the Q code at one band and vtune, x = 1 - Q0 / Q with signed fitted Q."""

    def __init__(self, where, points):
        self.where = where
        if 0 not in points:
            raise BudgetError(f"{where}: no code 0 result, so no Q0")
        self.q0 = points[0][2]
        if self.q0 <= 0:
            raise BudgetError(f"{where}: unstable at code 0")
        if any(point[2] == 0 for point in points.values()):
            raise BudgetError(f"{where}: a fitted Q of 0")
        self.codes = np.array(sorted(points), dtype=float)
        self.x = np.array([1 - self.q0 / points[code][2] for code in sorted(points)])

    def x_at(self, code):
        if code < self.codes[0] or code > self.codes[-1]:
            raise BudgetError(f"{self.where}: code {code:g} outside the searched codes")
        return float(np.interp(code, self.codes, self.x))

    def bracket(self, x):
        """Searched codes around the first crossing of x, or None when no code reaches it."""
        for index in range(len(self.codes) - 1):
            if self.x[index] <= x <= self.x[index + 1]:
                return index
        return None

    def code_for(self, x):
        index = self.bracket(x)
        if index is None:
            return None
        x0, x1 = self.x[index], self.x[index + 1]
        c0, c1 = self.codes[index], self.codes[index + 1]
        return float(c0 + (c1 - c0) * (x - x0) / (x1 - x0)) if x1 > x0 else float(c0)

    def slope_at(self, x):
        index = self.bracket(x)
        if index is None:
            return None
        return float((self.x[index + 1] - self.x[index]) / (self.codes[index + 1] - self.codes[index]))


def x_needed(q0, q):
    return 1 - q0 / q


# runs

@dataclass
class End:
    band: int
    vtune: float
    code: int
    curve: Curve

    @property
    def c20(self):
        return self.curve.code_for(x_needed(self.curve.q0, Q_TYPICAL))


@dataclass
class TuneRun:
    name: str
    source: str
    kind: str            # corner, crossing or extra
    label: str           # where it comes from, short
    condition: Condition
    figures: dict
    ends: dict = None    # low, high: End; None for a run read from its figures alone
    bands: list = None   # (f0 at vtune 0, f0 at vtune vdd) at the mid code, per band

    @property
    def f0(self):
        return {"low": self.figures["f0_min_ghz"], "high": self.figures["f0_max_ghz"]}


def read_tune(folder, name, source, kind, label, condition=None):
    """A tune run's figures, range ends, their code curves and the bands at the mid code."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BudgetError(f"{folder}: no such folder")
    header = read_header(folder / "header.spice", netlist_kind(folder / "cells.spice"))
    if condition is not None and header != condition:
        raise BudgetError(f"{folder}: header gives {header.describe()}, the limits {condition.describe()}")
    figures = read_figures(folder / "command.log", TUNE_FIGURES)
    log = read_bench_log(folder / "bench.log")
    ends = {}
    for end, figure in END_LABELS.items():
        lines = [(line, END_LINE.match(f"{figure}: {text}")) for line, text in log.labelled(figure)]
        lines = [(line, match) for line, match in lines if match]
        # a hand run appends to bench.log, and a second run shows as a second setting line
        if len(lines) != 1:
            raise BudgetError(f"{folder / 'bench.log'}: {len(lines)} '{figure}:' setting lines, expected one")
        line, match = lines[0]
        band, vtune, code = int(match.group(2)), float(match.group(3)), int(match.group(4))
        if abs(float(match.group(5)) - figures[figure]) > 1.5e-4:
            raise BudgetError(f"{folder}: {figure} is {figures[figure]} in command.log and {match.group(5)} "
                              f"in bench.log")
        ends[end] = End(band, vtune, code, log.curve(band, vtune, line))
    bands = []
    for band in range(4):
        pair = []
        for vtune in (0.0, header.vdd):
            found = [point for _, b, v, code, point in log.points
                     if b == band and v == f"{vtune:.4f}" and code == MID_CODE]
            if not found:
                raise BudgetError(f"{folder / 'bench.log'}: no band {band} vtune {vtune:.4f} code {MID_CODE} "
                                  f"result for the band plan")
            pair.append(found[-1][0])
        bands.append(tuple(pair))
    return TuneRun(name, source, kind, label, header, figures, ends, bands)


def read_crossing(path, header):
    """A crossing's tune figures alone (make crossings), its condition from its corner header."""
    return TuneRun(Path(header).stem, f"{path}", "crossing", f"crossings {Path(path).name}",
                   read_header(header), read_figures(path, TUNE_FIGURES))


@dataclass
class QtuneRun:
    corner: str
    source: str
    band: int
    vtune: float
    code: int
    f0: float
    off_target: bool
    q_min: float
    curve: Curve


def read_qtune(folder, corner):
    folder = Path(folder)
    figures = read_figures(folder / "command.log", QTUNE_FIGURES)
    log = read_bench_log(folder / "bench.log")
    texts = log.labelled("q_high search")
    settings = [(line, SEARCH_LINE.match(f"q_high search: {text}")) for line, text in texts]
    settings = [(line, match) for line, match in settings if match]
    if len(settings) != 1:
        raise BudgetError(f"{folder / 'bench.log'}: {len(settings)} 'q_high search:' setting lines, expected one")
    line, match = settings[0]
    band, vtune, code, f0 = int(match.group(1)), float(match.group(2)), int(match.group(3)), float(match.group(4))
    off_target = any(text.startswith("target not reached") for _, text in texts)
    return QtuneRun(corner, str(folder), band, vtune, code, f0, off_target, figures["q_min"],
                    log.curve(band, vtune, line))


@dataclass
class Mismatch:
    count: int
    f0_sigma: float      # relative
    f0_mean: float       # GHz
    q_mean: float
    q_spread: float      # sigma over mean of the 3 dB Q
    x_sigma: float       # x-equivalent, Q0 held at its nominal value
    held_f0_error: float  # MHz, held setting against 2.44 GHz without mismatch
    held_q: float


def read_mismatch(folder, held, typical, count, q0):
    folder = Path(folder)
    found = sorted(path.name for path in folder.glob(f"{typical}_sample_*"))
    expected = sorted(f"{typical}_sample_{k}" for k in range(1, count + 1))
    if found != expected:
        missing = sorted(set(expected) - set(found))
        extra = sorted(set(found) - set(expected))
        raise BudgetError(f"{folder}: expected {count} samples; missing {missing[:3]}, unexpected {extra[:3]}")
    samples = [read_figures(folder / name / "post.log", SAMPLE_FIGURES) for name in expected]
    q = np.array([s["q"] for s in samples])
    fit = np.array([s["q_fit"] for s in samples])
    f0 = np.array([s["f0_ghz"] for s in samples])
    if np.any(fit <= 0):
        raise BudgetError(f"{folder}: a sample is unstable at the held Q = 20 code")
    x = 1 - q0 / fit
    nominal = read_figures(held, HELD_FIGURES)
    return Mismatch(count, float(f0.std(ddof=1) / f0.mean()), float(f0.mean()), float(q.mean()),
                    float(q.std(ddof=1) / q.mean()), float(x.std(ddof=1)), nominal["q20_f0_err_mhz"],
                    nominal["q20_q"])


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
        figures = report["figures"]
        return report["verdict"], {name: float(figures[f"spec.{name}"]) for name in ("f0_low", "f0_high", "q20_spread")}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise BudgetError(f"{path}: cannot read the verdict and the f0_low, f0_high and q20_spread figures "
                          f"({type(error).__name__}: {error})")


@dataclass
class Inputs:
    run: Path
    verdict: str
    typical: str
    corners: dict        # name: TuneRun
    qtune: dict          # name: QtuneRun
    mismatch: Mismatch
    others: list         # TuneRun, crossings and extra runs
    folders: list        # where the crossings and extra runs come from


def read_inputs(run, extras=(), crossings=None, limits=LIMITS, headers=CORNER_HEADERS):
    run = Path(run)
    conditions, typical, count = read_limits(limits)
    spec = run / "spec"
    verdict, report = read_report(run / "report.json")

    corners, qtune = {}, {}
    for name in sorted(conditions):
        corners[name] = read_tune(spec / "tune" / name, name, f"{run}/spec/tune/{name}", "corner",
                                  f"sign-off tune/{name}", conditions[name])
        qtune[name] = read_qtune(spec / "qtune" / name, name)

    mismatch = read_mismatch(spec / "mc_q20", spec / "held" / typical / "post.log", typical, count,
                             qtune[typical].curve.q0)

    # the run's own report must agree with what is read here
    checks = {"f0_low": max(r.f0["low"] for r in corners.values()),
              "f0_high": min(r.f0["high"] for r in corners.values()),
              "q20_spread": mismatch.q_spread}
    for name, value in checks.items():
        if not math.isclose(value, report[name], rel_tol=1e-4):
            raise BudgetError(f"{run / 'report.json'}: {name} is {report[name]:.6g}, the run's logs give {value:.6g}")

    others = []
    for folder in extras:
        folder = Path(folder)
        if (folder / "command.log").exists():
            # one run of a 'signoff sim' folder, named by its folder and the run
            top = folder.parent.parent.parent.name
            others.append(read_tune(folder, f"{top}/{folder.name}", str(folder), "extra",
                                    f"{top} tune/{folder.name}"))
            continue
        tune = folder / "spec" / "tune"
        names = sorted(path.name for path in tune.glob("*") if path.is_dir()) if tune.is_dir() else []
        if not names:
            raise BudgetError(f"{folder}: no tune runs under spec/tune")
        others += [read_tune(tune / name, f"{folder.name}/{name}", f"{folder}/spec/tune/{name}", "extra",
                             f"{folder.name} tune/{name}") for name in names]
    if crossings is not None:
        files = sorted(path for path in Path(headers).glob("*.spice") if path.stem not in conditions)
        if not files:
            raise BudgetError(f"{headers}: no crossing headers")
        others += [read_crossing(Path(crossings) / f"tune.{path.stem}.txt", path) for path in files]

    seen = {}
    for item in list(corners.values()) + others:
        if item.condition in seen:
            raise BudgetError(f"{item.source} and {seen[item.condition]} are at the same condition "
                              f"({item.condition.describe()})")
        seen[item.condition] = item.source
    folders = [str(folder) for folder in extras] + ([str(crossings)] if crossings is not None else [])
    return Inputs(run, verdict, typical, corners, qtune, mismatch, others, folders)


# allocation

@dataclass
class Change:
    """One run against another, every quantity in the units of the tables."""
    f0: dict             # end: percent of the reference f0
    x_fixed: dict        # end: x at the reference code, or None
    x_needed: dict       # end: x needed for Q = 20, or None
    code: dict           # end: code steps of the Q = 20 code, or None

    @staticmethod
    def zero():
        return Change({e: 0.0 for e in ENDS}, {e: 0.0 for e in ENDS}, {e: 0.0 for e in ENDS}, {e: 0.0 for e in ENDS})

    def __add__(self, other):
        def add(a, b):
            return {e: None if a[e] is None or b[e] is None else a[e] + b[e] for e in ENDS}
        return Change(add(self.f0, other.f0), add(self.x_fixed, other.x_fixed),
                      add(self.x_needed, other.x_needed), add(self.code, other.code))

    def __sub__(self, other):
        return self + other.scaled(-1)

    def scaled(self, factor):
        def scale(a):
            return {e: None if a[e] is None else a[e] * factor for e in ENDS}
        return Change(scale(self.f0), scale(self.x_fixed), scale(self.x_needed), scale(self.code))


def change(start, stop, reference):
    """stop against start, f0 in percent of the reference run's f0 and x at the reference run's codes."""
    f0 = {e: (stop.f0[e] - start.f0[e]) / reference.f0[e] * 100 for e in ENDS}
    x_fixed, needed, code = {}, {}, {}
    for e in ENDS:
        if start.ends is None or stop.ends is None:
            x_fixed[e] = needed[e] = code[e] = None
            continue
        fixed_code = reference.ends[e].code
        a, b = start.ends[e], stop.ends[e]
        x_fixed[e] = b.curve.x_at(fixed_code) - a.curve.x_at(fixed_code)
        needed[e] = (a.curve.q0 - b.curve.q0) / Q_TYPICAL
        code[e] = None if a.c20 is None or b.c20 is None else b.c20 - a.c20
    return Change(f0, x_fixed, needed, code)


def term_name(factors):
    if factors == {"mos", "passives"}:
        return "process"
    if factors == {"mos"}:
        return "process, MOS only"
    if factors == {"passives"}:
        return "process, passives only"
    if len(factors) == 1:
        return FACTOR_NAMES[next(iter(factors))]
    names = [FACTOR_NAMES[f] for f in ("mos", "passives", "vdd", "temp", "netlist") if f in factors]
    if "process" in names and "passives" in names:
        names.remove("passives")
    return " and ".join([", ".join(names[:-1]), names[-1]]) if len(names) > 1 else names[0]


def ordered(a, b, typical):
    """The pair's direction: from the schematic, the typical corner, or the lower setting."""
    if a.condition.netlist != b.condition.netlist:
        return (a, b) if a.condition.netlist == "schematic" else (b, a)
    if a is typical or b is typical:
        return (a, b) if a is typical else (b, a)
    factor = sorted(a.condition.differences(b.condition))[0]
    rank = RANKS.get(factor)
    key = (lambda r: rank[getattr(r.condition, factor)]) if rank else (lambda r: getattr(r.condition, factor))
    return (a, b) if key(a) <= key(b) else (b, a)


@dataclass
class Term:
    name: str
    start: TuneRun
    stop: TuneRun
    change: Change


def terms(inputs, reference):
    """Every pair of runs that differs in one term, with a corner or crossing on one side.

    Two sign-off corners that differ in more than one term are listed as one combined term, so
    that a run without extra inputs still says what its corners can and cannot separate.
    """
    typical = inputs.corners[inputs.typical]
    runs = list(inputs.corners.values()) + inputs.others
    rows = []
    for a, b in combinations(runs, 2):
        factors = a.condition.differences(b.condition)
        single = len(factors) == 1 or factors == {"mos", "passives"}
        named = a.kind in ("corner", "crossing") or b.kind in ("corner", "crossing")
        both_corners = a.kind == b.kind == "corner" and typical not in (a, b) and "netlist" not in factors
        if not ((single and named) or (both_corners and len(factors) < 4)):
            continue
        start, stop = ordered(a, b, typical)
        rows.append(Term(term_name(factors), start, stop, change(start, stop, reference)))
    rank = {name: k for k, name in enumerate(TERM_ORDER)}
    rows.sort(key=lambda t: (rank.get(t.name, len(rank)), t.start is not typical, t.start.kind != "corner",
                             t.start.name, t.stop.name))
    return rows


def find_run(inputs, condition):
    for run in list(inputs.corners.values()) + inputs.others:
        if run.condition == condition and run.ends is not None:
            return run
    return None


@dataclass
class CornerSum:
    corner: str
    parts: dict          # term: Change, or None when no run separates it
    measured: Change
    remainder: Change


def corner_sums(inputs):
    """Each corner against the reference, split into terms measured at the typical corner's conditions.

    The reference is the schematic at the typical corner when it was run, else the extracted
    typical corner. Every term is a run that changes one thing from the typical corner; what
    the terms do not explain is the remainder.
    """
    typical = inputs.corners[inputs.typical]
    base = typical.condition
    schematic = find_run(inputs, Condition(base.mos, base.passives, base.vdd, base.temp, "schematic"))
    reference = schematic or typical
    sums = []
    for name, corner in sorted(inputs.corners.items(), key=lambda item: (item[0] != inputs.typical, item[0])):
        c = corner.condition
        wanted = {
            "process": Condition(c.mos, c.passives, base.vdd, base.temp),
            "supply": Condition(base.mos, base.passives, c.vdd, base.temp),
            "temperature": Condition(base.mos, base.passives, base.vdd, c.temp),
        }
        parts = {"extraction": change(schematic, typical, reference) if schematic else None}
        for term, condition in wanted.items():
            if condition == base:
                parts[term] = Change.zero()
            else:
                run = find_run(inputs, condition)
                parts[term] = change(typical, run, reference) if run else None
        measured = change(reference, corner, reference)
        known = Change.zero()
        for part in parts.values():
            if part is not None:
                known = known + part
        sums.append(CornerSum(name, parts, measured, measured - known))
    return reference, sums


# coverage

@dataclass
class BandCoverage:
    run: TuneRun
    low_margin: float    # MHz, negative when short
    high_margin: float
    overlap: float       # MHz, smallest overlap of adjacent bands at the mid code, or None
    gap: bool            # a gap between bands inside 2.402 to 2.480 GHz

    @property
    def covered(self):
        return self.low_margin >= 0 and self.high_margin >= 0 and not self.gap


def band_coverage(run, spread):
    """The range at the Q = 20 code against 2.402 to 2.480 GHz, widened by the random spread."""
    low_margin = (BLE_LOW / (1 + spread) - run.f0["low"]) * 1e3
    high_margin = (run.f0["high"] - BLE_HIGH / (1 - spread)) * 1e3
    overlap, gap = None, False
    if run.bands:
        edges = [sorted(pair) for pair in run.bands]
        overlaps = [edges[b][1] - edges[b + 1][0] for b in range(len(edges) - 1)]
        overlap = min(overlaps) * 1e3
        gap = any(edges[b][1] < edges[b + 1][0] and edges[b][1] < BLE_HIGH and edges[b + 1][0] > BLE_LOW
                  for b in range(len(edges) - 1))
    return BandCoverage(run, low_margin, high_margin, overlap, gap)


@dataclass
class CodeCoverage:
    qtune: QtuneRun
    c20: float
    c40: float
    spread20: float      # codes for the mismatch at Q = 20
    spread40: float
    low_margin: int      # whole codes left below the lowest code needed
    top_margin: int      # whole codes left above the highest code needed, negative when short
    x_top: float
    x_top_needed: float

    @property
    def covered(self):
        return (self.low_margin >= 0 and self.top_margin >= 0 and self.x_top >= self.x_top_needed
                and self.qtune.q_min <= Q_LOW)


def code_coverage(qtune, x_sigma):
    """Codes from the Q = 20 code less the mismatch up to the Q = 40 code plus the mismatch."""
    curve = qtune.curve
    spread = SIGMAS * x_sigma
    x20, x40 = x_needed(curve.q0, Q_TYPICAL), x_needed(curve.q0, Q_HIGH)
    c20, c40 = curve.code_for(x20), curve.code_for(x40)
    x_top = curve.x_at(TOP_CODE) if curve.codes[-1] >= TOP_CODE else float(curve.x[-1])
    spread20 = spread40 = None
    low_margin = top_margin = None
    if c20 is not None:
        spread20 = spread / curve.slope_at(x20)
        low_margin = math.floor(c20 - spread20)
    top_needed = x40 + spread
    top_code = curve.code_for(top_needed)
    if c40 is not None:
        spread40 = spread / curve.slope_at(x40)
    if top_code is None:
        # no code reaches it, so the codes short are taken from the slope of the last two searched codes
        last = float((curve.x[-1] - curve.x[-2]) / (curve.codes[-1] - curve.codes[-2]))
        top_code = curve.codes[-1] + (top_needed - curve.x[-1]) / last if last > 0 else math.inf
    top_margin = TOP_CODE - math.ceil(top_code) if math.isfinite(top_code) else -TOP_CODE
    if low_margin is None:
        low_margin = -1
    return CodeCoverage(qtune, c20, c40, spread20, spread40, low_margin, top_margin, x_top, top_needed)


# report

def signed(value, digits=2):
    text = f"{value:+.{digits}f}"
    return "0" if float(text) == 0 else text


def pair(values, digits=2, missing="not run", absent="n/a"):
    """Band 0 end and band 3 end in one cell."""
    if all(values[e] is None for e in ENDS):
        return missing
    return " / ".join(signed(values[e], digits) if values[e] is not None else absent for e in ENDS)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def corner_order(inputs):
    return sorted(inputs.corners, key=lambda name: (name != inputs.typical, name))


def render(inputs):
    typical = inputs.corners[inputs.typical]
    held = inputs.qtune[inputs.typical].curve
    mismatch = inputs.mismatch
    f0_spread = SIGMAS * mismatch.f0_sigma
    x_spread = SIGMAS * mismatch.x_sigma
    held_slope = held.slope_at(x_needed(held.q0, Q_TYPICAL))
    mismatch_codes = x_spread / held_slope if held_slope else None
    reference, sums = corner_sums(inputs)
    reference_name = f"{'schematic' if reference is not typical else 'extracted'} {inputs.typical}"
    out = []

    out.append("# Lanvara f0 and x budget\n")
    out.append(f"The figures come from the sign-off run in `{inputs.run}` (verdict {inputs.verdict}), with the "
               f"tune and qtune benches at {', '.join(corner_order(inputs))} and {mismatch.count} mismatch samples "
               f"at {inputs.typical}, all on the extracted core unless a row says otherwise.")
    if inputs.folders:
        out.append(f"Other tune runs are read from {', '.join(f'`{f}`' for f in sorted(inputs.folders))}.")
    out.append("")
    out.append("f0 is taken at both ends of the tuning range (band 0 with vtune at 0, and band 3 with vtune at "
               "vdd), each at its own Q = 20 code, and every f0 change is given in percent of the "
               f"{reference_name} figure at that end. x = 1 - Q0 / Q uses the signed fitted Q, so an unstable code "
               f"reads above 1. 'x at code' is x at the {reference_name} run's Q = 20 code at that end, 'x needed' "
               "is 1 - Q0 / 20, and 'Q = 20 code' is how far the code that gives Q = 20 moves, in code steps. Each "
               "cell gives the band 0 end first and the band 3 end second.\n")

    # terms
    out.append("## Terms\n")
    rows = []
    for term in terms(inputs, reference):
        c = term.change
        rows.append([term.name, f"{term.start.name} to {term.stop.name}", pair(c.f0),
                     pair(c.x_fixed, 3, "not measured"), pair(c.x_needed, 3, "not measured"),
                     pair(c.code, 1, "not measured", "not reached"), f"{term.stop.label} against {term.start.label}"])
    rows.append(["mismatch, 3 sigma", f"{mismatch.count} samples at {inputs.typical}, held Q = 20 setting",
                 f"\u00b1{f0_spread * 100:.2f}", f"\u00b1{x_spread:.3f}", "in x at code",
                 f"\u00b1{mismatch_codes:.1f}" if mismatch_codes else "n/a", "sign-off mc_q20"])
    out.append(table(["term", "change", "f0 (%)", "x at code", "x needed", "Q = 20 code", "source"], rows))
    out.append("")
    out.append(f"Mismatch is measured at the held Q = 20 setting alone, so its f0 spread is applied to both range "
               f"ends unchanged. Its x spread holds Q0 at the nominal {held.q0:.2f}, so the spread of Q0 is carried "
               f"in x, and its codes use the slope of x at the {inputs.typical} Q = 20 code. Without mismatch the "
               f"held setting gives Q {mismatch.held_q:.2f} within {mismatch.held_f0_error:.1f} MHz of 2.44 GHz. "
               f"The samples' mean is Q {mismatch.q_mean:.2f} at {mismatch.f0_mean:.4f} GHz, "
               f"{(mismatch.f0_mean - TARGET) * 1e3:+.1f} MHz from 2.44 GHz, and that offset of the mean is not "
               f"in the sum.\n")

    # sums
    out.append("## Sum per corner\n")
    out.append(f"Each corner is taken against the {reference_name} run and split into the terms measured one at a "
               f"time from {inputs.typical}. Process, supply, temperature and extraction are systematic and all "
               "present at once at a corner, so they add arithmetically with their signs. Mismatch is random and "
               "independent of the corner, so random terms add root-sum-square among themselves (mismatch is the "
               "only one here), and that total is then added to the corner's sum as a plus-or-minus band. The "
               "remainder is the measured change less the terms that were run, which is the interaction between "
               "the terms plus any term marked 'not run'.\n")
    parts = ("extraction", "process", "supply", "temperature")
    for title, attribute, digits, random in (
            ("f0, percent", "f0", 2, f"\u00b1{f0_spread * 100:.2f}"),
            ("Q = 20 code, code steps", "code", 1, f"\u00b1{mismatch_codes:.1f}" if mismatch_codes else "n/a")):
        rows = []
        for item in sums:
            cells = [pair(getattr(item.parts[t], attribute), digits, absent="not reached") if item.parts[t]
                     else "not run" for t in parts]
            rows.append([item.corner] + cells + [pair(getattr(item.remainder, attribute), digits),
                                                 pair(getattr(item.measured, attribute), digits, absent="not reached"),
                                                 random])
        out.append(f"{title}:\n")
        out.append(table(["corner", *parts, "remainder", "measured", "mismatch, RSS"], rows))
        out.append("")
    if any("not reached" in line for line in out):
        out.append("'not reached' marks a range end where the run's top code stays below Q = 20, so its f0 there is "
                   "taken at the top code and its Q = 20 code is not defined.\n")

    # coverage
    out.append("## Coverage\n")
    out.append(f"Band code and vtune must reach 2.402 and 2.480 GHz at the Q = 20 code, widened by the 3-sigma "
               f"mismatch of f0 ({f0_spread * 100:.2f} %), because the corner figures already hold process, supply, "
               f"temperature and extraction. So the range must reach {BLE_LOW / (1 + f0_spread):.4f} GHz at the "
               f"bottom and {BLE_HIGH / (1 - f0_spread):.4f} GHz at the top. A negative margin is the shortfall. "
               f"The band overlap is the smallest overlap of adjacent bands at code {MID_CODE}.\n")
    runs = ([inputs.corners[n] for n in sorted(inputs.corners, key=lambda n: (n != inputs.typical, n))]
            + sorted((r for r in inputs.others if r.kind == "crossing"), key=lambda r: r.name)
            + sorted((r for r in inputs.others if r.kind == "extra" and r.condition.netlist == "extracted"),
                     key=lambda r: r.name))
    rows, shortfalls, notes = [], [], []
    for run in runs:
        coverage = band_coverage(run, f0_spread)
        overlap = "not measured" if coverage.overlap is None else f"{coverage.overlap:.1f}"
        if coverage.gap:
            overlap += " (gap in the band)"
        rows.append([run.name, run.kind, run.condition.describe().rsplit(", ", 1)[0],
                     f"{run.f0['low']:.4f} to {run.f0['high']:.4f}", f"{coverage.low_margin:+.1f}",
                     f"{coverage.high_margin:+.1f}", overlap, "covered" if coverage.covered else "short"])
        if coverage.low_margin < 0:
            plain = (run.f0["low"] - BLE_LOW) * 1e3
            shortfalls.append(f"{run.name} ({run.kind}): the bottom of the range is {-coverage.low_margin:.1f} MHz "
                              f"above what 2.402 GHz with mismatch needs ({plain:+.1f} MHz against 2.402 GHz "
                              f"without mismatch)")
        if coverage.high_margin < 0:
            plain = (run.f0["high"] - BLE_HIGH) * 1e3
            shortfalls.append(f"{run.name} ({run.kind}): the top of the range is {-coverage.high_margin:.1f} MHz "
                              f"short of what 2.480 GHz with mismatch needs ({plain:+.1f} MHz against 2.480 GHz "
                              f"without mismatch)")
        if coverage.gap:
            shortfalls.append(f"{run.name} ({run.kind}): a gap between bands inside 2.402 to 2.480 GHz")
    out.append(table(["run", "kind", "condition", "range (GHz)", "bottom margin (MHz)", "top margin (MHz)",
                      "band overlap (MHz)", "f0"], rows))
    out.append("")

    out.append(f"The Q code must reach, at each corner's 2.44 GHz setting, Q = 20 less the 3-sigma x mismatch "
               f"({x_spread:.3f}) and Q = 40 plus it, in whole code steps between 0 and {TOP_CODE}, and code 0 "
               f"must give Q of {Q_LOW} or less. The mismatch is converted to codes with the slope of x at each "
               f"corner's own Q = 20 and Q = 40 codes. The samples are taken at {inputs.typical} alone, so the same "
               f"x spread is assumed at every corner.\n")
    rows = []
    for name in sorted(inputs.qtune, key=lambda n: (n != inputs.typical, n)):
        q = inputs.qtune[name]
        coverage = code_coverage(q, mismatch.x_sigma)
        setting = f"band {q.band}, vtune {q.vtune:.4f}, {q.f0:.4f} GHz"
        if q.off_target:
            setting += " (2.44 GHz not reached)"
        rows.append([name, setting, f"{q.curve.q0:.2f}",
                     "not reached" if coverage.c20 is None else f"{coverage.c20:.1f}",
                     "not reached" if coverage.c40 is None else f"{coverage.c40:.1f}",
                     f"{coverage.spread20:.1f} / {coverage.spread40:.1f}" if coverage.spread20 and coverage.spread40
                     else "n/a",
                     f"{coverage.low_margin:+d}", f"{coverage.top_margin:+d}",
                     f"{coverage.x_top:.3f} / {coverage.x_top_needed:.3f}",
                     f"{q.q_min:.2f}", "covered" if coverage.covered else "short"])
        if coverage.low_margin < 0:
            shortfalls.append(f"{name}: Q = 20 with mismatch needs {-coverage.low_margin} codes below code 0")
        if coverage.top_margin < 0 or coverage.x_top < coverage.x_top_needed:
            shortfalls.append(f"{name}: Q = 40 with mismatch needs x {coverage.x_top_needed:.3f}, the top code gives "
                              f"{coverage.x_top:.3f}, {max(-coverage.top_margin, 1)} codes short")
        if q.q_min > Q_LOW:
            shortfalls.append(f"{name}: Q at code 0 is {q.q_min:.2f}, above {Q_LOW}")
        if q.off_target:
            notes.append(f"At {name} the Q code is judged at {q.f0:.4f} GHz, the nearest f0 to 2.44 GHz that "
                         f"the band code and vtune reach.")
    out.append(table(["corner", "setting", "Q0", "Q = 20 code", "Q = 40 code", "mismatch (codes at 20 / 40)",
                      "codes below", "codes above", "x at top code / needed", "Q at code 0", "Q code"], rows))
    out.append("")
    if shortfalls:
        out.append("Where the ranges fall short:\n")
        out += [f"- {line}" for line in shortfalls]
    else:
        out.append("Every range covers its sum, with the margins above.")
    if notes:
        out += [""] + notes
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="a sign-off run folder, such as build/signoff/lanvara")
    parser.add_argument("--extra", action="append", default=[],
                        help="a 'signoff sim ... tune --out' folder, or one run under its spec/tune, whose runs "
                             "separate the terms (repeatable)")
    parser.add_argument("--crossings", help="folder with make crossings' tune.<crossing>.txt, one for each "
                                            "header in benches/corners that is not a sign-off corner")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file with the corners")
    arguments = parser.parse_args(argv)
    try:
        inputs = read_inputs(arguments.run, arguments.extra, arguments.crossings, arguments.limits)
        text = render(inputs)
    except BudgetError as error:
        print(f"budget failed: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
