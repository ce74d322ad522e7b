"""Lanvara core layout (gm reference, gyrator, negr, negx, varbank), drawn around x and y from the kit's SG13_dev PCells."""
import math
import os
import sys

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KL = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KL)
sys.path.append(os.path.join(KL, "python"))
sys.path.append(os.path.join(KL, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# device sizes: (w, l, ng) for MOS, side for cap_cmim, length for rppd (0.5 um wide unless given)
PAIR = (24, 0.2, 12)          # gyrator pairs M1, M2
TAIL = (40, 0.3, 8)           # gyrator tails T1, T2
DEGEN = (16, 0.5)              # Rs1, Rs2 (w, l)
LOAD_X = (39, 0.3, 8)         # XPxp, XPxn
TREE_LOAD = (21.5, 0.3, 4)    # XPtp, XPtn
LOAD_Y = (39, 0.3, 8)         # XPyp, XPyn
COUPLING = 17.2                 # C1, C2
FEED_FORWARD = 2.6            # XFx, XFy
GATE_BIAS = 77                # XB1, XB2
SENSE = 25                    # XRsx, XRsy
SENSE_SEGMENTS = 3
NEGR_PAIR = (14.5, 0.13, 4)
NEGR_LOAD = (14, 0.13, 4)
NEGR_SWITCHES = [(1, 0.13, 1), (2, 0.13, 1), (4, 0.13, 1), (8, 0.13, 2), (16, 0.13, 4), (32, 0.13, 8)]
NEGR_DRAIN_CAP = 18.4         # XCcp, XCcn
NEGR_GATE_CAP = 10            # XCkp, XCkn
NEGR_GATE_BIAS = 9.4
NEGR_SENSE = 60
START_CAP = 4                 # XCk
NEGX_PAIR = (2.6, 0.2, 2)
NEGX_CAP = 6
NEGX_BIAS = 77
VARACTOR_FINGER = (0.8, 0.4)  # finger width and gate length
VARACTOR_FINGERS = {"b0": 8, "tune": 12, "b1": 16}   # per side
VARACTOR_FEED = 77
UNIT = (3.0, 3.75)            # mirror unit of the shared diode
DAC_UNIT = (4.8, 3.75)

# bias devices of the gyrator and negr: name, kind, (w, l, ng), (drain, gate, source)
BIAS_PMOS = [
    ("XPgd", (64, 1.2, 8), ("vgb", "vgb", "vdd")),
    ("XPg", (64, 1.2, 8), ("vg", "vgb", "vdd")),
    ("XPd", (4, 0.3, 1), ("vbp", "vbp", "vdd")),
    ("XPtd", (2, 0.3, 1), ("vbt", "vbt", "vdd")),
    ("XPk", (0.5, 10, 1), ("k", "vss", "vdd")),
    ("XPk2", (0.5, 0.5, 1), ("k2", "k", "vdd")),
    ("XPs", (1, 0.5, 1), ("vg", "k2", "vdd")),
    ("XPnd", (64, 0.5, 16), ("rvbp", "rvbp", "vdd")),
    ("XPr", (64, 0.5, 16), ("vbn", "rvbp", "vdd")),
]
BIAS_NMOS = [
    ("XMg", (1.2, 2, 1), ("vg", "vg", "rg")),
    ("XNk2", (0.5, 0.5, 1), ("k2", "k", "vss")),
    ("XMr", (1.1, 0.13, 1), ("vbn", "vbn", "rr")),
]
BIAS_RES = [("XRg", 35, ("rg", "vss")), ("XRr", 22, ("rr", "vss"))]

# gm reference: name, (w, l, ng), (drain, gate, source)
GM_LOOP = (4, 10)                                  # XN1 and the eight XN2 units
GM_MIRROR = (24, 3.33, 6)                          # XP1, XP2, XPout1, XPout2
GM_PMOS = [
    ("XPsense", (4, 3.33, 1), ("sense", "pgate", "vdd")),
    ("XPinv", (0.5, 0.5, 1), ("kick", "sense", "vdd")),
    ("XPceil", (12, 3.33, 3), ("ceiling", "pgate", "vdd")),
    ("XPfloor", (16, 3.33, 4), ("floor", "pgate", "vdd")),
    ("XPidle", (2, 10, 1), ("ceiling", "ceiling", "vdd")),
    ("XPdiode", (0.3, 5, 1), ("floor", "floor", "vdd")),
    ("XPpush", (3, 5, 1), ("ngate", "floor", "vdd")),
    ("XPclamp", (20, 0.2, 8), ("vss", "level", "floor")),
    ("XPlevel", (2, 5, 1), ("level", "level", "vdd")),
]
GM_NMOS = [
    ("XNceil", (3, 8.1, 1), ("ceiling", "ibias", "vss")),
    ("XNfloor", (3, 8.2, 1), ("floor", "ibias", "vss")),
    ("XNlevel", (3, 15, 1), ("level", "ibias", "vss")),
]
# start-up kick; XNsink's 6 um is drawn as two fingers to keep the row low
GM_KICK = [
    ("XNsense", (0.5, 7.5, 1), ("sense", "ibias", "vss")),
    ("XNinv", (0.5, 0.5, 1), ("kick", "sense", "vss")),
    ("XNswitch", (2, 0.5, 1), ("pgate", "kick", "tap")),
    ("XNsink", (6, 0.5, 2), ("tap", "ibias", "vss")),
]
GM_PUSH = (40, 0.5, 8)                             # XNpush, drain on vdd, source on pgate
GM_RES = 69.8                                      # XR
KICK_LEFT = 9.5                                    # the kick's NMOS start this far right of the centre, past the trunks
KICK_RIGHT = 64.0                                  # right end of XNpush and the switches from the centre

# mirror array: drain net, units, unit size, gate. Legs on the tree's ibias sit in the outer rows,
# legs on the gm reference's output (iloc) inside; each is placed in this order, nearest the diode first.
MIRROR_UNITS = [
    ("vbp", 8, UNIT, "iloc"), ("tail1", 5, UNIT, "iloc"), ("tail2", 5, UNIT, "iloc"),
    ("l0", 1, DAC_UNIT, "iloc"), ("rvbp", 4, UNIT, "iloc"), ("l5", 32, DAC_UNIT, "iloc"),
    ("l4", 16, DAC_UNIT, "iloc"), ("l3", 8, DAC_UNIT, "iloc"), ("l2", 4, DAC_UNIT, "iloc"),
    ("l1", 2, DAC_UNIT, "iloc"), ("k", 1, UNIT, "iloc"), ("lg", 2, UNIT, "iloc"),
    ("vbt", 4, UNIT, "ibias"), ("ntail", 16, UNIT, "ibias"), ("vgb", 2, UNIT, "ibias"), ("ibias", 2, UNIT, "ibias"),
]
DIODE_STRINGS = 6             # strings of three units at the array's centre

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "EXTBlock": (111, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
MIN_W = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}
TRACK_PITCH = 0.75


def grid(v):
    return round(v / 0.005) * 0.005


class Canvas:
    """The core cell and every drawing helper."""

    def __init__(self, name="lanvara_core"):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.cell = self.ly.create_cell(name)
        self.pcells = {}
        self.layers = {}

    def layer(self, name, purpose=0):
        key = (name, purpose)
        if key not in self.layers:
            self.layers[key] = self.ly.layer(LAYERS[name][0], LAYERS[name][1] if purpose == 0 else purpose)
        return self.layers[key]

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            # The kit's rfnmos code frees one box twice and KLayout prints a warning each time, so
            # output is muted while a PCell is made; a failure still shows as the None below.
            sys.stdout.flush()
            saved = os.dup(1)
            with open(os.devnull, "w") as null:
                os.dup2(null.fileno(), 1)
                try:
                    cell = self.ly.create_cell(name, "SG13_dev", params)
                finally:
                    os.dup2(saved, 1)
                    os.close(saved)
            if cell is None:
                raise SystemExit(f"layout: PCell {name} {params} not made")
            self.pcells[key] = cell
        return self.pcells[key]

    def shapes(self, cell, layer, purpose=0):
        out = []
        it = cell.begin_shapes_rec(self.layer(layer, purpose))
        while not it.at_end():
            out.append(it.shape().dbbox().transformed(it.dtrans()))
            it.next()
        return out

    def place(self, cell, x, y, flipx=False):
        t = db.DTrans(db.DVector(x, y))
        if flipx:
            t = t * db.DTrans(db.DTrans.M90)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), t))
        return t

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def hwire(self, layer, x1, x2, y, w=None):
        w = w or MIN_W[layer]
        return self.rect(layer, min(x1, x2), y - w / 2, max(x1, x2), y + w / 2)

    def vwire(self, layer, x, y1, y2, w=None):
        w = w or MIN_W[layer]
        return self.rect(layer, x - w / 2, min(y1, y2), x + w / 2, max(y1, y2))

    def via(self, x, y, lo, hi, nx=1, ny=1):
        """Kit via stack from lo up to hi; the inner pads get patches for the metal area rule."""
        if lo == hi:
            return
        params = {"b_layer": lo, "t_layer": hi, "vn_columns": nx, "vn_rows": ny}
        if hi == "TopMetal1":
            params.update(vt1_columns=1, vt1_rows=1)
        self.place(self.pcell("via_stack", **params), x, y)
        if lo in METALS:
            for layer in METALS[METALS.index(lo) + 1:METALS.index(hi)]:
                if layer not in ("TopMetal1", "Metal5"):
                    self.rect(layer, x - 0.25, y - 0.15, x + 0.25, y + 0.15)

    def label(self, layer, x, y, text):
        number = LAYERS[layer][0]
        self.cell.shapes(self.ly.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        self.cell.shapes(self.ly.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))

    def tap(self, kind, x, y, w, l):
        """ptap1 or ntap1 with its lower left at (x, y)."""
        self.place(self.pcell(kind, w=f"{w}u", l=f"{l}u"), x, y)

    def res(self, length, x, y, segments, w=0.5, pitch=0.9, flip=False):
        """rppd folded into serial segments, lower left at (x, y), or upper left when flipped
        upside down; returns the centres of its first and last pads."""
        segment = grid(length / segments)
        params = dict(w=f"{w}u", l=f"{segment:.3f}u")
        if segments > 1:
            params.update(NumberOfSegments=segments, SegmentConnection="Serial", SegmentSpacing=f"{pitch}u")
        pc = self.pcell("rppd", **params)
        t = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(pc.cell_index(), t))
        pads = sorted(self.shapes(pc, "Metal1", 2), key=lambda b: (round(b.left, 3), b.bottom))
        if segments > 1 and pitch < 1.2:
            # Close segments leave pSD and EXTBlock notches under 0.31 um, so both are filled.
            body = t * pc.dbbox()
            self.rect("pSD", body.left + 0.02, body.bottom, body.right - 0.02, body.top)
            self.rect("EXTBlock", body.left, body.bottom, body.right, body.top)
        first = pads[0]
        last = pads[-1] if segments % 2 else pads[-2]
        return t * first.center(), t * last.center()

    def mim(self, side, x, y):
        """cap_cmim with its MIM's lower left at (x, y); returns the MIM box."""
        self.place(self.pcell("cmim", w=f"{side}u", l=f"{side}u"), x, y)
        return db.DBox(x, y, x + side, y + side)

    def top_tab(self, mim, p, lo, corner=None):
        """Top plate (TopMetal1) out to a via stack at p, beside the MIM, down to lo. The strip
        runs straight from the plate, or turns once at corner."""
        x, y = p.x, p.y
        inside = db.DPoint(min(max(x, mim.left + 1), mim.right - 1), min(max(y, mim.bottom + 1), mim.top - 1))
        path = [p, corner, inside] if corner else [p, inside]
        for a, b in zip(path, path[1:]):
            self.rect("TopMetal1", min(a.x, b.x) - 0.82, min(a.y, b.y) - 0.82, max(a.x, b.x) + 0.82, max(a.y, b.y) + 0.82)
        small = lo in ("Metal1", "Metal2")
        self.via(x, y, lo, "TopMetal1", 1 if small else 2, 1 if small else 2)
        return p

    def bottom_tab(self, mim, p, lo):
        """Bottom plate (Metal5) out to a via stack at p, beside the MIM, down to lo."""
        x, y = p.x, p.y
        inside = db.DPoint(min(max(x, mim.left + 1), mim.right - 1), min(max(y, mim.bottom + 1), mim.top - 1))
        self.rect("Metal5", min(x, inside.x) - 0.4, min(y, inside.y) - 0.4, max(x, inside.x) + 0.4,
                  max(y, inside.y) + 0.4)
        self.via(x, y, lo, "Metal5", 2, 2)
        return p

    def wire(self, layer, a, b, w=0.3):
        """Straight wire from point a to point b, which share x or y."""
        if abs(a.x - b.x) < 1e-6:
            return self.vwire(layer, a.x, min(a.y, b.y) - w / 2, max(a.y, b.y) + w / 2, w)
        return self.hwire(layer, min(a.x, b.x) - w / 2, max(a.x, b.x) + w / 2, a.y, w)


