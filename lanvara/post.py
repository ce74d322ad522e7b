"""Figures from what a deck bench wrote in its run folder.

    python3 -m lanvara.post KIND [FOLDER]
FOLDER defaults to $SIGNOFF_DIR. Exits non-zero when a file is missing or garbled.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasurementError

F0 = 2.44e9
BURST_END = 12 / F0     # the held-code decks burst for 12 periods
RAMP_END = 100e-9       # the startup deck's supply ramp


def say(name, value):
    print(f"{name} = {value:.6g}")


def resonance(folder):
    f, h = measure.load_ac(folder / "ac.txt")
    result = measure.resonance(f, h)
    say("q", result.q)
    say("q_fit", result.q_fit)
    say("f0_ghz", result.f0 / 1e9)


def ring(folder):
    table = measure.load_table(folder / "ring.txt", 2)
    say("ring_decay_db", measure.ring_decay_db(table[:, 0], table[:, 1], F0, BURST_END + 3e-9))


def held(folder):
    """Held codes checked without mismatch: f0 on target, Q at its intended step."""
    results = {}
    for name in ("q20_below", "q20", "q20_above", "q40_below", "q40"):
        f, h = measure.load_ac(folder / f"{name}.txt")
        results[name] = measure.resonance(f, h)
    for name in ("q20", "q40"):
        say(f"{name}_f0_err_mhz", abs(results[name].f0 - F0) / 1e6)
    step = (results["q20_above"].q - results["q20_below"].q) / 2
    if step <= 0:
        raise MeasurementError("Q does not rise with the code around the held Q = 20 code")
    say("q20_step_err", abs(results["q20"].q - 20) / step)
    say("q20_q", results["q20"].q)
    say("q40_q", results["q40"].q if results["q40"].stable else -results["q40"].q)
    say("q40_below_q", results["q40_below"].q)


def period_average(t, v, frequency=F0):
    """Mean of v over each whole period."""
    period = 1 / frequency
    count = int((t[-1] - t[0]) / period)
    edges = t[0] + period * np.arange(count + 1)
    index = np.searchsorted(t, edges)
    return np.array([v[a:b].mean() for a, b in zip(index[:-1], index[1:]) if b > a])


def oscillation_periods(t, v):
    """Edges of whole periods of the strongest oscillation: upward crossings of v about its median.

    Averaging over the oscillation's own periods, not over 2.44 GHz ones, keeps an RF swing
    that runs off 2.44 GHz from beating into the low-frequency figure.
    """
    level = np.median(v)
    crossings = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    return crossings


def low_frequency_swing_mv(t, v, start):
    """Peak-to-peak of the negative resistance's drain difference after `start`, averaged over each RF period."""
    keep = t >= start
    t, v = t[keep], v[keep]
    crossings = oscillation_periods(t, v)
    if crossings.size > 20 and (t[crossings[-1]] - t[crossings[0]]) / (crossings.size - 1) < 1e-9:
        averaged = np.array([v[a:b].mean() for a, b in zip(crossings[:-1], crossings[1:])])
    else:
        averaged = period_average(t, v)
    if averaged.size < 10:
        raise MeasurementError("drain record: too few periods")
    return (averaged.max() - averaged.min()) * 1e3


def window_swing_mv(t, v, start, stop):
    """Plain peak-to-peak of v between start and stop, RF and slow parts together."""
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 10:
        raise MeasurementError(f"drain record holds too few points from {start:.3g} to {stop:.3g} s")
    return float(v[keep].max() - v[keep].min()) * 1e3


def stab(folder):
    table = measure.load_table(folder / "stab.txt", 2)
    t, v = table[:, 0], table[:, 1]
    say("lf_pp_mv", low_frequency_swing_mv(t, v, t[-1] - 100e-9))


def decaying_swing(t, v):
    """Swing once the step's own ringing is over (after 200 ns), and what is left at the end.

    A filter that rings steadily at RF keeps its end swing and loses nothing between the two
    windows, while the period-averaged swing alone can stay small.
    """
    if t[-1] < 600e-9:
        raise MeasurementError("drain record ends before 600 ns")
    say("lf_pp_mv", low_frequency_swing_mv(t, v, 200e-9))
    first = window_swing_mv(t, v, 200e-9, 300e-9)
    last = window_swing_mv(t, v, t[-1] - 100e-9, t[-1])
    say("end_pp_mv", last)
    say("swing_change_db", 20 * np.log10(max(last, 1e-9) / max(first, 1e-9)))


def stab_long(folder):
    table = measure.load_table(folder / "stab.txt", 2)
    decaying_swing(table[:, 0], table[:, 1])


