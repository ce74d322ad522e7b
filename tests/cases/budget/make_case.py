"""Writes the synthetic sign-off run, extra runs and report under this folder for tests/test_budget.py."""
import json, math, os
from pathlib import Path

ROOT = Path(__file__).resolve().parent

HEADER = """* {title}
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{mos}
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_{pas}
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_{pas}
.temp {temp:g}
.param vdd={vdd:g}
"""
EXTRACTED = "* cells of the tune bench\n.subckt lanvara_core vdd vss xp xn q0 q1 q2 q3 q4 q5 b0 b1 vtune ibias\n.ends lanvara_core\n"
SCHEMATIC = "* cells of the tune bench\n.subckt gyrator vdd vss xp xn yp yn ibias itree vg\n.ends gyrator\n"

def q_at(q0, k, code):
    return q0 / (1 - k * code)

# name: mos, passives, vdd, temp, netlist, f_low, f_high, q0, k, codes, end code
RUNS = {
    ("run", "tt"): ("tt", "typ", 1.2, 27, "x", 2.016, 2.660, 4.0, 0.02, [0, 32, 39, 40, 41, 63], 40),
    ("run", "slow"): ("ss", "wcs", 1.08, 85, "x", 1.8795, 2.506, 3.2, 0.016, [0, 32, 52, 53, 63], 52),
    ("run", "fast"): ("ff", "bcs", 1.32, -20, "x", 2.300, 3.000, 5.0, 0.015, [0, 32, 49, 50, 51, 63], 50),
    ("schematic", "tt"): ("tt", "typ", 1.2, 27, "s", 2.100, 2.800, 4.4, 0.02, [0, 32, 38, 39, 40, 63], 39),
    ("extra", "tt_vdd_1.08"): ("tt", "typ", 1.08, 27, "x", 1.974, 2.604, 3.8, 0.019, [0, 32, 42, 43, 63], 43),
    ("extra", "tt_temp_85"): ("tt", "typ", 1.2, 85, "x", 1.995, 2.632, 3.9, 0.0195, [0, 32, 41, 42, 63], 41),
    ("extra", "slow_vdd_1.2_temp_27"): ("ss", "wcs", 1.2, 27, "x", 1.953, 2.576, 3.6, 0.018, [0, 32, 45, 46, 63], 46),
}

for (group, name), (mos, pas, vdd, temp, kind, f_low, f_high, q0, k, codes, end) in RUNS.items():
    folder = ROOT / group / "spec" / "tune" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(HEADER.format(title=f"{name}", mos=mos, pas=pas, temp=temp, vdd=vdd))
    (folder / "cells.spice").write_text(EXTRACTED if kind == "x" else SCHEMATIC)
    lines = []
    step = (f_high - f_low) / 4.25
    bands = [(f_low + b * step, f_low + (b + 1.25) * step) for b in range(4)]
    for label, band, vtune, f0 in (("f0_min_ghz", 0, 0.0, f_low), ("f0_max_ghz", 3, vdd, f_high)):
        for code in codes:
            q = q_at(q0, k, code)
            lines.append(f"ac band {band} vtune {vtune:.4f} code {code}: f0 {f0:.4f} GHz Q {abs(q):.2f} fit {q:.2f}")
        lines.append(f"{label}: band {band} vtune {vtune:.3f} code {end} f0 {f0:.4f} GHz Q {q_at(q0, k, end):.2f}")
    for band in range(4):
        for vtune, f0 in ((0.0, bands[band][0]), (vdd, bands[band][1])):
            if (band, vtune) in ((0, 0.0), (3, vdd)):
                continue
            lines.append(f"ac band {band} vtune {vtune:.4f} code 32: f0 {f0:.4f} GHz "
                         f"Q {q_at(q0, k, 32):.2f} fit {q_at(q0, k, 32):.2f}")
    lines.append(f"miss_2402_mhz: band 3 vtune 0.1000 code {end} f0 2.4020 GHz Q 20.00 fit 20.00")
    lines.append(f"miss_2480_mhz: band 3 vtune 0.4000 code {end} f0 2.4800 GHz Q 20.00 fit 20.00")
    (folder / "bench.log").write_text("\n".join(lines) + "\n")
    (folder / "command.log").write_text(f"f0_min_ghz = {f_low:.6g}\nf0_max_ghz = {f_high:.6g}\n"
                                        f"miss_2402_mhz = 0.5\nmiss_2480_mhz = 0.5\n")

# qtune: q0, k, f0, codes, q_high code, off target
QTUNE = {
    "tt": (4.0, 0.02, 2.4400, [0, 32, 39, 40, 41, 44, 45, 63], 45, False),
    "slow": (3.2, 0.016, 2.4300, [0, 32, 52, 53, 57, 58, 63], 58, True),
    "fast": (5.0, 0.015, 2.4400, [0, 32, 49, 50, 51, 58, 59, 63], 59, False),
}
for name, (q0, k, f0, codes, high, off) in QTUNE.items():
    folder = ROOT / "run" / "spec" / "qtune" / name
    folder.mkdir(parents=True, exist_ok=True)
    vtune = 1.08 if off else 0.3
    lines = [f"ac band 3 vtune {vtune:.4f} code {c}: f0 {f0:.4f} GHz Q {abs(q_at(q0, k, c)):.2f} fit {q_at(q0, k, c):.2f}"
             for c in codes]
    lines.append(f"q_high search: band 3 vtune {vtune:.4f} code {high} f0 {f0:.4f} GHz Q {q_at(q0, k, high):.2f} "
                 f"fit {q_at(q0, k, high):.2f}")
    if off:
        lines.append(f"q_high search: target not reached: band 3 code {high}: f0 {f0:.4f} GHz at vtune max is below target")
    lines.append(f"q_min: band 3 vtune {vtune:.4f} code 0 f0 {f0:.4f} GHz")
    lines.append(f"ring band 3 vtune {vtune:.4f} code {high}: 20.00 dB over 20 ns")
    lines.append(f"q_high: band 3 vtune {vtune:.4f} code {high} f0 {f0:.4f} GHz")
    lines.append(f"q_best: code {high + 2} Q 100.00 decay 5.00 dB")
    (folder / "bench.log").write_text("\n".join(lines) + "\n")
    (folder / "command.log").write_text(f"q_min = {q0:g}\nq_high = {q_at(q0, k, high):.6g}\nring_decay_db = 20\n"
                                        f"f0_pull_pct = 0.5\nq_best = 100\n")

for index, (q, f0) in enumerate([(19, 2.43), (20, 2.44), (21, 2.45), (20, 2.44)], 1):
    folder = ROOT / "run" / "spec" / "mc_q20" / f"tt_sample_{index}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text(f"q = {q}\nq_fit = {q}\nf0_ghz = {f0}\n")
folder = ROOT / "run" / "spec" / "held" / "tt"
folder.mkdir(parents=True, exist_ok=True)
(folder / "post.log").write_text("q20_f0_err_mhz = 1\nq40_f0_err_mhz = 1.5\nq20_step_err = 0.2\n"
                                 "q20_q = 20\nq40_q = 40\nq40_below_q = 36\n")
