"""Q spread near Q = 20 with the kit's MOS mismatch on in one group of devices at a time.

    python3 -m lanvara.spread [--samples 30] [--jobs 4]
The held codes come from the extracted core, where the schematic's Q differs, so the code is
searched again on the schematic, mismatch off, at the held band and vtune: the code whose Q is
nearest 20. Each group runs in its own folder under build/spread; the table goes to standard
output.
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, trim
from .measure import MeasurementError
from .spice import CELLS, OPTIONS, ROOT, write_spiceinit

SEED = 11
MOS = re.compile(r"^(X\w+)\s.*\bsg13_lv_[np]mos\b")

# group name: (cell file, instance pattern)
GROUPS = {
    "load reference diode": [("gyrator", r"XPd$")],
    "load reference units": [("gyrator", r"XRef\d+$")],
    "PMOS loads": [("gyrator", r"XP[xyt][pn]$")],
    "x loads' tree share": [("gyrator", r"X(Tr\d|Ptd)$")],
    "gm reference": [("gm_ref", r"X\w+$")],
    "gyrator pairs": [("gyrator", r"XM[12][pn]$")],
    "gyrator tails": [("gyrator", r"XT[12][pn]$")],
    "sense sinks": [("gyrator", r"XS[xy]\d+$")],
    "gate level replica": [("gyrator", r"X(Pg|Pgd|Mg|Sg\d)$")],
    "gate level start-up": [("gyrator", r"X(Pk|Nk|Pk2|Nk2|Ps)$")],
    "core local diode": [("negr", r"XD\d+\w*$")],
    "DAC units and switches": [("negr", r"X(U|K)\w+$")],
    "negr pair, loads, replica": [("negr", r"X(Mp|Mn|Lp|Ln|Rp\d|Pd|Pr|Mr)$")],
    "varactors": [("varbank", r"XM\w+$")],
    "negx": [("negx", r"X\w+$")],
    "bias tree": [("bias_tree", r"X\w+$")],
    "input pair": [("gm_in", r"X\w+$")],
    "buffer": [("out_buffer", r"X\w+$")],
    "every device": [(name, r"X\w+$") for name in CELLS],
}


def scratch_cells(folder, group):
    """Copies of the cells with mm_ok=0 on every MOS device outside the group."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        patterns = [re.compile(p) for cell, p in group if cell == name]
        lines = []
        for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
            match = MOS.match(line)
            if match and not any(p.match(match.group(1)) for p in patterns):
                line = re.split(r"[;$]", line)[0].rstrip() + " mm_ok=0"
            lines.append(line)
        (folder / f"{name}.spice").write_text("\n".join(lines) + "\n")


def held_setting():
    """The held Q = 20 band, vtune and code from benches/held_codes.spice."""
    text = (ROOT / "benches" / "held_codes.spice").read_text()
    value = {k: v for k, v in re.findall(r"\b(q20_\w+)=(\S+)", text)}
    return trim.Setting(int(value["q20_band"]), float(value["q20_vtune"]), int(value["q20_code"]))


def deck(cells, setting, body, mismatch=True):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    includes = "".join(f".include {cells / name}.spice\n" for name in CELLS)
    return f"""* spread: Q near Q = 20, mismatch in one group
.lib {models}/cornerMOSlv.lib {'mos_tt_mismatch' if mismatch else 'mos_tt'}
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
{includes}.include {ROOT / 'cells' / 'lanvara.spice'}
.include {ROOT / 'benches' / 'fixture.spice'}
{OPTIONS}
Vdd vdd 0 {{vdd}}
Vin emfp 0 dc 0 ac 0.5
Ein emfn 0 emfp 0 -1
XF vdd emfp emfn outp outn fixture_filter code={setting.code} band={setting.band} vtune={setting.vtune}
.control
{body}
.endc
.end
"""


SWEEP = """ac dec 2000 1.2e9 4.5e9
let h = v(outp) - v(outn)
wrdata {name} real(h) imag(h)
destroy all"""


def schematic_code(setting):
    """Code nearest Q = 20 on the schematic, mismatch off, at the held band and vtune."""
    folder = ROOT / "build" / "spread" / "code"
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)

    def run(settings):
        results = []
        for s in settings:
            (folder / "run.sp").write_text(deck(ROOT / "cells", s, SWEEP.format(name="ac.txt"), False))
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
            if result.returncode != 0:
                raise MeasurementError(f"code search: ngspice exit {result.returncode}")
            results.append(measure.resonance(*measure.load_ac(folder / "ac.txt")))
        return results

    notes = []
    code, result = trim.find_code(run, setting.band, setting.vtune, 20, notes)
    if notes:
        raise MeasurementError("code search: " + "; ".join(notes))
    return trim.Setting(setting.band, setting.vtune, code), result


def sample_deck(cells, setting, samples):
    body = f"""setseed {SEED}
let k = 0
dowhile k < {samples}
  reset
  {SWEEP.format(name="ac{$&k}.txt")}
  let k = k + 1
end"""
    return deck(cells, setting, body)


def run_group(name, setting, samples):
    folder = ROOT / "build" / "spread" / re.sub(r"\W+", "_", name).strip("_")
    scratch_cells(folder / "cells", GROUPS[name])
    write_spiceinit(folder)
    (folder / "run.sp").write_text(sample_deck(folder / "cells", setting, samples))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exit {result.returncode}")
    q = np.array([measure.resonance(*measure.load_ac(folder / f"ac{k}.txt")).q for k in range(samples)])
    return q.std(ddof=1) / q.mean(), q.mean()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    try:
        setting, nominal = schematic_code(held_setting())
        with ThreadPoolExecutor(arguments.jobs) as pool:
            results = dict(zip(GROUPS, pool.map(lambda n: run_group(n, setting, arguments.samples), GROUPS)))
    except (MeasurementError, OSError) as error:
        print(f"spread failed: {error}", file=sys.stderr)
        return 1
    print(f"Band {setting.band}, vtune {setting.vtune:.4f} V, code {setting.code}: nominal Q "
          f"{nominal.q:.2f} at {nominal.f0 / 1e9:.4f} GHz on the schematic; {arguments.samples} "
          f"samples, seed {SEED}.\n")
    print("| mismatch on | sigma/mean of Q | mean Q |\n|---|---|---|")
    for name, (spread, mean) in results.items():
        print(f"| {name} | {spread:.3f} | {mean:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
