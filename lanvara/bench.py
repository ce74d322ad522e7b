"""Command benches: tune, qtune, noise and func, each a trim search on the whole filter.

Run by signoff with its environment, or by hand with a corner name:
    python3 -m lanvara.bench qtune [--corner tt]
Only figures reach standard output; the search's steps go to bench.log in the run folder.
"""
import argparse
import re
import sys
from dataclasses import replace
from pathlib import Path

from . import post, trim
from .filter import Filter
from .measure import MeasurementError
from .spice import Context, SimulationError

HELD_CODES = Path(__file__).resolve().parent.parent / "benches" / "held_codes.spice"
TARGET = 2.44e9
BLE_LOW = 2.402e9
BLE_HIGH = 2.480e9


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def report(context, label, result):
    context.note(f"{label}: band {result.setting.band} vtune {result.setting.vtune:.4f} "
                 f"code {result.setting.code} f0 {result.result.f0 / 1e9:.4f} GHz "
                 f"Q {result.result.q:.2f} fit {result.result.q_fit:.2f}")
    for note in result.notes:
        context.note(f"{label}: target not reached: {note}")


def tune(context, filter_):
    """Tuning range at the Q = 20 code, and whether 2.402 and 2.480 GHz are reached."""
    vmax = context.vdd
    ends = {}
    for name, band, vtune in (("f0_min_ghz", 0, 0.0), ("f0_max_ghz", trim.BANDS - 1, vmax)):
        notes = []
        code, result = trim.find_code(filter_.measure, band, vtune, 20, notes)
        for note in notes:
            context.note(f"{name}: Q = 20 not reached: {note}")
        context.note(f"{name}: band {band} vtune {vtune:.3f} code {code} f0 {result.f0 / 1e9:.4f} GHz "
                     f"Q {result.q:.2f}")
        ends[name] = result.f0 / 1e9
    say("f0_min_ghz", ends["f0_min_ghz"])
    say("f0_max_ghz", ends["f0_max_ghz"])
    for name, target in (("miss_2402_mhz", BLE_LOW), ("miss_2480_mhz", BLE_HIGH)):
        result = trim.trim(filter_.measure, target, 20, vmax)
        report(context, name, result)
        say(name, abs(result.result.f0 - target) / 1e6)


def qtune(context, filter_):
    vmax = context.vdd
    high = trim.trim(filter_.measure, TARGET, 40, vmax, mode="at_least")
    report(context, "q_high search", high)
    setting, result = high.setting, high.result

    # lowest code, f0 retuned
    notes = []
    vtune, lowest = trim.tune_vtune(filter_.measure, setting.band, 0, TARGET, vmax, notes)
    for note in notes:
        context.note(f"q_min: target not reached: {note}")
    context.note(f"q_min: band {setting.band} vtune {vtune:.4f} code 0 f0 {lowest.f0 / 1e9:.4f} GHz")
    say("q_min", lowest.q)

    # ringing at the q_high code; step down, retuning vtune, until it decays
    code = setting.code
    decay = filter_.ring(setting, result.f0)
    while decay < 1 and code > 0:
        code -= 1
        context.note(f"q_high: ringing grows at code {code + 1}, trying code {code}")
        notes = []
        vtune, result = trim.tune_vtune(filter_.measure, setting.band, code, TARGET, vmax, notes)
        for note in notes:
            context.note(f"q_high: target not reached: {note}")
        setting = replace(setting, vtune=vtune, code=code)
        decay = filter_.ring(setting, result.f0)
    context.note(f"q_high: band {setting.band} vtune {setting.vtune:.4f} code {setting.code} "
                 f"f0 {result.f0 / 1e9:.4f} GHz")
    say("q_high", result.q)
    say("ring_decay_db", decay)

    # pull between the lowest code and the q_high code, band and vtune held
    held = filter_.measure([replace(setting, code=0)])[0]
    say("f0_pull_pct", abs(result.f0 - held.f0) / held.f0 * 100)

    # best decaying Q at this band and vtune
    top = trim.highest_stable_code(filter_.measure, setting)
    best = replace(setting, code=top)
    best_result = filter_.measure([best])[0]
    best_decay = filter_.ring(best, best_result.f0)
    while best_decay < 1 and best.code > 0:
        best = replace(best, code=best.code - 1)
        best_result = filter_.measure([best])[0]
        best_decay = filter_.ring(best, best_result.f0)
    context.note(f"q_best: code {best.code} Q {best_result.q:.2f} decay {best_decay:.2f} dB")
    say("q_best", best_result.q)


def noise(context, filter_):
    result = trim.trim(filter_.measure, TARGET, 20, context.vdd)
    report(context, "noise trim", result)
    say("nf_db", filter_.noise_figure(result.setting, result.result.f0))


def func(context, filter_):
    result = trim.trim(filter_.measure, TARGET, 20, context.vdd)
    report(context, "func trim", result)
    selectivity, gain = filter_.two_tone(result.setting)
    say("sel_db", selectivity)
    say("gain_db", gain)


def highest_decaying(filter_, setting):
    """Highest code at the setting's band and vtune whose ringing decays by 1 dB in 20 ns."""
    best = replace(setting, code=trim.highest_stable_code(filter_.measure, setting))
    while filter_.ring(best, filter_.measure([best])[0].f0) < 1 and best.code > 0:
        best = replace(best, code=best.code - 1)
    return best


def held_codes(path=HELD_CODES):
    """The .param values of benches/held_codes.spice."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                values[name] = float(value)
    missing = {"q20_band", "q20_vtune"} - set(values)
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(sorted(missing))}")
    return values


def stab_decaying(context, filter_):
    """Step response at the highest code that decays at this corner, at the held Q = 20 band and vtune."""
    codes = held_codes()
    setting = trim.Setting(int(codes["q20_band"]), codes["q20_vtune"], 0)
    best = highest_decaying(filter_, setting)
    context.note(f"stab_decaying: band {best.band} vtune {best.vtune:.4f} code {best.code}")
    t, v = filter_.drain_step(best)
    post.decaying_swing(t, v)
    say("code", best.code)


def held(context, filter_):
    """Typical codes for the held-code decks, as .param lines."""
    lines = []
    for name, q_target, mode in (("q20", 20, "nearest"), ("q40", 40, "at_least")):
        result = trim.trim(filter_.measure, TARGET, q_target, context.vdd, mode)
        report(context, name, result)
        if not result.reached:
            raise MeasurementError(f"{name}: {'; '.join(result.notes)}")
        s = result.setting
        lines.append(f".param {name}_band={s.band} {name}_vtune={s.vtune:.4f} {name}_code={s.code}")
        if name == "q20":
            q20 = s

    lines.append(f".param best_code={highest_decaying(filter_, q20).code}")
    print("\n".join(lines))


BENCHES = {"tune": tune, "qtune": qtune, "noise": noise, "func": func, "held": held,
           "stab_decaying": stab_decaying}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", help="corner name when run outside signoff")
    parser.add_argument("--core", help="extracted core netlist in place of its schematic, outside signoff")
    arguments = parser.parse_args(argv)
    try:
        context = Context.from_environment(arguments.corner, arguments.bench, arguments.core)
        BENCHES[arguments.bench](context, Filter(context))
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"{arguments.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