class Fet:
    """One MOS PCell with a gate bar over its fingers and Metal2 bars on its diffusions.

    Strips 0, 2, 4... are terminal a (bar low), strips 1, 3... terminal b (bar high).
    """

    def __init__(self, cv, kind, w, l, ng, x, y):
        pc = cv.pcell(kind, **fet_params((w, l, ng)))
        self.strips = sorted({round((b.left + b.right) / 2, 4) for b in cv.shapes(pc, "Metal1")})
        polys = sorted(cv.shapes(pc, "GatPoly"), key=lambda b: b.left)
        self.wf = w / ng
        cv.place(pc, x, y)
        xs = [x + s for s in self.strips]
        self.xs = xs
        top = y + self.wf + 0.18
        ext = max(0.05, grid(0.15 - l / 2))
        gl, gr = x + polys[0].left, x + polys[-1].right
        cv.rect("GatPoly", gl - ext, top, gr + ext, top + 0.34)
        centres = [x + (p.left + p.right) / 2 for p in polys]
        for c in centres:
            cv.rect("Cont", c - 0.08, top + 0.09, c + 0.08, top + 0.25)
        left = min(gl, centres[0] - 0.08, (gl + gr) / 2 - 0.2)
        right = max(gr, centres[-1] + 0.08, (gl + gr) / 2 + 0.2)
        self.g = cv.rect("Metal1", left, top + 0.04, right, top + 0.30)
        if self.wf >= 0.9:
            ya, yb = grid(y + self.wf * 0.3), grid(y + self.wf * 0.7)
        else:
            # short fingers: strips run down past the active to their bars
            ya, yb = y - 0.45, y - 0.95
            for i, sx in enumerate(xs):
                cv.rect("Metal1", sx - 0.08, (ya if i % 2 == 0 else yb) - 0.105, sx + 0.08, y + 0.1)
        if ng == 1:
            # one finger: short upright bars, since level ones would nearly meet
            self.a = cv.rect("Metal2", xs[0] - 0.145, ya - 0.25, xs[0] + 0.145, ya + 0.25)
            self.b = cv.rect("Metal2", xs[1] - 0.145, yb - 0.25, xs[1] + 0.145, yb + 0.25)
        else:
            self.a = cv.hwire("Metal2", *span(xs[0::2]), ya, 0.3)
            self.b = cv.hwire("Metal2", *span(xs[1::2]), yb, 0.3)
        for i, sx in enumerate(xs):
            cv.via(sx, ya if i % 2 == 0 else yb, "Metal1", "Metal2")
        self.top = top + 0.34


def fet_params(size):
    w, l, ng = size
    return dict(w=f"{w}u", l=f"{l}u", ng=str(ng))


def span(xs):
    lo, hi = min(xs) - 0.145, max(xs) + 0.145
    if hi - lo < 0.5:
        mid = (lo + hi) / 2
        lo, hi = mid - 0.25, mid + 0.25
    return lo, hi


class Rows:
    """Device rows with Metal2 track bands between them; each terminal drops to its track on Metal3."""

    def __init__(self, cv):
        self.cv = cv
        self.tracks = {}      # (band, net) -> y
        self.spans = {}       # (band, net) -> [x1, x2]
        self.drops = []       # (x, y1, y2, net)

    def band(self, name, y0, nets, pitch=TRACK_PITCH):
        """Tracks bottom up from y0; a tuple of nets shares one track as short stubs."""
        for i, entry in enumerate(nets):
            for net in entry if isinstance(entry, tuple) else [entry] if entry else []:
                self.tracks[(name, net)] = y0 + i * pitch
        return y0 + (len(nets) - 1) * pitch

    def row(self, kind, sizes, y, cx, pattern, nets, below, above):
        """Pieces of one matched group centred on cx, bottoms aligned at y; pattern letters
        index nets and sizes (one size for every letter, or a size per letter)."""
        # a single finger takes its gate drop beside itself, which needs room
        gap = 1.3 if any(ng == 1 for _, _, ng in (sizes.values() if isinstance(sizes, dict) else [sizes])) else 0.62
        boxes = [self.cv.pcell(kind, **fet_params(sizes.get(k) if isinstance(sizes, dict) else sizes)).dbbox()
                 for k in pattern]
        x = cx - (sum(b.width() for b in boxes) + gap * (len(boxes) - 1)) / 2
        left, top = x, y
        for letter, box in zip(pattern, boxes):
            size = sizes[letter] if isinstance(sizes, dict) else sizes
            self.piece(kind, size, grid(x - box.left), y, nets[letter], below, above)
            x += box.width() + gap
            top = max(top, y + size[0] / size[2])
        if kind == "pmos":
            # one implant over the row, since the pieces' own pSD leave slots
            self.cv.rect("pSD", grid(left), y - 0.31, grid(x - gap), top + 0.31)
        return top

    def piece(self, kind, size, x, y, terms, below, above):
        """One device; terms are (net, way) for a, b and g, way 'up', 'down' or 'near'.
        Each terminal drops from the first of its strips that keeps clear of other drops."""
        w, l, ng = size
        f = Fet(self.cv, kind, w, l, ng, x, y)
        gates = f.xs[2:] if len(f.xs) > 2 else [f.xs[-1] + 0.6]
        spots = ((f.xs[0::2], f.a.center().y, "Metal2"), (f.xs[1::2], f.b.center().y, "Metal2"),
                 (gates, f.g.center().y, "Metal1"))
        for (net, way), (xs, sy, layer) in zip(terms, spots):
            bands = [below, above] if way == "down" else [above, below]
            band = next((b for b in bands if (b, net) in self.tracks), None)
            if band is None:
                raise SystemExit(f"layout: no track for {net} near the device at {x:.2f}, {y:.2f}")
            ty = self.tracks[(band, net)]
            sx = next((c for c in xs if self.clear(c, sy, ty, net)), None)
            if sx is None:
                # a drop of the same net close by is joined in drop()
                sx = next((c for c in xs if any(n == net and abs(dx - c) < 0.46 for dx, _, _, n, _ in self.drops)), xs[0])
            if layer == "Metal1" and sx > f.g.right - 0.1:
                self.cv.rect("Metal1", f.g.left, f.g.bottom, sx + 0.2, f.g.top)
            self.drop(sx, sy, layer, band, net)
        return f

    def pad_drop(self, pad, reach, band, net):
        """Drop from a Metal1 pad at the clear x nearest its centre, within reach either side."""
        ty = self.tracks[(band, net)]
        for k in range(int(reach / 0.05) + 1):
            for x in (pad.x - k * 0.05, pad.x + k * 0.05):
                if self.clear(x, pad.y, ty, net):
                    return self.drop(grid(x), pad.y, "Metal1", band, net)
        raise SystemExit(f"layout: no clear drop for {net} from the pad at {pad.x:.2f}, {pad.y:.2f}")

    def clear(self, x, y1, y2, net, keep=0.46):
        """No drop within keep of x over y1 to y2, unless it is the same net on the same x."""
        return all(abs(x - dx) >= max(keep, k) or (n == net and abs(x - dx) < 1e-3)
                   or b < min(y1, y2) - 0.3 or a > max(y1, y2) + 0.3 for dx, a, b, n, k in self.drops)

    def drop(self, x, y, layer, band, net):
        ty = self.tracks[(band, net)]
        # A drop of the same net already landing close by takes this one's via over a short jog.
        twin = next((dx for dx, a, b, n, _ in self.drops if n == net and 1e-3 < abs(dx - x) < 0.46
                     and (abs(a - ty) < 1e-3 or abs(b - ty) < 1e-3)), None)
        if not self.clear(x, y, ty, net) and twin is None:
            raise SystemExit(f"layout: the drop of {net} at {x:.2f} is crowded")
        if abs(y - ty) < 0.6:
            # too close for two via stacks: a Metal2 stub
            self.cv.via(x, y, layer, "Metal2")
            self.cv.vwire("Metal2", x, min(y, ty) - 0.15, max(y, ty) + 0.15, 0.3)
            self.reach(band, net, x)
            self.drops.append((x, min(y, ty), max(y, ty), net, 0.46))
            return
        self.cv.via(x, y, layer, "Metal3")
        self.cv.vwire("Metal3", x, min(y, ty) - 0.1, max(y, ty) + 0.1, 0.2)
        if twin is None:
            self.cv.via(x, ty, "Metal2", "Metal3")
        else:
            self.cv.hwire("Metal3", min(x, twin) - 0.1, max(x, twin) + 0.1, ty, 0.2)
        self.reach(band, net, x)
        self.drops.append((x, min(y, ty), max(y, ty), net, 0.46))

    def reach(self, band, net, x):
        lo, hi = self.spans.get((band, net), (x, x))
        self.spans[(band, net)] = (min(lo, x), max(hi, x))

    def exit(self, band, net, x, hi="Metal4", nx=1):
        """Track end at x with a via stack up to hi; returns the point."""
        ty = self.tracks[(band, net)]
        self.reach(band, net, x)
        self.cv.via(x, ty, "Metal2", hi, nx, 1)
        self.drops.append((x, ty, ty, net, 0.7))
        return db.DPoint(x, ty)

    def free_x(self, start, y1, y2, step, stop):
        """The first x from start towards stop where a Metal3 line from y1 to y2 keeps clear of every drop."""
        for k in range(int(abs((stop - start) / step)) + 1):
            if self.clear(start + k * step, y1, y2, None, 0.7):
                return grid(start + k * step)
        raise SystemExit(f"layout: no free column from {start:.2f} to {stop:.2f}")

    def finish(self):
        stubs = sorted((self.tracks[key], lo, hi, key) for key, (lo, hi) in self.spans.items())
        for (y1, lo1, hi1, k1), (y2, lo2, hi2, k2) in zip(stubs, stubs[1:]):
            if abs(y1 - y2) < 1e-3 and lo2 < hi1 + 0.8:
                raise SystemExit(f"layout: stubs {k1} and {k2} overlap")
        for i, (x1, a1, b1, n1, k1) in enumerate(self.drops):
            for x2, a2, b2, n2, k2 in self.drops[i + 1:]:
                if n1 != n2 and abs(x1 - x2) < max(k1, k2) and a1 < b2 + 0.3 and a2 < b1 + 0.3:
                    raise SystemExit(f"layout: drops of {n1} at {x1:.2f} ({a1:.2f}-{b1:.2f}) and {n2} at {x2:.2f} ({a2:.2f}-{b2:.2f}) collide")
        for key, (lo, hi) in self.spans.items():
            mid = (lo + hi) / 2
            lo, hi = min(lo - 0.2, mid - 0.3), max(hi + 0.2, mid + 0.3)
            self.cv.hwire("Metal2", lo, hi, self.tracks[key], 0.3)


