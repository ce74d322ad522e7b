"""Extracted core with its parallel MOS fingers merged, so that every run evaluates fewer devices,
and the wiring capacitance of the core's RF nets beside their budgets.

Magic writes one device a finger. Fingers with the same nets, model, length and width are
merged into one device of their summed width, with ng set to their count and the junction
areas and perimeters summed on the net they belong to. RF devices (rfmode=1) are kept finger
by finger, as signoff simulates them. Merging also counts the kit model's outer fringe
capacitance once a device instead of once a finger, as the schematic does, so the unmerged
netlist simulates a lower f0.

    python3 -m lanvara.pex build/extracted/lanvara_core.spice build/extracted/lanvara_core_merged.spice
    python3 -m lanvara.pex wiring build/extracted/lanvara_core.spice [build/extracted/varactor_rings.spice]
"""
import re
import sys
from collections import OrderedDict
from pathlib import Path

CAP = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.I)
GROUND = {"vss", "0", "gnd"}
# wiring budget per net in fF; the gate nodes are the gyrator instance's, flattened
BUDGETS = {"xp": 20.0, "xn": 20.0, "yp": 25.0, "yn": 25.0,
           "xg_g1p": 6.0, "xg_g1n": 6.0, "xg_g2p": 6.0, "xg_g2n": 6.0}
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def merge(text):
    """The netlist text with parallel non-RF fingers merged; the count of devices before and after."""
    out = []
    groups = OrderedDict()
    before = 0
    for line in text.splitlines():
        match = MOS.match(line)
        if not match or "rfmode=1" in line:
            out.append(line)
            continue
        before += 1
        name, drain, gate, source, bulk, model, rest = match.groups()
        params = OrderedDict(word.split("=", 1) for word in rest.split())
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{name} has no {key}")
        if int(params.get("ng", "1")) != 1:
            raise NetlistError(f"{name} already has ng={params['ng']}")
        key = (model, frozenset((drain, source)), gate, bulk, params["l"], params["w"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                           "model": model, "params": params, "count": 0,
                           "area": {drain: 0.0, source: 0.0}, "perimeter": {drain: 0.0, source: 0.0}}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] += number(params.get(area, "0"))
            group["perimeter"][net] += number(params.get(perimeter, "0"))
    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        group = groups[item]
        params = OrderedDict(group["params"])
        drain, source = group["drain"], group["source"]
        params["ad"] = f"{group['area'][drain] * 1e12:.6g}p"
        params["pd"] = f"{group['perimeter'][drain] * 1e6:.6g}u"
        params["as"] = f"{group['area'][source] * 1e12:.6g}p" if source != drain else "0"
        params["ps"] = f"{group['perimeter'][source] * 1e6:.6g}u" if source != drain else "0"
        params["w"] = f"{number(params['w']) * group['count'] * 1e6:.6g}u"
        params["ng"] = str(group["count"])
        words = " ".join(f"{k}={v}" for k, v in params.items())
        lines.append(f"{group['name']} {drain} {group['gate']} {source} {group['bulk']} {group['model']} {words}")
    return "\n".join(lines) + "\n", before, len(groups)


def wiring(text, nets=BUDGETS):
    """Extracted wiring of each net in fF: (to ground, to other nets). Device capacitance is not in
    the C elements Magic writes, so this is the wiring alone. A net with no C element fails."""
    found = {net: [0.0, 0.0] for net in nets}
    for line in text.splitlines():
        match = CAP.match(line)
        if not match or line.lower().startswith(".c"):
            continue
        a, b, value = match.group(1).lower(), match.group(2).lower(), number(match.group(3)) * 1e15
        for net, other in ((a, b), (b, a)):
            if net in found and net != other:
                found[net][0 if other in GROUND else 1] += value
    missing = [net for net, (g, o) in found.items() if g == 0.0 and o == 0.0]
    if missing:
        raise NetlistError(f"no wiring capacitance found for {', '.join(missing)}")
    return {net: tuple(v) for net, v in found.items()}


def table(text, rings_text=None):
    """The wiring table as text, each net beside its budget. With the varactor cells' own
    extraction given, their capacitance on yp and yn (the gate rings against the guard rings and
    the diffusions) is taken out of y's figures and shown apart."""
    figures = wiring(text)
    rings = wiring(rings_text, {"yp": 0, "yn": 0}) if rings_text else {}
    lines = [f"{'net':8} {'ground':>8} {'others':>8} {'wiring':>8} {'budget':>8} {'rings':>8}  (fF)"]
    over = []
    for net, budget in BUDGETS.items():
        ring = rings.get(net, (0.0, 0.0))
        ground, others = figures[net][0] - ring[0], figures[net][1] - ring[1]
        total = ground + others
        if total > budget:
            over.append(net)
        lines.append(f"{net:8} {ground:8.2f} {others:8.2f} {total:8.2f} {budget:8.1f} {sum(ring):8.2f}"
                     + ("  over" if total > budget else ""))
    return "\n".join(lines) + "\n", over


def main(argv):
    if len(argv) in (3, 4) and argv[1] == "wiring":
        try:
            text, over = table(Path(argv[2]).read_text(), Path(argv[3]).read_text() if len(argv) == 4 else None)
        except (OSError, NetlistError) as error:
            print(f"pex: {error}", file=sys.stderr)
            return 1
        print(text, end="")
        return 0
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    text = source.read_text()
    if ".subckt" not in text.lower() or ".ends" not in text.lower():
        print(f"pex: {source} is not a complete subcircuit", file=sys.stderr)
        return 1
    merged, before, after = merge(text)
    target.write_text(f"* {source.name} with its parallel fingers merged, written by lanvara/pex.py; do not edit\n" + merged)
    print(f"pex: {before} MOS fingers into {after} devices, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
