"""The whole filter in its bench fixture, simulated through ngspice."""
import re
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasurementError
from .spice import SimulationError

SWEEP = "ac dec 2000 1.2e9 4.5e9"
WIDE = "ac dec 400 0.2e9 10e9"   # for a low Q whose band edges fall outside SWEEP
EMF = 1e-3          # per side, so the differential emf is twice this
BURST = 5e-9
SETTLE = 3e-9


def defines_negr(netlist):
    """Whether the netlist, or a file it includes, holds the negr schematic subcircuit."""
    texts = [Path(netlist).read_text()]
    for line in texts[0].splitlines():
        if line.lower().startswith(".include"):
            texts.append(Path(line.split(None, 1)[1].strip().strip('"')).read_text())
    return any(re.search(r"^\.subckt\s+negr\s", text, re.I | re.M) for text in texts)


def fixture(vdd, source="Vin emfp 0 dc 0 ac 0.5", offset=0.0):
    """The decks' own fixture_filter, with the setting as parameters that alters() changes."""
    return f"""Vdd vdd 0 dc {vdd}
{source}
Ein emfn 0 emfp 0 -1
.param code=0 band=0 vtune=0
XF vdd emfp emfn outp outn fixture_filter code={{code}} band={{band}} vtune={{vtune}} offset={offset}
"""


def alters(setting):
    return [f"alterparam code={setting.code}", f"alterparam band={setting.band}",
            f"alterparam vtune={setting.vtune:.6f}", "reset"]