# mirror array
COLUMNS = 19
PITCH_X, PITCH_Y = 4.8, 6.6
TOP_ALIGN = 5.75
GATE_Y = TOP_ALIGN + 0.18 + 0.17
TRACKS = [1.3, 1.85, 2.4, 2.95, 3.5, 4.05, 4.6, 5.15]
TRUNK_PITCH = 1.1
DOWN = {"iloc", "ibias", "l0", "l1", "l2", "l3", "l4", "l5"}


def arrangement():
    """grid[row][column]: a drain net, ("diode", string, unit) or None for a dummy; the outer
    rows hold the ibias legs."""
    inner = DIODE_STRINGS * 3 + sum(n for _, n, _, gate in MIRROR_UNITS if gate == "iloc")
    rows = 2 + 2 * math.ceil((inner + 4) / COLUMNS / 2)
    grid_ = [[None] * COLUMNS for _ in range(rows)]
    middle, r0 = COLUMNS // 2, rows // 2 - 1

    # The diode strings sit point-symmetric about the centre, so every leg around them shares
    # their centroid.
    strings = [(r0, middle - 3), (r0, middle + 1), (r0 + 1, middle - 3), (r0 + 1, middle + 1),
               (r0 - 1, middle - 1), (r0 + 2, middle - 1)][:DIODE_STRINGS]
    for index, (r, c) in enumerate(strings):
        for offset, unit in enumerate("abc"):
            grid_[r][c + offset] = ("diode", index, unit)

    def distance(r, c):
        return ((c - middle) * PITCH_X) ** 2 + ((r - (rows - 1) / 2) * PITCH_Y) ** 2

    quads = sorted(([(r, c), (r, COLUMNS - 1 - c), (rows - 1 - r, c), (rows - 1 - r, COLUMNS - 1 - c)]
                    for r in range(rows // 2) for c in range(middle)), key=lambda q: distance(*q[0]))
    # pairs: the centre column first, then point-symmetric pairs
    pairs = sorted(([(r, middle), (rows - 1 - r, middle)] for r in range(rows // 2)), key=lambda p: distance(*p[0]))
    pairs += sorted(([(r, c), (rows - 1 - r, COLUMNS - 1 - c)] for r in range(rows) for c in range(middle)),
                    key=lambda p: distance(*p[0]))
    singles = sorted(([(r, c)] for r in range(rows) for c in range(COLUMNS)), key=lambda s: distance(*s[0]))

    # Each leg takes whole quads (symmetric about both centre lines), then a symmetric pair,
    # then a single next to the centre.
    for net, count, _, gate in MIRROR_UNITS:
        want = [4] * (count // 4) + [2] * (count % 4 // 2) + [1] * (count % 2)
        for size in want:
            pool = [s for s in {4: quads, 2: pairs, 1: singles}[size]
                    if all(grid_[r][c] is None and (r in (0, rows - 1)) == (gate == "ibias") for r, c in s)]
            # rows that already hold this leg come first, so a row keeps few drain tracks
            slots = min(pool, key=lambda s: (sum(net not in grid_[r] for r, _ in s), pool.index(s)), default=None)
            if slots is None:
                raise SystemExit(f"layout: no room for {net} in the mirror array")
            for r, c in slots:
                grid_[r][c] = net
    return grid_


def mirror_array(cv, ox, oy):
    """The mirror array with its lower left at (ox, oy); returns its width, height and trunk pads."""
    grid_ = arrangement()
    rows = len(grid_)
    sizes = {net: size for net, _, size, _ in MIRROR_UNITS}
    width = (COLUMNS + 2) * PITCH_X + 1.0
    nets = [net for net, _, _, _ in MIRROR_UNITS]
    nets = [net for net in nets if net != "ibias"]
    trunks = nets[::2] + ["iloc", "ibias"] + nets[1::2][::-1]
    centre = ox + width / 2
    trunk_x = {net: grid(centre + (i - (len(trunks) - 1) / 2) * TRUNK_PITCH) for i, net in enumerate(trunks)}

    def column_x(c):
        return ox + 1.0 + (c + 1) * PITCH_X

    low, high = {}, {}
    for r in range(rows):
        yb = oy + 0.35 + r * PITCH_Y

        # substrate tie row with a Metal2 strap
        cv.tap("ptap1", ox + 0.2, yb, grid(width - 0.4), 0.5)
        cv.rect("Metal2", ox + 0.2, yb + 0.05, ox + width - 0.2, yb + 0.45)
        for c in range(-1, COLUMNS + 1):
            cv.via(column_x(c) + 2.2, yb + 0.25, "Metal1", "Metal2", 4, 1)

        drains, active = {}, []
        for c in range(-1, COLUMNS + 1):
            slot = grid_[r][c] if 0 <= c < COLUMNS else None
            x = column_x(c)
            w, l = sizes.get(slot, UNIT) if not isinstance(slot, tuple) else UNIT
            if slot is None:
                w, l = DAC_UNIT
            y = yb + TOP_ALIGN - w
            fet = Fet(cv, "nmos", w, l, 1, x, y)
            drain_x, source_x = fet.xs[0], fet.xs[1]
            if slot is None:
                # dummy: both strips down to the tie row, gate onto the left strip
                for sx in (drain_x, source_x):
                    cv.rect("Metal1", sx - 0.08, yb + 0.2, sx + 0.08, y + 0.1)
                cv.rect("Metal1", drain_x - 0.08, y + w - 0.1, x + 0.5, yb + GATE_Y + 0.13)
                continue
            active.append(fet.g.center().x)
            if isinstance(slot, tuple):
                unit = slot[2]
                if unit == "a":
                    cv.rect("Metal1", drain_x - 0.08, y + w - 0.1, drain_x + 0.08, yb + GATE_Y)
                    cv.rect("Metal1", drain_x - 0.08, fet.g.bottom, fet.g.right, fet.g.top)
                if unit in "ab":
                    next_drain = column_x(c + 1) + (fet.xs[0] - x)
                    cv.rect("Metal1", source_x - 0.08, yb + 2.8, next_drain + 0.08, yb + 3.2)
                else:
                    cv.rect("Metal1", source_x - 0.08, yb + 0.2, source_x + 0.08, y + 0.1)
                continue
            cv.rect("Metal1", source_x - 0.08, yb + 0.2, source_x + 0.08, y + 0.1)
            drains.setdefault(slot, []).append((drain_x, fet.a))

        # Metal2 gate line over the row, down to each active unit's gate bar. It passes over
        # the dummies, whose gates are tied to vss on Metal1.
        gate = "ibias" if r in (0, rows - 1) else "iloc"
        gx = trunk_x[gate]
        cv.hwire("Metal2", min(active + [gx]) - 0.3, max(active + [gx]) + 0.3, yb + GATE_Y, 0.3)
        for gxu in active:
            cv.via(gxu, yb + GATE_Y, "Metal1", "Metal2")
        cv.via(gx, yb + GATE_Y, "Metal2", "Metal4")
        low.setdefault(gate, yb + GATE_Y)
        high[gate] = max(high.get(gate, 0.0), yb + GATE_Y)

        if len(drains) > len(TRACKS):
            raise SystemExit(f"layout: mirror row {r} has {len(drains)} legs, more than its {len(TRACKS)} tracks")
        for track, net in zip(TRACKS, sorted(drains, key=trunks.index)):
            ty = yb + track
            xs = [dx for dx, _ in drains[net]] + [trunk_x[net]]
            cv.hwire("Metal3", min(xs) - 0.145, max(xs) + 0.145, ty, 0.3)
            for dx, bar in drains[net]:
                # Via2 only, since the Fet's own Via1 already reaches the strip.
                cv.via(dx, ty, "Metal2", "Metal3")
                cv.rect("Metal2", dx - 0.145, min(ty - 0.1, bar.bottom), dx + 0.145, max(ty + 0.1, bar.top))
            cv.via(trunk_x[net], ty, "Metal3", "Metal4")
            low.setdefault(net, ty)
            high[net] = max(high.get(net, ty), ty)

    # vss: edge spines and the bottom strap
    top_row = oy + 0.35 + (rows - 1) * PITCH_Y
    for sx in (ox + 0.4, ox + width - 0.4):
        cv.vwire("Metal2", sx, oy + 0.35, top_row + 0.5, 0.4)
        cv.via(sx, oy + 0.6, "Metal2", "Metal3")
    cv.rect("Metal3", ox, oy, ox + width, oy + 1.2)
    for c in range(-1, COLUMNS + 1):
        cv.via(column_x(c) + 2.2, oy + 0.6, "Metal2", "Metal3", 4, 1)

    # trunks up past the top row
    top = top_row + GATE_Y + 0.6
    pads = {}
    for net in trunks:
        x = trunk_x[net]
        if net in DOWN:
            # the gate trunks and the DAC legs run down to the gm reference and switches under the array
            cv.vwire("Metal4", x, oy - 0.5, high[net] + 0.15, 0.3)
            pads[net] = db.DPoint(x, oy - 0.5)
        else:
            cv.vwire("Metal4", x, low[net] - 0.15, top, 0.3)
            pads[net] = db.DPoint(x, top)
    return width, top - oy, pads, db.DPoint(ox + width / 2, oy + 0.6)


def half(size, parts=2):
    w, l, ng = size
    return (w / parts, l, ng // parts)


def short(sizes):
    return any(w / ng < 0.9 for w, _, ng in (sizes.values() if isinstance(sizes, dict) else [sizes]))


def offsets(plan, y):
    """The y of each band's first track and of each row, laid bottom up from y."""
    at = {}
    for i, entry in enumerate(plan):
        if entry[0] == "band":
            at[entry[1]] = y
            gap = 1.4 if i + 1 < len(plan) and plan[i + 1][1] == "pmos" else 1.1
            if i + 1 < len(plan) and short(plan[i + 1][2]):
                # short fingers take their diffusion bars below the active
                gap = 2.1
            y += (len(entry[2]) - 1) * TRACK_PITCH + gap
        else:
            _, kind, sizes, _, _, name = entry
            at[name] = y
            size = max(sizes.values() if isinstance(sizes, dict) else [sizes], key=lambda s: s[0] / s[2])
            y += size[0] / size[2] + 0.52 + (0.6 if kind == "nmos" else 0.9)
    return at


def stack(rows, cx, y, plan):
    at = offsets(plan, y)
    for i, entry in enumerate(plan):
        if entry[0] == "band":
            rows.band(entry[1], at[entry[1]], entry[2])
    for i, entry in enumerate(plan):
        if entry[0] == "row":
            _, kind, sizes, pattern, nets, name = entry
            rows.row(kind, sizes, at[name], cx, pattern, nets, plan[i - 1][1], plan[i + 1][1])
    return at


def ties(cv, rows, band, net, x1, x2):
    """Substrate or well tie under a supply track, strapped to it."""
    ty = rows.tracks[(band, net)]
    cv.tap("ptap1" if net == "vss" else "ntap1", grid(x1), grid(ty - 0.5), grid(x2 - x1), 1.0)
    for k in range(int((x2 - x1 - 1.5) / 2.0) + 1):
        cv.via(grid(x1 + 1.0 + 2.0 * k), ty, "Metal1", "Metal2")
    rows.reach(band, net, x1 + 0.5)
    rows.reach(band, net, x2 - 0.5)


def pair_plan(stage):
    """Bands and rows of one gyrator stage, bottom up.

    Stage y (pair 1) has its tails at the bottom and its output band and loads on top; stage x
    (pair 2) is the same upside down, so the two outputs face away from each other.
    """
    n, out, tail = ("1", "y", "tail1") if stage == "y" else ("2", "x", "tail2")
    g, s = "g" + n, "s" + n
    # pair 2's drains cross onto x
    drain = {"p": "yp", "n": "yn"} if stage == "y" else {"p": "xn", "n": "xp"}
    up, down = ("up", "down") if stage == "y" else ("down", "up")
    pair, tails, loads = {}, {}, {}
    for letter, side in (("A", "p"), ("B", "n")):
        pair[letter] = ((s + side, down), (drain[side], up), (g + side, down))
        tails[letter] = (("vss", down), (s + side, up), (tail, down))
        loads[letter] = (("vdd", up), (out + side, down), ("vbp", up))
    load_sizes, pattern, bias = {"A": half(LOAD_Y), "B": half(LOAD_Y)}, "ABBA", ["vbp"]
    if stage == "x":
        load_sizes = {"A": half(LOAD_X), "B": half(LOAD_X), "C": TREE_LOAD, "D": TREE_LOAD}
        loads["C"] = (("vdd", up), ("xp", down), ("vbt", up))
        loads["D"] = (("vdd", up), ("xn", down), ("vbt", up))
        pattern, bias = "CABBAD", ["vbp", "vbt"]
    pair_row = ("row", "nmos", half(PAIR), "ABBA", pair, "pair")
    tail_row = ("row", "nmos", half(TAIL), "ABBA", tails, "tail")
    load_row = ("row", "pmos", load_sizes, pattern, loads, "load")
    # the gate tracks keep a spare pitch from the sources
    gate_band = ("band", "G" + n, [g + "p", None, s + "p", s + "n", None, g + "n"])
    if stage == "y":
        return [("band", "T" + n, [tail, "vss"]), tail_row, gate_band, pair_row,
                ("band", "O" + n, [out + "p", None, None, out + "n"]), load_row, ("band", "V" + n, bias + ["vdd"])]
    # the loads' bias shares the supply's band, so no bias line runs along x or y
    return [("band", "V" + n, ["vdd"] + bias), load_row, ("band", "O" + n, [out + "p", None, None, out + "n"]), pair_row,
            gate_band, tail_row, ("band", "T" + n, [tail, "vss"])]


def P(x, y):
    return db.DPoint(grid(x), grid(y))


SIDE_INNER = 17.5     # side resistors start this far from a stage's centre line
CAP_GAP = 4.0         # half the gap between a stage's two coupling caps


def stage(cv, rows, cx, y, which):
    """One gyrator stage: its rows, coupling caps above them, gate drops, bias and sense
    resistors and feed-forward caps. Returns the points the core's wiring joins."""
    n, out, tail = ("1", "y", "tail1") if which == "y" else ("2", "x", "tail2")
    g, plan = "g" + n, pair_plan(which)
    at = stack(rows, cx, y, plan)
    track = {net: y for (name, net), y in rows.tracks.items() if name in ("G" + n, "O" + n, "T" + n)}
    pins = {}

    # supply ties under the supply tracks, and the loads' well
    half_width = SIDE_INNER - 1.0
    ties(cv, rows, "T" + n, "vss", cx - 9.0, cx + 9.0)
    ties(cv, rows, "V" + n, "vdd", cx - half_width, cx + half_width)
    vdd_y = rows.tracks[("V" + n, "vdd")]
    load_y = at["load"]
    load_sizes = [e for e in plan if e[-1] == "load"][0][2]
    load_h = max(w / ng for w, _, ng in load_sizes.values())
    cv.rect("NWell", cx - half_width - 0.3, min(vdd_y - 0.8, load_y - 0.6), cx + half_width + 0.3,
            max(vdd_y + 0.8, load_y + load_h + 0.9))

    # degeneration, split into four quarters in parallel, two stacked at each end of the tail row
    tail_y = at["tail"]
    quarter = DEGEN[0] / 4
    for sign in (-1, 1):
        for k in range(2):
            first, last = cv.res(DEGEN[1], cx + sign * 9.6 - quarter / 2, tail_y + 0.6 + 2.4 * k, 1, w=quarter)
            rows.pad_drop(first, quarter / 2 - 0.3, "G" + n, "s" + n + "p")
            rows.pad_drop(last, quarter / 2 - 0.3, "G" + n, "s" + n + "n")

    # coupling caps over the pair and tails, gate node on the top plate
    if which == "y":
        bottom = rows.tracks[("T1", tail)] - 1.6
    else:
        bottom = rows.tracks[("T2", "vss")] + 1.6 - COUPLING
    caps = {"p": cv.mim(COUPLING, cx - CAP_GAP - COUPLING, bottom), "n": cv.mim(COUPLING, cx + CAP_GAP, bottom)}
    for side, sign in (("p", -1), ("n", 1)):
        gy = track[g + side]
        gx = rows.free_x(cx + sign * 1.7, gy, gy, sign * 0.1, cx + sign * (CAP_GAP - 1.2))
        rows.exit("G" + n, g + side, gx, "Metal2")
        cv.top_tab(caps[side], P(gx, gy), "Metal2")
    pins["caps"] = caps

    # side resistors, p side left and n side right: gate bias inside, sense outside
    for side, sign in (("p", -1), ("n", 1)):
        inner = cx + sign * SIDE_INNER
        bias_w = 5 * 0.9 + 0.5
        x_bias = inner if sign > 0 else inner - bias_w + 0.5
        x_bias = x_bias + 0.2 if sign > 0 else x_bias - 0.2
        if which == "y":
            first, last = cv.res(GATE_BIAS, x_bias, track[g + "n"] + 0.9, 6)
        else:
            first, last = cv.res(GATE_BIAS, x_bias, track[g + "p"] - 0.9, 6, flip=True)
        gate_pad, vg_pad = (last, first) if sign < 0 else (first, last)
        rows.drop(gate_pad.x, gate_pad.y, "Metal1", "G" + n, g + side)
        pins["vg_" + side] = vg_pad

        sense_w = (SENSE_SEGMENTS - 1) * 0.9 + 0.5
        x_sense = inner + sign * (bias_w + 1.4) if sign > 0 else inner - bias_w - 1.4 - sense_w + 0.5
        if which == "y":
            first, last = cv.res(SENSE, x_sense, track[tail] + 0.9, SENSE_SEGMENTS)
            rows.drop(first.x, first.y, "Metal1", "T1", tail)
            rows.drop(last.x, last.y, "Metal1", "O1", out + side)
        else:
            first, last = cv.res(SENSE, x_sense, track[out + "n"] + 0.9, SENSE_SEGMENTS)
            rows.drop(first.x, first.y, "Metal1", "O2", out + side)
            rows.drop(last.x, last.y, "Metal1", "T2", tail)
        pins["sense_" + side] = (first, last, x_sense, x_sense + sense_w - 0.5)

    # feed-forward caps over the sense resistors, beyond the output band
    for side in ("p", "n"):
        first, last, left, right = pins["sense_" + side]
        x = grid((left + right) / 2 - FEED_FORWARD / 2)
        if which == "y":
            mim = cv.mim(FEED_FORWARD, x, track[out + "n"] + 2.75)
            by, tail_pad = mim.top + 1.8, first
        else:
            mim = cv.mim(FEED_FORWARD, x, track[out + "p"] - 2.75 - FEED_FORWARD)
            by, tail_pad = mim.bottom - 1.8, last
        tx = grid(mim.center().x)
        rows.exit("O" + n, out + side, tx, "Metal2")
        cv.top_tab(mim, P(tx, track[out + side]), "Metal2")
        cv.bottom_tab(mim, P(tx, by), "Metal3")
        cv.wire("Metal3", P(tx, by), P(tail_pad.x, by), 0.62)
        cv.wire("Metal3", P(tail_pad.x, by), tail_pad)
        cv.via(tail_pad.x, tail_pad.y, "Metal1", "Metal3")
    pins["at"] = at
    pins["track"] = track
    return pins


def gyrator(cv, rows, cx_y, cx_x, y):
    """Stage x in the right column from y up, stage y in the left column above x's bars;
    returns both stages' pins, the bars' landings and their heights."""
    px = stage(cv, rows, cx_x, y, "x")
    h2 = rows.tracks[("O2", "xp")]
    plan = pair_plan("y")
    rel = offsets(plan, 0.0)
    base = max(rows.tracks[("O2", "xn")] + 3.8, rows.tracks[("T2", "vss")] + 3.5 - rel["O1"])
    py = stage(cv, rows, cx_y, grid(base), "y")
    h1 = rows.tracks[("O1", "yp")]

    # Every x and y landing is collected, and each bar is drawn once from its first to its last.
    lands = {"xp": [], "xn": [], "yp": [], "yn": []}
    levels = {net: rows.tracks[("O2" if net[0] == "x" else "O1", net)] for net in ("xp", "xn", "yp", "yn")}
    for side, sign in (("p", -1), ("n", 1)):
        net = "x" + side
        lands[net].append(cv.bottom_tab(py["caps"][side], P(cx_y + sign * (CAP_GAP + 1.0), levels[net]), "Metal4"))
        lands[net].append(rows.exit("O2", net, grid(cx_x - SIDE_INNER + 0.4)))
        net = "y" + side
        lands[net].append(cv.bottom_tab(px["caps"][side], P(cx_x + sign * (CAP_GAP + 1.0), levels[net]), "Metal4"))
        lands[net].append(rows.exit("O1", net, grid(cx_y + SIDE_INNER - 0.4)))
    return px, py, lands, levels


def rise(cv, p, y, top="Metal4"):
    """Metal3 from a track end at p up or down to y, then a via to top."""
    cv.via(p.x, p.y, "Metal2", "Metal3")
    cv.wire("Metal3", p, P(p.x, y))
    cv.via(p.x, y, "Metal3", top)
    return P(p.x, y)


def negx(cv, rows, cx, top):
    """The x negative conductance under the x bars, its band's last track at top; returns its pins."""
    pair = {"A": (("ntail", "down"), ("xp", "up"), ("gp", "up")), "B": (("ntail", "down"), ("xn", "up"), ("gn", "up"))}
    plan = [("band", "N0", ["vg", "ntail", "vss"]), ("row", "nmos", NEGX_PAIR, "AB", pair, "negx"),
            ("band", "N1", ["gp", "gn", "xp", "xn"])]
    base = grid(top - offsets(plan, 0.0)["N1"] - 3 * TRACK_PITCH)
    at = stack(rows, cx, base, plan)
    ties(cv, rows, "N0", "vss", cx - 2.0, cx + 2.0)
    track = {net: rows.tracks[("N1", net)] for net in ("gp", "gn", "xp", "xn")}
    pins = {"ntail": rows.tracks[("N0", "ntail")]}

    # coupling caps over the pair, gates on the top plates
    gap = 4.2
    caps = {"p": cv.mim(NEGX_CAP, cx - gap - NEGX_CAP, top + 0.2 - NEGX_CAP),
            "n": cv.mim(NEGX_CAP, cx + gap, top + 0.2 - NEGX_CAP)}
    for side, sign in (("p", -1), ("n", 1)):
        gy = track["g" + side]
        gx = rows.free_x(cx + sign * 2.6, gy, gy, sign * 0.1, cx + sign * (gap - 1.2))
        rows.exit("N1", "g" + side, gx, "Metal2")
        cv.top_tab(caps[side], P(gx, gy), "Metal2")

    # bias resistors beside the pair, gate ends up
    segments = 9
    width = (segments - 1) * 0.9 + 0.5
    length = grid(NEGX_BIAS / segments)
    y_res = grid(track["gp"] - 0.9 - length)
    first, last = cv.res(NEGX_BIAS, cx - 3.6 - width, y_res, segments)
    rows.pad_drop(last, 0.0, "N1", "gp")
    rows.pad_drop(first, 0.2, "N0", "vg")
    # the n side keeps its vg end inside too, clear of the mirror trunks below
    first, last = cv.res(NEGX_BIAS, cx + 3.6 + 0.5, y_res, segments)
    rows.pad_drop(last, 0.0, "N1", "gn")
    rows.pad_drop(first, 0.2, "N0", "vg")
    pins["caps"] = caps
    pins["track"] = track
    return pins


def bias(cv, rows, x, y):
    """Gate level, load references and the negr's replica: the NMOS and the small PMOS side by
    side, the wide PMOS above them, the block centred on x. Returns the block's top."""
    def group(devices, up, down):
        letters = "ABCDEFGHIJKLMNOP"[:len(devices)]
        sizes = {k: size for k, (_, size, _) in zip(letters, devices)}
        terms = {k: ((src, down), (drain, up), (gate, up)) for k, (_, _, (drain, gate, src)) in zip(letters, devices)}
        return letters, sizes, terms

    small = [d for d in BIAS_PMOS if d[1][0] <= 4]
    wide = [d for d in BIAS_PMOS if d[1][0] > 4]
    n_letters, n_sizes, n_terms = group(BIAS_NMOS, "up", "down")
    s_letters, s_sizes, s_terms = group(small, "down", "up")
    w_letters, w_sizes, w_terms = group(wide, "down", "up")
    plan = [("band", "B0", ["rg", "rr", "vss"]),
            ("row", "nmos", n_sizes, n_letters, n_terms, "nmos"),
            ("band", "B1", [None, None, None, "vss", "k", "k2", "vg", "vbn", "vbp", "vbt"]),
            ("row", "pmos", s_sizes, s_letters, s_terms, "small"),
            ("band", "B2", ["vdd", "vgb", "vg", "rvbp", "vbn"]),
            ("row", "pmos", w_sizes, w_letters, w_terms, "wide"),
            ("band", "B3", ["vdd"])]
    at = offsets(plan, y)
    for entry in plan:
        if entry[0] == "band":
            rows.band(entry[1], at[entry[1]], entry[2])
    x_n, x_s = x - 12.0, x + 6.0
    rows.row("nmos", n_sizes, at["nmos"], x_n, n_letters, n_terms, "B0", "B1")
    rows.row("pmos", s_sizes, at["small"], x_s, s_letters, s_terms, "B1", "B2")
    # The four wide PMOS share one row, which reaches right over the empty corner above the
    # negr, so the block ends one row lower.
    wide_w = sum(cv.pcell("pmos", **fet_params(size)).dbbox().width() + 0.62 for size in w_sizes.values()) - 0.62
    x_w = WIDE_LEFT + wide_w / 2
    rows.row("pmos", w_sizes, at["wide"], x_w, w_letters, w_terms, "B2", "B3")
    top = rows.tracks[("B3", "vdd")]
    ties(cv, rows, "B2", "vdd", x - 12.0, x + 12.0)
    ties(cv, rows, "B3", "vdd", WIDE_LEFT, WIDE_LEFT + wide_w)
    ties(cv, rows, "B0", "vss", x_n - 4.0, x_n + 4.0)
    cv.rect("NWell", x - 20.0, at["small"] - 1.0, x + 20.0, at["wide"] - 1.0)
    cv.rect("NWell", WIDE_LEFT - 1.0, at["wide"] - 1.0, WIDE_LEFT + wide_w + 1.0, top + 0.8)

    # XCk right of the small PMOS, top plate on k below it and bottom plate on vdd above
    k_y, vdd_y = rows.tracks[("B1", "k")], rows.tracks[("B2", "vdd")]
    mim = cv.mim(START_CAP, x + 19.5, k_y + 2.0)
    xc = grid(mim.center().x)
    rows.exit("B1", "k", xc, "Metal2")
    cv.top_tab(mim, P(xc, k_y), "Metal2")
    rows.exit("B2", "vdd", xc, "Metal2")
    cv.bottom_tab(mim, P(xc, vdd_y), "Metal2")

    # resistors right of the NMOS row, folded short to stay under the middle band
    rx = x_n + 5.5
    room = rows.tracks[("B1", "vss")] - rows.tracks[("B0", "vss")] - 2.9
    for name, length, (a, b) in BIAS_RES:
        segments = math.ceil(length / room)
        segments += segments % 2 == 0
        first, last = cv.res(length, rx, rows.tracks[("B0", "vss")] + 1.2, segments)
        rows.pad_drop(first, 0.1, "B0", a)
        rows.pad_drop(last, 0.1, "B0", b)
        rx += (segments - 1) * 0.9 + 0.5 + 1.2

    # vss, vdd, vg and vbn each join their bands at the block's left end, left of stage y's vg line
    for net, bands in (("vss", ("B0", "B1")), ("vdd", ("B2", "B3")), ("vg", ("B1", "B2")), ("vbn", ("B1", "B2"))):
        ys = [rows.tracks[(band, net)] for band in bands]
        xj = rows.free_x(WIDE_LEFT - 1.5, min(ys), max(ys), 0.1, x - 5.0)
        points = [rows.exit(band, net, xj, "Metal3") for band in bands]
        cv.wire("Metal3", points[0], points[-1])
        rows.drops.append((xj, min(ys), max(ys), net, 0.5))
    return top


WIDE_LEFT = 8.5        # left end of the bias block's wide PMOS row, clear of the left lanes
RF_WIDTH = 3.08        # rfnmos cell with its guard ring
RING = 0.32            # guard ring band
GATE_RING_Y = 0.86     # centre of the gate ring's lower edge
FIRST_PAD_Y = 1.30     # lowest diffusion pad


def varactor_cells(cv, xc, y0):
    """The rfnmos cells of the bank, yn left of xc and yp right, with their abutted rings filled;
    returns the cells' centres and heights by group."""
    finger, length = VARACTOR_FINGER
    cells, heights = {}, []
    for k, name in enumerate(("b0", "tune", "b1")):
        fingers = VARACTOR_FINGERS[name]
        pc = cv.pcell("rfnmos", w=f"{finger * fingers:.1f}u", l=f"{length}u", ng=str(fingers))
        heights.append(pc.dbbox().height())
        cv.place(pc, xc - RF_WIDTH * (k + 1), y0)
        cv.place(pc, xc + RF_WIDTH * (k + 1), y0, flipx=True)
        cells[name] = (xc - RF_WIDTH * (k + 0.5), xc + RF_WIDTH * (k + 0.5))

    # Abutted guard rings leave a 0.06 um slot in Activ and Metal1, which is filled.
    joints = [(0, heights[0])] + [(side * k, min(heights[k - 1], heights[k])) for k in (1, 2) for side in (-1, 1)]
    for k, h in joints:
        xe = xc + RF_WIDTH * k
        for layer in ("Activ", "Metal1"):
            cv.rect(layer, xe - RING - 0.03, y0 + 0.03, xe + RING + 0.03, y0 + h - 0.03)
    return cells, heights


def rings(path):
    """The varactor cells alone, for the extraction that takes their ring capacitance apart."""
    cv = Canvas("varactor_rings")
    cells, heights = varactor_cells(cv, 0.0, 0.0)
    for side, net in ((0, "yn"), (1, "yp")):
        for name in cells:
            cv.label("Metal1", cells[name][side], GATE_RING_Y, net)
        for name in cells:
            cv.label("Metal1", cells[name][side], FIRST_PAD_Y + 0.1, f"c{name}")
    cv.label("Metal1", 0.0, RING / 2, "vss")
    cv.ly.write(path)


def varbank(cv, xc, y0, bars):
    """Varactors with their gate rings on the y bars below, yn cells left of xc and yp cells
    mirrored right; returns the port points and the x of each yp gate drop."""
    groups = [("b0", VARACTOR_FINGERS["b0"]), ("tune", VARACTOR_FINGERS["tune"]), ("b1", VARACTOR_FINGERS["b1"])]
    cells, heights = varactor_cells(cv, xc, y0)
    top = y0 + max(heights)

    # gate rings straight down to the bars, yn cells left and yp cells right
    for side, net in ((0, "yn"), (1, "yp")):
        for name, _ in groups:
            x = cells[name][side]
            cv.via(x, y0 + GATE_RING_Y, "Metal1", "Metal3")
            cv.wire("Metal3", P(x, y0 + GATE_RING_Y), P(x, bars[net]))
            cv.via(x, bars[net], "Metal3", "Metal4")

    # feed resistors above the bank, one block of pSD and EXTBlock over the three
    segments = 7
    band = 0.9 * (3 * segments - 1) + 0.5
    y_res = top + 0.31 + 0.61 + 0.05 + 1.2
    x_res = xc - band / 2
    feeds = {}
    for k, name in enumerate(["b0", "b1", "tune"]):
        feeds[name] = cv.res(VARACTOR_FEED, x_res + 0.9 * segments * k, y_res, segments)
    body = grid(VARACTOR_FEED / segments)
    cv.rect("pSD", x_res - 0.18, y_res - 0.61, x_res + band + 0.18, y_res + body + 0.61)
    cv.rect("EXTBlock", x_res - 0.2, y_res - 0.61, x_res + band + 0.2, y_res + body + 0.61)

    # control nodes: diffusion pads up to one Metal3 track a group, a Metal2 link from the feed
    for k, name in enumerate(["b1", "tune", "b0"]):
        yt = top + 0.37 + 0.55 * k
        first, _ = feeds[name]
        for x in cells[name]:
            cv.vwire("Metal2", x, y0 + FIRST_PAD_Y, yt + 0.15, 0.3)
            cv.via(x, yt, "Metal2", "Metal3")
        cv.via(first.x, first.y, "Metal1", "Metal2")
        cv.vwire("Metal2", first.x, min(first.y, yt) - 0.15, max(first.y, yt) + 0.15, 0.3)
        cv.via(first.x, yt, "Metal2", "Metal3")
        xs = [*cells[name], first.x]
        cv.hwire("Metal3", min(xs) - 0.15, max(xs) + 0.15, yt, 0.3)

    ports = {"drops": [cells[name][1] for name, _ in groups]}
    for name, port in (("b0", "b0"), ("b1", "b1"), ("tune", "vtune")):
        last = feeds[name][1]
        cv.via(last.x, last.y, "Metal1", "Metal3")
        cv.rect("Metal3", last.x - 0.15, last.y - 0.3, last.x + 0.15, last.y + 0.3)
        cv.label("Metal3", last.x, last.y, port)

    # vss from the guard ring's lower edge between the two b0 cells
    cv.via(xc, y0 + RING / 2, "Metal1", "Metal3")
    ports["vss"] = P(xc, y0 + RING / 2)
    ports["top"] = y_res + body + 0.61
    return ports


def negr(cv, rows, cx, y, bars, landing):
    """The negative resistance above the y bars: gate caps over the pair, drain caps over the
    loads. landing gives the x where each drain cap's top plate comes down. Returns its pins."""
    pair = {"A": (("ntl", "down"), ("dp", "up"), ("gp", "up")), "B": (("ntl", "down"), ("dn", "up"), ("gn", "up"))}
    loads = {"A": (("vdd", "up"), ("dp", "down"), ("lg", "down")), "B": (("vdd", "up"), ("dn", "down"), ("lg", "down"))}
    plan = [("band", "R1", ["vbn", "ntl", "vss"]),
            ("row", "nmos", half(NEGR_PAIR), "ABBA", pair, "pair"),
            ("band", "R2", ["gp", "gn", "dp", "dn", "lg"]),
            ("row", "pmos", half(NEGR_LOAD), "ABBA", loads, "load"),
            ("band", "R3", ["vdd"])]
    at = stack(rows, cx, y, plan)
    track = {(name, net): y for (name, net), y in rows.tracks.items() if name in ("R1", "R2", "R3")}
    ties(cv, rows, "R1", "vss", cx - 3.0, cx + 3.0)
    ties(cv, rows, "R3", "vdd", cx - 7.5, cx + 7.5)
    pair_w = 4 * cv.pcell("nmos", **fet_params(half(NEGR_PAIR))).dbbox().width() + 3 * 0.62
    load_w = max(4 * cv.pcell("pmos", **fet_params(half(NEGR_LOAD))).dbbox().width() + 3 * 0.62, 15.0)
    cv.rect("NWell", cx - load_w / 2 - 0.6, at["load"] - 0.9, cx + load_w / 2 + 0.6, track[("R3", "vdd")] + 0.8)

    # gate bias beside the pair, to vbn below
    for sign, net in ((-1, "gp"), (1, "gn")):
        x = cx + sign * (pair_w / 2 + 1.0) - (3.2 if sign < 0 else 0.0)
        first, last = cv.res(NEGR_GATE_BIAS, x, at["pair"] + 0.6, 4)
        rows.pad_drop(first, 0.1, "R2", net)
        rows.pad_drop(last, 0.1, "R1", "vbn")

    # drain sense beside the loads, both ends down to the drains and lg
    for sign, net in ((-1, "dp"), (1, "dn")):
        x = cx + sign * (load_w / 2 + 1.0) - (5.0 if sign < 0 else 0.0)
        first, last = cv.res(NEGR_SENSE, x, at["load"] + 0.6, 6)
        rows.pad_drop(first, 0.1, "R2", net if sign < 0 else "lg")
        rows.pad_drop(last, 0.1, "R2", "lg" if sign < 0 else net)

    # gate caps over the pair, gates on the top plates, bottom plates down to the opposite y bar
    gap = 6.0
    gate_y = [track[("R2", "gp")], track[("R2", "gn")]]
    ck_y = grid(max(bars["yn"] + 1.6, max(gate_y) + 1.0 - NEGR_GATE_CAP))
    ck = {"p": cv.mim(NEGR_GATE_CAP, cx - gap - NEGR_GATE_CAP, ck_y), "n": cv.mim(NEGR_GATE_CAP, cx + gap, ck_y)}
    for side, sign, other in (("p", -1, "yn"), ("n", 1, "yp")):
        gy = track[("R2", "g" + side)]
        gx = rows.free_x(cx + sign * 1.7, gy, gy, sign * 0.1, cx + sign * (gap - 1.2))
        rows.exit("R2", "g" + side, gx, "Metal2")
        cv.top_tab(ck[side], P(gx, gy), "Metal2")
        cv.bottom_tab(ck[side], P(cx + sign * (gap + 1.0), bars[other]), "Metal4")

    # drain caps over the loads, drains on the bottom plates, y on the top plates
    cc_y = ck_y + NEGR_GATE_CAP + 1.9
    cc = {"p": cv.mim(NEGR_DRAIN_CAP, cx - 1.0 - NEGR_DRAIN_CAP, cc_y), "n": cv.mim(NEGR_DRAIN_CAP, cx + 1.0, cc_y)}
    for side, sign in (("p", -1), ("n", 1)):
        dy = track[("R2", "d" + side)]
        dx = rows.free_x(cx + sign * 2.8, dy, dy, sign * 0.05, cx + sign * (gap - 1.4))
        rows.exit("R2", "d" + side, dx, "Metal2")
        cv.bottom_tab(cc[side], P(dx, dy), "Metal2")
        # The top plate comes down beside the gate caps and lands over the varactors' or the bar's
        # own Metal3, clear of the coupling caps' top plates below.
        x = landing[side]
        y_land = bars["yn"] + 1.25
        cv.top_tab(cc[side], P(x, y_land), "Metal3", P(x, cc_y + 1.0))
        cv.wire("Metal3", P(x, y_land), P(x, bars["y" + side]))
        cv.via(x, bars["y" + side], "Metal3", "Metal4")
        rows.drops.append((x, bars["y" + side], y_land, "y" + side, 0.9))
    return {"track": track, "top": cc_y + NEGR_DRAIN_CAP + 0.6}


def gm_ref(cv, rows, x, top):
    """The gm reference and the negr's tail switches under the mirror array, the block centred
    on x with its top band's last track at top."""
    letters = "ABCDEFGHIJKLMNOP"

    def group(devices):
        keys = letters[:len(devices)]
        return keys, {k: d[1] for k, d in zip(keys, devices)}, {k: d[2] for k, d in zip(keys, devices)}

    # PMOS: the loose devices, then the mirror in common centroid (A XP1, B XP2, C the outputs)
    p_keys, p_sizes, p_nets = group(GM_PMOS)
    p_terms = {k: ((src, "down"), (drain, "up"), (gate, "up")) for k, (drain, gate, src) in p_nets.items()}
    p_terms = {k: ((("floor", "down") if t[0][0] == "floor" else t[0]), t[1], t[2]) for k, t in p_terms.items()}
    mirror = {"A": (("vdd", "down"), ("ngate", "up"), ("pgate", "up")),
              "B": (("vdd", "down"), ("pgate", "up"), ("pgate", "up")),
              "C": (("vdd", "down"), ("iloc", "up"), ("pgate", "up"))}
    # NMOS: the loop units with XN1 in the middle, then the loose devices, XNpush and the switches
    loop = {"A": (("vss", "down"), ("ngate", "up"), ("ngate", "up")),
            "B": (("rtop", "down"), ("pgate", "up"), ("ngate", "up"))}
    n_keys, n_sizes, n_nets = group(GM_NMOS)
    kick_keys, kick_sizes, kick_nets = group(GM_KICK)
    kick_terms = {k: ((src, "down"), (drain, "up"), (gate, "up")) for k, (drain, gate, src) in kick_nets.items()}
    n_terms = {k: ((src, "down"), (drain, "up"), (gate, "up")) for k, (drain, gate, src) in n_nets.items()}
    # XNpush and the switches right of the trunks, the rest left of them
    k_keys = "PABCDEF"
    k_sizes = {"P": GM_PUSH, **dict(zip(k_keys[1:], NEGR_SWITCHES))}
    k_terms = {k_keys[i + 1]: ((f"l{i}", "up"), ("ntl", "up"), (f"q{i}", "down")) for i in range(6)}
    k_terms["P"] = (("pgate", "down"), ("vdd", "down"), ("ceiling", "up"))
    plan = [("band", "H0", ["vdd", "floor"]),
            ("row", "pmos", p_sizes, p_keys, p_terms, "loose"),
            ("band", "H1", ["ceiling", "floor", ("level", "sense"), "pgate", ("ngate", "kick"), "vss", "vdd"]),
            ("row", "pmos", half(GM_MIRROR), "CABCCBAC", mirror, "mirror"),
            ("band", "H2", ["ngate", "pgate", "iloc", "rtop", "vss"]),
            ("row", "nmos", {"A": (GM_LOOP[0], GM_LOOP[1], 1), "B": (GM_LOOP[0] * 4, GM_LOOP[1], 4)}, "BAB", loop, "loop"),
            ("band", "H3", ["ngate", "pgate", "vss", "vdd", tuple(f"q{i}" for i in range(6)), "rtop"]),
            ("row", "nmos", dict(enumerate([*n_sizes.values(), *k_sizes.values(), *kick_sizes.values()])), n_keys,
             n_terms, "loose_n"),
            ("band", "H4", [("vss", "tap"), "ceiling", "floor", "level", ("ntl", "sense"), "kick"]
             + [f"l{i}" for i in range(6)] + ["ibias", "iloc"])]
    at = offsets(plan, 0.0)
    shift = top - at["H4"] - (len(plan[-1][2]) - 1) * TRACK_PITCH
    at = {k: v + shift for k, v in at.items()}
    for entry in plan:
        if entry[0] == "band":
            rows.band(entry[1], at[entry[1]], entry[2])
    for i, entry in enumerate(plan):
        if entry[0] == "row" and entry[-1] != "loose_n":
            _, kind, sizes, pattern, nets, name = entry
            rows.row(kind, sizes, at[name], x, pattern, nets, plan[i - 1][1], plan[i + 1][1])
    width_n = sum(cv.pcell("nmos", **fet_params(n_sizes[k])).dbbox().width() + 1.3 for k in n_keys)
    x_n = x - 50.0 + width_n / 2
    rows.row("nmos", n_sizes, at["loose_n"], x_n, n_keys, n_terms, "H3", "H4")
    width_k = sum(cv.pcell("nmos", **fet_params(size)).dbbox().width() + 1.3 for size in k_sizes.values())
    x_k = x + KICK_RIGHT - width_k / 2
    rows.row("nmos", k_sizes, at["loose_n"], x_k, k_keys, k_terms, "H3", "H4")
    # the start-up kick between the trunks and the switches, where no trunk meets its drops
    width_kick = sum(cv.pcell("nmos", **fet_params(size)).dbbox().width() + 1.3 for size in kick_sizes.values())
    rows.row("nmos", kick_sizes, at["loose_n"], x + KICK_LEFT + width_kick / 2, kick_keys, kick_terms, "H3", "H4")
    for i in range(6):
        lo, hi = rows.spans[("H3", f"q{i}")]
        cv.label("Metal2", grid((lo + hi) / 2), rows.tracks[("H3", f"q{i}")], f"q{i}")

    # the loop resistor between the two NMOS rows' groups, ends to the band below it
    segments = 19
    first, last = cv.res(GM_RES, x_n + width_n / 2 + 1.0, rows.tracks[("H3", "rtop")] + 1.0, segments)
    rows.pad_drop(first, 0.1, "H3", "rtop")
    rows.pad_drop(last, 0.1, "H4", "vss")

    # ties and the well
    ties(cv, rows, "H0", "vdd", x - 40.0, x + 40.0)
    ties(cv, rows, "H2", "vss", x - 40.0, x + 40.0)
    ties(cv, rows, "H3", "vss", x - 48.0, x - 40.0)
    # under the negr's tail switches, the right end of the block, whose N+Activ lies over 20 um
    # from the ties above and to the left without it (LU.b asks 20 um from each part)
    ties(cv, rows, "H3", "vss", x + 50.0, x + 64.0)
    cv.rect("NWell", x - 52.0, rows.tracks[("H0", "vdd")] - 0.8, x + 52.0, at["mirror"] + GM_MIRROR[0] / GM_MIRROR[2] + 0.9)

    # each net joins its bands on one Metal3 line where no drop is
    joins = {"floor": ["H0", "H1", "H4"], "ceiling": ["H1", "H4"], "level": ["H1", "H4"],
             "pgate": ["H1", "H2", "H3"], "ngate": ["H1", "H2", "H3"], "iloc": ["H2", "H4"], "rtop": ["H2", "H3"]}
    joins.update({"sense": ["H1", "H4"], "kick": ["H1", "H4"]})
    for net, bands in joins.items():
        ys = [rows.tracks[(band, net)] for band in bands]
        # the kick's nets join at the left end, next to its PMOS
        if net in ("sense", "kick"):
            xj = rows.free_x(x - 50.5, min(ys), max(ys), 0.1, x)
        else:
            xj = rows.free_x(x + 49.0, min(ys), max(ys), -0.1, x - 49.0)
        points = [rows.exit(band, net, xj, "Metal3") for band in bands]
        cv.wire("Metal3", points[0], points[-1])
        rows.drops.append((xj, min(ys), max(ys), net, 0.5))
    return at


def pack(spans):
    """Nets whose spans do not overlap share a track; returns the band's entries bottom up."""
    tracks = []
    for net, (lo, hi) in sorted(spans.items(), key=lambda kv: kv[1][0]):
        for track in tracks:
            if all(hi + 1.0 < a or lo > b + 1.0 for _, (a, b) in track):
                track.append((net, (lo, hi)))
                break
        else:
            tracks.append([(net, (lo, hi))])
    return [tuple(net for net, _ in track) for track in tracks]


LEFT_LANES = ["vss", "vdd", "vbp", "vbt", "vgb", "rvbp", "k", "vbn"]
RIGHT_LANES = ["tail2", "ntl", "vdd_r", "vss_r", "vbn", "lg"]


def build():
    cv = Canvas()
    rows = Rows(cv)
    cx_y, cx_x = 34.0, 87.5
    cx_n = cx_x + 9.0
    cx_nx = cx_y + 10.0
    left = {net: 0.6 + 0.8 * i for i, net in enumerate(LEFT_LANES)}
    right = {net: cx_n + NEGR_DRAIN_CAP + 2.7 + 0.75 * i for i, net in enumerate(RIGHT_LANES)}
    array_x = 2.2
    array_w, array_h, pads, _ = mirror_array(cv, array_x, 0.0)
    array_w += array_x

    # the gm reference and the tail switches under the array, fed by its trunks
    gm_ref(cv, rows, array_x + (array_w - array_x) / 2, -1.2)
    for net in sorted(DOWN):
        end = rows.exit("H4", net, pads[net].x)
        cv.vwire("Metal4", end.x, end.y - 0.15, pads[net].y, 0.3)

    # risers out of the channel, by net: x positions known from the floorplan
    bias_w = 5 * 0.9 + 0.5
    vg_x = {side: cx + sign * (SIDE_INNER + bias_w - 0.25 + 0.2) for cx in (cx_x,) for side, sign in (("p", -1), ("n", 1))}
    ntl_x = right["ntl"]
    ends = {
        "vss": [left["vss"], array_x + 0.4, right["vss_r"], cx_nx + 2.2, cx_y - 8.0],
        "vdd": [left["vdd"], cx_x - 12.1, right["vdd_r"]],
        "vbp": [left["vbp"], pads["vbp"].x, cx_x - 12.9],
        "vbt": [left["vbt"], pads["vbt"].x, cx_x + 12.9],
        "vgb": [left["vgb"], pads["vgb"].x], "rvbp": [left["rvbp"], pads["rvbp"].x], "k": [left["k"], pads["k"].x],
        "vg": [cx_y - 18.45, vg_x["p"], vg_x["n"], cx_nx],
        "tail1": [pads["tail1"].x, 7.2], "tail2": [pads["tail2"].x, right["tail2"]],
        "ntail": [pads["ntail"].x, cx_nx - 2.6], "ntl": [right["ntl"], ntl_x],
        "vbn": [left["vbn"], right["vbn"]], "lg": [pads["lg"].x, right["lg"]],
    }
    spans = {net: (min(xs), max(xs)) for net, xs in ends.items()}
    # vss comes first, so the array's vss spine reaches it from below without crossing a track
    entries = [("vss",)] + pack({n: v for n, v in spans.items() if n != "vss"})
    y_ch = array_h + 0.8
    rows.band("CH", y_ch, entries)
    ch_top = y_ch + (len(entries) - 1) * TRACK_PITCH

    # trunks up into the channel, the array's vss spine too
    for net, pad in pads.items():
        if net in DOWN:
            continue
        ty = rows.tracks[("CH", net)]
        cv.vwire("Metal4", pad.x, pad.y - 0.3, ty + 0.15, 0.3)
        rows.exit("CH", net, pad.x)
    cv.label("Metal4", pads["ibias"].x, pads["ibias"].y + 0.3, "ibias")
    cv.vwire("Metal2", array_x + 0.4, array_h - GATE_Y - 1.4, rows.tracks[("CH", "vss")], 0.4)
    rows.reach("CH", "vss", array_x + 0.4)

    # supplies and the negr tail from the gm reference's bands up past the array
    for net, x, bands in (("vss", left["vss"], ["H4", "H3", "H2", "H1"]), ("vdd", left["vdd"], ["H3", "H1", "H0"]),
                          ("ntl", ntl_x, ["H4"])):
        points = [rows.exit("CH", net, x, "Metal3")] + [rows.exit(band, net, x, "Metal3") for band in bands]
        cv.wire("Metal3", points[0], points[-1])

    # gyrator and negx above the channel
    negx_depth = 14.5
    base = ch_top + 1.0 + negx_depth - 8.5
    px, py, lands, levels = gyrator(cv, rows, cx_y, cx_x, grid(base))
    h2 = levels["xp"]
    nx = negx(cv, rows, cx_nx, h2 - 1.5)
    for side, sign in (("p", -1), ("n", 1)):
        net = "x" + side
        end = rows.exit("N1", net, rows.free_x(cx_nx + sign * 4.0, nx["track"][net], h2, sign * 0.1,
                                                cx_nx + sign * 8.0), "Metal2")
        lands[net].append(rise(cv, end, levels[net]))
    for side, other in (("p", "xn"), ("n", "xp")):
        mim = nx["caps"][side]
        lands[other].append(cv.bottom_tab(mim, P(mim.right - 0.8 if side == "p" else mim.left + 0.8, levels[other]),
                                          "Metal4"))

    # negr and the varactors above the y bars
    xc_v = cx_n - 6.0 - NEGR_GATE_CAP - 3 * RF_WIDTH + 1.0
    vb = varbank(cv, xc_v, levels["yn"] + 1.5, levels)
    landing = {"p": min(vb["drops"], key=lambda x: abs(x - (cx_n - NEGR_DRAIN_CAP - 0.7))),
               "n": cx_n + NEGR_DRAIN_CAP + 1.5}
    nr = negr(cv, rows, cx_n, levels["yn"] + 0.8, levels, landing)
    for net, x in (("yp", cx_n + 7.0), ("yn", cx_n - 7.0), ("yn", landing["n"])):
        lands[net].append(P(x, levels[net]))
    for net, sign in (("yn", -1), ("yp", 1)):
        lands[net].append(P(xc_v + sign * (3 * RF_WIDTH - RF_WIDTH / 2), levels[net]))
    ring = rows.exit("T2", "vss", vb["vss"].x, "Metal3")
    cv.wire("Metal3", ring, vb["vss"])
    for net, points in lands.items():
        xs = [p.x for p in points]
        cv.hwire("Metal4", min(xs) - 0.35, max(xs) + 0.35, levels[net], 0.3)
        if net.startswith("x"):
            cv.label("Metal4", min(xs), levels[net], net)

    # bias block over stage y
    top_y = rows.tracks[("V1", "vdd")] + 3.0
    bias(cv, rows, cx_y - 4.0, grid(top_y))

    # channel risers: gyrator loads, tails, gate bias, negx
    def riser(net, x, band, target=None):
        """Metal3 from the channel track of net up to the track of target in band, at the clear
        x nearest the one planned."""
        y1, y2 = rows.tracks[("CH", net)], rows.tracks[(band, target or net)]
        x = next(x + d for k in range(30) for d in (k * 0.05, -k * 0.05) if rows.clear(x + d, y1, y2, net, 0.7))
        low = rows.exit("CH", net, grid(x), "Metal3")
        high = rows.exit(band, target or net, grid(x), "Metal3")
        cv.wire("Metal3", low, high)
        rows.drops.append((grid(x), min(y1, y2), max(y1, y2), net, 0.5))
        return grid(x)

    riser("vdd", cx_x - 12.1, "V2")
    riser("vbp", cx_x - 12.9, "V2")
    riser("vbt", cx_x + 12.9, "V2")
    riser("tail1", 7.2, "T1")
    riser("vss", cx_y - 8.0, "T1")
    riser("tail2", right["tail2"], "T2")
    riser("ntail", cx_nx - 2.6, "N0")
    riser("vss", cx_nx + 2.2, "N0")
    riser("vg", cx_nx, "N0")
    for pad in (px["vg_p"], px["vg_n"]):
        y1 = rows.tracks[("CH", "vg")]
        if not rows.clear(grid(pad.x), y1, pad.y, "vg", 0.7):
            raise SystemExit(f"layout: the vg line to the pad at {pad.x:.2f} meets another: "
                             + str([d for d in rows.drops if abs(d[0] - pad.x) < 0.7 and not (d[2] < min(y1, pad.y) or d[1] > max(y1, pad.y))]))
        low = rows.exit("CH", "vg", grid(pad.x), "Metal3")
        cv.wire("Metal3", low, P(grid(pad.x), pad.y))
        cv.via(grid(pad.x), pad.y, "Metal1", "Metal3")
        rows.drops.append((grid(pad.x), y1, pad.y, "vg", 0.5))

    # left lanes: the channel up to the bias block, tapping stage y's supplies and load bias
    lane_band = {"vss": "B0", "vdd": "B3", "vgb": "B2", "rvbp": "B2"}
    for net, x in left.items():
        riser(net, x, lane_band.get(net, "B1"))
    for band, net in (("V1", "vbp"), ("V1", "vdd")):
        rows.exit(band, net, left[net], "Metal3")

    # gate bias of stage y from the bias block down, the p side on to the channel
    for pad in (py["vg_p"], py["vg_n"]):
        x = grid(pad.x)
        high = rows.exit("B1", "vg", x, "Metal3")
        low = rows.exit("CH", "vg", x, "Metal3") if pad is py["vg_p"] else P(x, pad.y)
        cv.wire("Metal3", low, high)
        cv.via(x, pad.y, "Metal1", "Metal3")

    # right lanes: the channel up to the top of stage x and into the negr
    for lane, net, band, target in (("ntl", "ntl", "R1", "ntl"), ("vdd_r", "vdd", "R3", "vdd"),
                                    ("vss_r", "vss", "R1", "vss"), ("vbn", "vbn", "R1", "vbn"), ("lg", "lg", "R2", "lg")):
        x = riser(net, right[lane], band, target)
        if lane == "vss_r":
            # stage x's tail ties join the lane on their way past
            rows.exit("T2", "vss", x, "Metal3")

    rows.finish()
    for net in ("vdd", "vss"):
        lo, hi = rows.spans[("CH", net)]
        cv.label("Metal2", grid((lo + hi) / 2), rows.tracks[("CH", net)], net)
    return cv


def main(argv):
    out = argv[1] if len(argv) > 1 else "build/gds/lanvara_core.gds"
    cv = build()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    cv.ly.write(out)
    box = cv.cell.dbbox()
    print(f"layout: wrote {out}, {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    if "--rings" in argv:
        rings(argv[argv.index("--rings") + 1])
    if "--png" in argv:
        import klayout.lay as lay
        view = lay.LayoutView()
        view.show_layout(cv.ly, False)
        view.active_cellview().cell = cv.cell
        view.load_layer_props(os.path.join(KL, "tech", "sg13g2.lyp"))
        view.max_hier()
        view.zoom_fit()
        path = argv[argv.index("--png") + 1]
        view.save_image(path, 480, int(480 * box.height() / box.width()))
        print(f"layout: wrote {path}")


if __name__ == "__main__":
    main(sys.argv)