def extracted_triode(path):
    """Instance names (x12) of the extracted core's devices that sit in triode by design."""
    skip = set()
    if not path.exists():
        return skip
    inside = False
    for line in path.read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "lanvara_core"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and len(words) > 5 and words[0].startswith("x") and words[5].startswith("sg13_lv_"):
            drain, gate, source = words[1:4]
            ends = {drain, source}
            dac_switch = "xn_tail" in ends and any(re.fullmatch(r"xn_l\d", n) for n in ends)
            # the extractor may name the strings' inner nodes itself (net_...)
            # the local diode is fed from the gm reference's output, iloc
            local = gate in ("ibias", "iloc")
            stacked = local and gate not in ends and any(
                n.startswith(("xn_ds", "net_")) for n in ends)
            detector = words[5] == "sg13_lv_nmos" and "xg_k" in ends and local
            if dac_switch or stacked or detector:
                skip.add(words[0])
    return skip


def headroom_mv(path):
    """Smallest Vds - Vdsat over the IP's conducting MOS devices in a 'show all' listing.

    Skipped: the DAC's drain switches, the lower devices of the core diode's stacked strings and
    the pull-down of the gyrator's start-up detector (triode by design), and the bench's mixer
    switches. On an extracted core these are found by their nets in the cells.spice beside the
    listing, since the extracted devices are numbered.
    """
    skip = extracted_triode(Path(path).parent / "cells.spice")
    devices = []
    block = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        # names are cut to 21 characters and can repeat, so devices are kept in order, not by name
        if words[0] == "device":
            block = [{"name": name} for name in words[1:]]
            devices += block
        elif block and words[0] in ("ids", "vds", "vdss") and len(words) == len(block) + 1:
            for device, value in zip(block, words[1:]):
                device[words[0]] = float(value)
    margins = [abs(d["vds"]) - abs(d["vdss"]) for d in devices
               if {"ids", "vds", "vdss"} <= d.keys() and abs(d["ids"]) > 1e-6
               and ".xn.xk" not in d["name"] and not re.search(r"\.xn\.xd\d[bc]\.", d["name"])
               and ".xg.xnk." not in d["name"]
               and "xf.xm" not in d["name"]
               and not any(f".xc.{name}." in d["name"] + "." for name in skip)]
    if not margins:
        raise MeasurementError(f"{path}: no MOS operating points")
    return min(margins) * 1e3


def common_mode_ripple(t, v, start, window=20e-9):
    """Largest peak-to-peak of v about its running mean over `window`, after `start`.

    Bias settling is slow against the window and drops out; a common-mode oscillation of the
    gyrator (tens to hundreds of MHz) does not.
    """
    step = np.median(np.diff(t))
    count = max(int(round(window / step)), 3)
    if t.size < 3 * count:
        raise MeasurementError("record too short for the ripple window")
    mean = np.convolve(v, np.ones(count) / count, mode="same")
    keep = (t >= start + window) & (t <= t[-1] - window)
    deviation = (v - mean)[keep]
    if deviation.size == 0:
        raise MeasurementError("nothing left after the ramp for the ripple window")
    return float(deviation.max() - deviation.min())


def startup(folder):
    """Settling of every bias node after the supply ramp, and the final common modes.

    Columns: x and y common modes, output common mode, vcm, vbuf and the three bias lines.
    Each node is averaged over blocks of ten RF periods before it is judged.
    """
    table = measure.load_table(folder / "startup.txt", 16)
    t_all = table[:, 0]
    if t_all[-1] < RAMP_END + 1e-6:
        raise MeasurementError("record ends too soon after the ramp")
    nodes = np.stack([period_average(t_all, table[:, 2 * k + 1], F0 / 10) for k in range(8)], axis=1)
    t = period_average(t_all, t_all, F0 / 10)
    final = nodes[t >= t[-1] - 100e-9].mean(axis=0)
    outside = np.any(np.abs(nodes - final) > 0.01 * np.abs(final), axis=1)
    last_out = t[outside].max() if outside.any() else t[0]
    start = 0.9 * RAMP_END
    say("settle_us", max(last_out - start, 0.0) * 1e6)
    ripple = max(common_mode_ripple(t_all, table[:, 2 * k + 1], 0.9 * RAMP_END) for k in (0, 1))
    say("cm_ripple_mv", ripple * 1e3)
    say("xcm_v", final[0])
    say("ycm_v", final[1])
    say("headroom_mv", headroom_mv(folder / "operating.txt"))


KINDS = {"resonance": resonance, "ring": ring, "held": held, "stab": stab, "stab_long": stab_long,
         "startup": startup}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in KINDS:
        print(f"usage: python3 -m lanvara.post {{{','.join(KINDS)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        KINDS[argv[0]](folder)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"post {argv[0]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
