"""ngspice runs for the command benches: one run folder, one thread a run."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["gm_ref", "gyrator", "negr", "negx", "varbank", "lanvara_core", "gm_in", "bias_tree", "out_buffer"]
CORE_CELLS = ["gm_ref", "gyrator", "negr", "negx", "varbank", "lanvara_core"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
CORNER_FOLDER = ROOT / "benches" / "corners"
# rshunt for the core diode's stacked strings, chgtol for the varactors' NQS charges
OPTIONS = ".options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-12"


class SimulationError(RuntimeError):
    pass


def write_spiceinit(folder):
    """One thread a run, and the kit's OSDI models."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def cell_includes(core=None):
    """Include lines for every cell, with an extracted core in place of the core's schematic."""
    names = CELLS if core is None else [name for name in CELLS if name not in CORE_CELLS]
    lines = [f".include {ROOT / 'cells' / name}.spice" for name in names]
    if core is not None:
        core = Path(core).resolve()
        if not core.is_file():
            raise SimulationError(f"no extracted core {core}; run make pex first")
        lines.append(f".include {core}")
    return "\n".join(lines) + "\n"


def corner_conditions(text):
    """Supply and temperature from a corner header's .param vdd and .temp lines."""
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M)
    temp = re.search(r"^\.temp\s+([0-9.eE+-]+)", text, re.M)
    if not vdd or not temp:
        raise SimulationError("corner header lacks '.param vdd=' or '.temp'")
    return float(vdd.group(1)), float(temp.group(1))


class Context:
    """Where a bench runs and what it simulates, from signoff's environment or a corner name."""

    def __init__(self, folder, header, netlist, vdd, temp, corner):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = vdd
        self.temp = temp
        self.corner = corner
        self.folder.mkdir(parents=True, exist_ok=True)
        self.count = 0
        self.log = open(self.folder / "bench.log", "a")

    @classmethod
    def from_environment(cls, corner=None, bench="bench", core=None, folder=None):
        """signoff's run folder and files, or for a hand run a folder of its own (by default
        build/benches/CORNER/BENCH) with the corner's header and the cells."""
        if "SIGNOFF_DIR" in os.environ:
            return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                       os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_CORNER", "?"))
        corner_file = CORNER_FOLDER / f"{corner}.spice"
        if not corner or not corner_file.is_file():
            raise SimulationError(f"no signoff environment and no corner file for {corner!r}")
        folder = Path(folder) if folder else ROOT / "build" / "benches" / corner / bench
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        corner_text = corner_file.read_text()
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        header.write_text(corner_text.replace("$PDK_ROOT", pdk))
        netlist = folder / "cells.spice"
        netlist.write_text(cell_includes(core))
        vdd, temp = corner_conditions(corner_text)
        return cls(folder, header, netlist, vdd, temp, corner)

    def note(self, text):
        self.log.write(text + "\n")
        self.log.flush()

    def run(self, name, body, timeout=900):
        """Run one deck; returns (folder, figures printed as 'name = value')."""
        self.count += 1
        folder = self.folder / f"{self.count:03d}_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(folder)
        deck = "\n".join([
            f"* {name}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'cells' / 'lanvara.spice'}",
            f".include {ROOT / 'benches' / 'fixture.spice'}",
            OPTIONS,
            body,
            ".end",
        ])
        (folder / "run.sp").write_text(deck + "\n")
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                    text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{folder}: ngspice timed out after {timeout} s")
        output = result.stdout + result.stderr
        (folder / "run.log").write_text(output)
        bad = [line for line in output.splitlines()
               if re.search(r"\berror\b|timestep too small|singular matrix|no such vector", line, re.I)]
        if result.returncode != 0 or bad:
            raise SimulationError(f"{folder}: ngspice failed: {(bad or ['exit %d' % result.returncode])[0]}")
        figures = {}
        for line in output.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
        return folder, figures