class Filter:
    def __init__(self, context):
        self.context = context
        self.vdd = context.vdd
        self.results = {}   # setting: resonance; a search asks for some settings again

    def _ac(self, settings, sweeps):
        control = [".control"]
        for index, (setting, sweep) in enumerate(zip(settings, sweeps)):
            control += alters(setting)
            control += [sweep, "let h = v(outp) - v(outn)", f"wrdata ac{index}.txt real(h) imag(h)",
                        "destroy all"]
        control.append(".endc")
        folder, _ = self.context.run("ac", fixture(self.vdd) + "\n".join(control))
        return [measure.load_ac(folder / f"ac{index}.txt") for index in range(len(settings))]

    def measure(self, settings):
        """Resonance for each setting, from one dense sweep each (0.12% steps).

        The simulation is deterministic, so a setting already swept in this bench is not swept
        again: its result is kept and noted as such.
        """
        new = list(dict.fromkeys(s for s in settings if s not in self.results))
        if new:
            self.results.update(zip(new, self.sweep(new)))
        for setting in settings:
            if setting not in new:
                result = self.results[setting]
                self.context.note(f"ac band {setting.band} vtune {setting.vtune:.4f} code {setting.code}: "
                                  f"f0 {result.f0 / 1e9:.4f} GHz Q {result.q:.2f} fit {result.q_fit:.2f} (kept)")
        return [self.results[setting] for setting in settings]

    def sweep(self, settings, strict=True):
        """Resonance for each setting from fresh sweeps; where strict is off, a setting whose
        response cannot be fitted gives None instead of stopping the run."""
        responses = self._ac(settings, [SWEEP] * len(settings))
        results, wide = [], []
        for index, (f, h) in enumerate(responses):
            try:
                results.append(measure.resonance(f, h))
            except MeasurementError:
                results.append(None)
                wide.append(index)
        if wide:
            responses = self._ac([settings[i] for i in wide], [WIDE] * len(wide))
            for index, (f, h) in zip(wide, responses):
                try:
                    results[index] = measure.resonance(f, h)
                except MeasurementError as error:
                    if strict:
                        raise
                    setting = settings[index]
                    self.context.note(f"ac band {setting.band} vtune {setting.vtune:.4f} code "
                                      f"{setting.code}: no resonance: {error}")
        for setting, result in zip(settings, results):
            if result is not None:
                self.context.note(f"ac band {setting.band} vtune {setting.vtune:.4f} code {setting.code}: "
                                  f"f0 {result.f0 / 1e9:.4f} GHz Q {result.q:.2f} fit {result.q_fit:.2f}")
        return results

    def _transient(self, name, setting, source, stop):
        """Differential output of a transient on a uniform 2 ps grid, as (t, v)."""
        control = [".control", *alters(setting),
                   f"tran 2p {stop:.4e} 0 5p",
                   "linearize v(outp) v(outn)",
                   "let h = v(outp) - v(outn)", f"wrdata {name}.txt h", ".endc"]
        folder, _ = self.context.run(name, fixture(self.vdd, source) + "\n".join(control))
        table = measure.load_table(folder / f"{name}.txt", 2)
        return table[:, 0], table[:, 1]

    def ring(self, setting, frequency):
        """Ringing decay over 20 ns after a short burst at `frequency`."""
        step = 1 / frequency / 20
        times = np.arange(0, BURST + step / 2, step)
        values = EMF * np.sin(2 * np.pi * frequency * times)
        points = " ".join(f"{t:.5e} {v:.5e}" for t, v in zip(times, values))
        points += f" {BURST + step:.5e} 0"
        source = f"Vin emfp 0 dc 0 pwl({points})"
        t, v = self._transient("ring", setting, source, BURST + SETTLE + 20e-9 + 1e-9)
        decay = measure.ring_decay_db(t, v, frequency, BURST + SETTLE)
        self.context.note(f"ring band {setting.band} vtune {setting.vtune:.4f} code {setting.code}: "
                          f"{decay:.2f} dB over 20 ns")
        return decay

    def negr_drains(self):
        """The negr's drain nodes: flat names in an extracted core, hierarchical in the schematic."""
        prefix = "xf.xdut.xc.xn." if defines_negr(self.context.netlist) else "xf.xdut.xc.xn_"
        return prefix + "dp", prefix + "dn"

    def drain_step(self, setting, stop=1e-6):
        """Negr drain difference after a 10 mV differential step through the source, as (t, v)."""
        plus, minus = self.negr_drains()
        control = [".options reltol=1e-3", ".control", *alters(setting),
                   f"tran 10p {stop:.4e} 0 20p",
                   f"linearize v({plus}) v({minus})",
                   f"let drain = v({plus}) - v({minus})", "wrdata stab.txt drain", ".endc"]
        source = "Vin emfp 0 pwl(0 0 1n 0 1.05n 10m)"
        folder, _ = self.context.run("stab", fixture(self.vdd, source) + "\n".join(control))
        table = measure.load_table(folder / "stab.txt", 2)
        return table[:, 0], table[:, 1]

    def noise_figure(self, setting, frequency):
        offset = 16.85 - self.context.temp
        control = [".control", *alters(setting),
                   f"noise v(outp,outn) vin lin 1 {frequency:.6e} {frequency:.6e}",
                   "setplot noise1", "let inoise = inoise_spectrum",
                   'echo "inoise = $&inoise"', ".endc"]
        _, figures = self.context.run("noise", fixture(self.vdd, offset=offset) + "\n".join(control))
        if "inoise" not in figures:
            raise SimulationError("noise run printed no input noise")
        return measure.noise_figure_db(figures["inoise"], 100.0, emf_per_input=2.0)

    def two_tone(self, setting, wanted=2.44e9, unwanted=2.20e9, settle=25e-9, window=25e-9):
        """Selectivity and gain from equal tones at the input; window holds whole periods of both."""
        source = (f"Vin emfp mid dc 0 sin(0 {EMF} {wanted})\n"
                  f"Vin2 mid 0 dc 0 sin(0 {EMF} {unwanted})")
        t, v = self._transient("tones", setting, source, settle + window)
        keep = t >= settle - 1e-15
        t, v = t[keep], v[keep]
        count = int(round(window / (t[1] - t[0])))
        if t.size < count:
            raise MeasurementError("tone record shorter than its window")
        t, v = t[:count], v[:count]
        selectivity = measure.selectivity_db(t, v, wanted, unwanted)
        gain = 20 * np.log10(measure.tone_amplitude(t, v, wanted) / (2 * EMF))
        self.context.note(f"tones band {setting.band} vtune {setting.vtune:.4f} code {setting.code}: "
                          f"selectivity {selectivity:.2f} dB gain {gain:.2f} dB")
        return selectivity, gain


__all__ = ["Filter", "MeasurementError", "SimulationError"]
