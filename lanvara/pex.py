"""Extracted core with its parallel MOS fingers merged, so that every run evaluates fewer devices.

Magic writes one device a finger. Fingers with the same nets, model, length and width are
merged into one device of their summed width, with ng set to their count and the junction
areas and perimeters summed on the net they belong to. RF devices (rfmode=1) are kept finger
by finger, as signoff simulates them. Nothing else in the netlist changes.

    python3 -m lanvara.pex build/extracted/lanvara_core.spice build/extracted/lanvara_core_merged.spice
"""
import re
import sys
from collections import OrderedDict
from pathlib import Path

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


def main(argv):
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
