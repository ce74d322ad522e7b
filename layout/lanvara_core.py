"""Lanvara core layout: gyrator, negr, negx and varbank drawn from the kit's SG13_dev PCells.

Run with $PYTHON_EXE (it has the klayout module):
    $PYTHON_EXE layout/lanvara_core.py build/gds/lanvara_core.gds [--png doc/layout.png]
Units are um. Devices are placed one PCell at a time and wired by hand-placed
tracks below; there is no router.
"""
import os
import sys

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KL = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KL)
sys.path.append(os.path.join(KL, "python"))
sys.path.append(os.path.join(KL, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# drawing layers (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# minimum width and spacing per metal (kit rules M1.a/b, Mn.a/b, TM1.a/b)
MIN_W = {"GatPoly": 0.13, "Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2,
         "Metal5": 0.2, "TopMetal1": 1.64}


class Drawing:
    """One layout with the kit's PCells and the helpers that wire them."""

    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self._li = {}
        self._pcells = {}

    def li(self, name, purpose=0):
        key = (name, purpose)
        if key not in self._li:
            self._li[key] = self.ly.layer(LAYERS[name][0], purpose)
        return self._li[key]

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self._pcells:
            cell = self.ly.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"layout: PCell {name} {params} not made")
            self._pcells[key] = cell
        return self._pcells[key]

    def shapes_of(self, cell, layer, purpose=0):
        """Boxes of one layer of a (PCell) cell, in its own coordinates."""
        out = []
        it = cell.begin_shapes_rec(self.li(layer, purpose))
        while not it.at_end():
            out.append(it.shape().dbbox().transformed(it.dtrans()))
            it.next()
        return out


class Block:
    """A cell being drawn, with rectangle, via and label helpers."""

    def __init__(self, drawing, name, labels=True):
        self.d = drawing
        self.cell = drawing.ly.create_cell(name)
        self.labels = labels

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.d.li(layer)).insert(box)
        return box

    def hwire(self, layer, x1, x2, y, w=None):
        w = w or MIN_W[layer]
        return self.rect(layer, x1, y - w / 2, x2, y + w / 2)

    def vwire(self, layer, x, y1, y2, w=None):
        w = w or MIN_W[layer]
        return self.rect(layer, x - w / 2, y1, x + w / 2, y2)

    def place(self, cell, x, y, flipx=False):
        """Place a cell at (x, y); flipx mirrors it about its own y axis first."""
        t = db.DTrans(db.DVector(x, y))
        if flipx:
            t = t * db.DTrans(db.DTrans.M90)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), t))
        return t

    def via(self, x, y, lo, hi, nx=1, ny=1, patch=False):
        """Kit via stack centred at (x, y) from layer lo up to layer hi."""
        params = {"b_layer": lo, "t_layer": hi, "vn_columns": nx, "vn_rows": ny}
        if hi == "TopMetal1":
            params.update(vt1_columns=1, vt1_rows=1)
        self.place(self.d.pcell("via_stack", **params), x, y)
        # a lone stack's inner pads are under the metal area rule
        if patch and lo in METALS and hi in METALS:
            for layer in METALS[METALS.index(lo) + 1:METALS.index(hi)]:
                if layer != "TopMetal1":
                    self.rect(layer, x - 0.25, y - 0.15, x + 0.25, y + 0.15)

    def label(self, layer, x, y, text, half=0.1):
        """Port label on metal: a text on the layer's text purpose and a pin box."""
        if not self.labels:
            return
        layer_no, _ = LAYERS[layer]
        self.cell.shapes(self.d.ly.layer(layer_no, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        self.cell.shapes(self.d.ly.layer(layer_no, 2)).insert(db.DBox(x - half, y - half, x + half, y + half))


    def pads(self, ports):
        """Metal3 pin pads, 0.6 um square, at each port's centre; returns the rounded centres."""
        ports = {name: (round(x, 3), round(y, 3)) for name, (x, y) in ports.items()}
        for name, (x, y) in ports.items():
            self.rect("Metal3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
            self.label("Metal3", x, y, name)
        return ports

    def tap(self, kind, x, y, w=1.0, l=1.0):
        """Substrate (ptap1) or well (ntap1) tie with its lower left at (x, y); returns its Metal1 box."""
        self.place(self.d.pcell(kind, w=f"{w}u", l=f"{l}u"), x, y)
        return db.DBox(x + 0.08, y + 0.08, x + w - 0.08, y + l - 0.08)

    def res(self, w, l, x, y, segments=1, pitch=2.0):
        """rppd of total length l folded into serial segments at a pitch, placed at (x, y).
        Returns its two free Metal1 end pads."""
        pc = self.d.pcell("rppd", w=f"{w}u", l=f"{l / segments:.3f}u", NumberOfSegments=segments,
                          SegmentConnection="Serial", SegmentSpacing=f"{pitch}u")
        self.place(pc, x, y)
        pads = [b.moved(db.DVector(x, y)) for b in self.d.shapes_of(pc, "Metal1", 2)]
        first = min(pads, key=lambda b: (b.left, b.bottom))
        right = [b for b in pads if abs(b.left - max(p.left for p in pads)) < 1e-3]
        last = min(right, key=lambda b: b.bottom) if segments % 2 == 0 else max(right, key=lambda b: b.bottom)
        return first, last

    def mim(self, w, l, x, y, top_side="right", bottom_side="left"):
        """cap_cmim with lower left at (x, y). Each plate is brought out on one side to a
        Metal4 landing; returns the two landing centres (top plate, bottom plate)."""
        self.place(self.d.pcell("cmim", w=f"{w}u", l=f"{l}u"), x, y)
        cx, cy = x + w / 2, y + l / 2
        out = {}
        for plate, side in (("top", top_side), ("bottom", bottom_side)):
            if side == "right":
                px, py, dx, dy = x + w + 2.5, cy, 1, 0
            elif side == "left":
                px, py, dx, dy = x - 2.5, cy, -1, 0
            elif side == "top":
                px, py, dx, dy = cx, y + l + 2.5, 0, 1
            else:
                px, py, dx, dy = cx, y - 2.5, 0, -1
            if plate == "top":
                # TopMetal1 strip off the plate to a TopVia1 landing beside the bottom plate
                px, py = px + 0.4 * dx, py + 0.4 * dy
                if dx:
                    self.rect("TopMetal1", min(cx, px), py - 0.82, max(cx, px), py + 0.82)
                else:
                    self.rect("TopMetal1", px - 0.82, min(cy, py), px + 0.82, max(cy, py))
                self.rect("TopMetal1", px - 0.82, py - 0.82, px + 0.82, py + 0.82)
                self.via(px, py, "Metal4", "TopMetal1", 2, 2)
            else:
                # Metal5 strip off the bottom plate
                if dx:
                    self.rect("Metal5", min(cx, px), py - 0.4, max(cx, px), py + 0.4)
                else:
                    self.rect("Metal5", px - 0.4, min(cy, py), px + 0.4, max(cy, py))
                self.via(px, py, "Metal4", "Metal5", 2, 2)
            out[plate] = db.DPoint(px, py)
        return out["top"], out["bottom"]


class Fet:
    """One MOS PCell with its local wiring.

    Gate: a poly bar over the finger tops, one contact a finger, and a Metal1 bar on them.
    Diffusions: strips 0, 2, 4... are terminal a, strips 1, 3... terminal b. Each set
    gets a Metal2 bar across the device, a via on each of its strips; a sits low, b high.
    After placement: self.g (Metal1 box), self.a and self.b (Metal2 boxes), self.box.
    """

    def __init__(self, blk, kind, w, l, ng, x, y, bar=0.3):
        d = blk.d
        ng = int(ng)
        pc = d.pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        self.strips = sorted({(b.left + b.right) / 2 for b in d.shapes_of(pc, "Metal1")})
        polys = sorted(d.shapes_of(pc, "GatPoly"), key=lambda b: b.left)
        self.wf = w / ng
        blk.place(pc, x, y)
        self.x, self.y = x, y
        xs = [x + s for s in self.strips]
        top = y + self.wf + 0.18
        # gate bar, wide enough past the outer fingers to enclose their contacts
        ext = max(0.05, _grid(0.15 - l / 2))
        gl, gr = x + polys[0].left, x + polys[-1].right
        blk.rect("GatPoly", gl - ext, top, gr + ext, top + 0.34)
        centres = [x + (p.left + p.right) / 2 for p in polys]
        for cx in centres:
            blk.rect("Cont", cx - 0.08, top + 0.09, cx + 0.08, top + 0.25)
        left = min(gl, centres[0] - 0.08, (gl + gr) / 2 - 0.2)
        right = max(gr, centres[-1] + 0.08, (gl + gr) / 2 + 0.2)
        self.g = blk.rect("Metal1", left, top + 0.04, right, top + 0.30)
        # diffusion bars
        if self.wf >= 0.9:
            ya, yb = _grid(y + self.wf * 0.3), _grid(y + self.wf * 0.7)
        else:
            # short fingers: strips run down past the active to their bars
            ya, yb = y - 0.45, y - 0.95
            for i, sx in enumerate(xs):
                blk.rect("Metal1", sx - 0.08, (ya if i % 2 == 0 else yb) - 0.105, sx + 0.08, y + 0.1)
        self.a = blk.hwire("Metal2", *_span(xs[0::2]), ya, bar)
        self.b = blk.hwire("Metal2", *_span(xs[1::2]), yb, bar)
        for i, sx in enumerate(xs):
            blk.via(sx, ya if i % 2 == 0 else yb, "Metal1", "Metal2")
        self.box = db.DBox(x + min(0, polys[0].left) - 0.0, y - 0.18, x + max(self.strips) + 0.23, top + 0.34)


def _grid(v):
    """Snap to the kit's 5 nm grid."""
    return round(v / 0.005) * 0.005


def _span(xs):
    """Ends of a Metal2 bar over strips at xs, at least 0.5 um long for the Metal2 area rule."""
    lo, hi = min(xs) - 0.145, max(xs) + 0.145
    if hi - lo < 0.5:
        mid = (lo + hi) / 2
        lo, hi = mid - 0.25, mid + 0.25
    return lo, hi



# gyr_rf layout: gyrator pairs, tails, loads, coupling caps, senses and gate level.

TRACK_W = 0.3
TRACK_PITCH = 0.75
LANE_W = 0.4
LANE_PITCH = 1.0


class Rows:
    """Device rows over the centre line with Metal2 tracks between them and Metal3 drops."""

    def __init__(self, blk, cx):
        self.blk = blk
        self.cx = cx
        self.tracks = {}   # (band, net) -> y
        self.drops = []    # (x, y1, y2, net)
        self.rows = []
        self.track_x = {}  # (band, net) -> [xmin, xmax]

    def band(self, name, y0, nets):
        """Tracks of one band, bottom up from y0; returns the y above the last."""
        for i, net in enumerate(nets):
            self.tracks[(name, net)] = y0 + i * TRACK_PITCH
        return y0 + len(nets) * TRACK_PITCH

    def row(self, kind, w, l, ng, y, pattern, nets, below, above, pitch, offset=0.0, dummy="vss", way="up"):
        """Pieces left to right; pattern letters index nets, 'D' is a dummy tied to `dummy`.
        nets maps a letter to (a, b, g) and to the default direction of each ('up'/'down')."""
        n = len(pattern)
        x0 = self.cx - n * pitch / 2 + offset
        fets = []
        for i, letter in enumerate(pattern):
            if letter == "*":
                continue
            terms = nets[letter] if letter != "D" else ((dummy, way),) * 3
            fets.append(self.piece(kind, w, l, ng, x0 + i * pitch, y, terms, below, above))
            if kind == "pmos":
                # one implant over the row, since the pieces' own pSD leave slots
                self.blk.rect("pSD", x0 + i * pitch - 0.18, y - 0.3, x0 + (i + 1) * pitch + 0.18, y + w / ng + 0.3)
        self.rows.append((x0, x0 + n * pitch))
        return fets

    def piece(self, kind, w, l, ng, x, y, terms, below, above):
        """One device whose terminals (a, b, g), each (net, way), drop to tracks of the nearby bands."""
        f = Fet(self.blk, kind, w, l, ng, x, y)
        xs = [x + s for s in f.strips]
        # gate drop on the third strip, or beside a single finger
        gx = xs[2] if len(xs) > 2 else xs[-1] + 0.6
        self.blk.rect("Metal1", f.g.left, f.g.bottom, gx + 0.2, f.g.top)
        spots = ((xs[0], f.a.center().y, "Metal2"), (xs[1], f.b.center().y, "Metal2"),
                 (gx, f.g.center().y, "Metal1"))
        for (net, way), (sx, sy, layer) in zip(terms, spots):
            bands = [below, above] if way == "down" else [above, below]
            for band in bands:
                if (band, net) in self.tracks:
                    self.drop(sx, sy, layer, band, net)
                    break
            else:
                raise SystemExit(f"gyr_rf: no track for {net} near the device at {x:.2f}, {y:.2f}")
        return f

    def drop(self, x, y, layer, band, net):
        ty = self.tracks[(band, net)]
        self.blk.via(x, y, layer, "Metal3", patch=layer == "Metal1")
        self.blk.vwire("Metal3", x, min(y, ty) - 0.1, max(y, ty) + 0.1, 0.2)
        self.blk.via(x, ty, "Metal2", "Metal3")
        lo, hi = self.track_x.get((band, net), (x, x))
        self.track_x[(band, net)] = (min(lo, x), max(hi, x))
        self.drops.append((x, min(y, ty), max(y, ty), net))

    def check(self):
        """Drops of different nets must not touch."""
        for i, (x1, a1, b1, n1) in enumerate(self.drops):
            for x2, a2, b2, n2 in self.drops[i + 1:]:
                if n1 != n2 and abs(x1 - x2) < 0.46 and a1 < b2 + 0.3 and a2 < b1 + 0.3:
                    raise SystemExit(f"gyr_rf: drops {n1} at {x1:.2f} and {n2} at {x2:.2f} collide")


def side(blk, lane_x, where, cx, tracks, lane_ys):
    """Coupling caps over the bias and sense resistors, mirrored about the centre line."""
    sign = 1 if where == "left" else -1

    def mx(x):
        return x if where == "left" else 2 * cx - x

    def net(name):
        if where == "left":
            return name
        return {"xp": "xn", "yp": "yn", "g1p": "g1n", "g2p": "g2n"}.get(name, name)

    def stub(x, y, name):
        """Metal3 from (x, y) to the net's lane."""
        lx = lane_x[(net(name), where)]
        for (band, other), ty in tracks.items():
            ox = lane_x.get((other, where))
            if other != net(name) and ox is not None and min(x, lx) - 0.5 < ox < max(x, lx) + 0.5 and abs(ty - y) < 0.6:
                raise SystemExit(f"gyr_rf: stub {net(name)} at {y:.2f} crosses the {other} track's via")
        blk.hwire("Metal3", min(x, lx) - 0.2, max(x, lx) + 0.2, y, 0.3)
        blk.via(lx, y, "Metal3", "Metal4")
        lane_ys.setdefault(lx, []).append(y)

    # resistors: sense to x, gate bias of pair 2, gate bias of pair 1, sense to y
    y_r = 6.5
    resistors = [("xp", "tail2"), ("g2p", "vg"), ("g1p", "vg"), ("yp", "tail1")]
    level = 0
    for r, (first, last) in enumerate(resistors):
        x = 1.0 + 3.0 * r if where == "left" else mx(1.0 + 3.0 * r) - 1.9
        pa, pb = blk.res(0.5, 77, x, y_r, 2, 1.4)
        pads = sorted((pa, pb), key=lambda b: sign * b.center().x)
        for pad, name in zip(pads, (first, last)):
            px, py = pad.center().x, pad.center().y
            ys = y_r - 1.3 - 0.6 * level
            level += 1
            blk.via(px, py, "Metal1", "Metal2")
            blk.vwire("Metal2", px, ys - 0.15, py, 0.3)
            blk.via(px, ys, "Metal2", "Metal3")
            stub(px, ys, name)

    # coupling caps: x to pair 1's gate above, y to pair 2's gate below; feed-forward caps on top
    land = mx(17.2)
    caps = [(14.0, 8.0, "yp", "g2p"), (14.0, 24.5, "xp", "g1p"), (3.7, 43.0, "xp", "tail2"),
            (3.7, 49.0, "yp", "tail1")]
    for size, y, top, bottom in caps:
        x = 1.0 if where == "left" else mx(1.0) - size
        blk.place(blk.d.pcell("cmim", w=f"{size}u", l=f"{size}u"), x, y)
        cy = y + size / 2
        dy = 3.5 if size > 10 else 1.2
        xa, xb = (x + size / 2, land) if where == "left" else (land, x + size / 2)
        blk.rect("TopMetal1", min(xa, xb), cy + dy - 0.82, max(xa, xb), cy + dy + 0.82)
        blk.rect("TopMetal1", land - 0.82, cy + dy - 0.82, land + 0.82, cy + dy + 0.82)
        blk.via(land, cy + dy, "Metal4", "TopMetal1", 2, 2)
        blk.via(land, cy + dy, "Metal3", "Metal4", 2, 2)
        stub(land, cy + dy, top)
        blk.rect("Metal5", min(xa, xb), cy - dy - 0.4, max(xa, xb), cy - dy + 0.4)
        blk.via(land, cy - dy, "Metal4", "Metal5", 2, 2)
        blk.via(land, cy - dy, "Metal3", "Metal4", 2, 2)
        stub(land, cy - dy, bottom)


def draw_gyr_rf(d, labels=True):
    blk = Block(d, "gyr_rf", labels)
    ports = {}

    # centre column of rows between two side columns of caps and resistors
    side_w = 19.0
    lanes_w = 9 * LANE_PITCH + 0.6
    cx = side_w + lanes_w + 17.0
    width = 2 * cx
    rows = Rows(blk, cx)
    lane_nets_p = ["vss", "vdd", "tail2", "tail1", "vg", "g2p", "g1p", "yp", "xp", "vbp"]
    lane_x = {}
    for i, net in enumerate(lane_nets_p):
        xl = cx - 17.0 - 0.6 - i * LANE_PITCH
        lane_x[(net, "left")] = xl
        mirror = {"g2p": "g2n", "g1p": "g1n", "yp": "yn", "xp": "xn"}.get(net, net)
        if net != "vbp":
            lane_x[(mirror, "right")] = 2 * cx - xl
    # the gate level's feeds come up the right side
    lane_x[("vgb", "right")] = 2 * cx - (cx - 17.6 - 9 * LANE_PITCH)
    lane_x[("k", "right")] = 2 * cx - (cx - 17.6 - 10 * LANE_PITCH)

    # rows, bottom up
    pair_pattern = "DABBAABBAABBAD"
    tail_pattern = "DABBAABBAD"
    y = 1.0
    t0 = y
    y = rows.band("T0", y, ["vdd"]) + 0.5
    y_px = y
    px = {"A": (("vdd", "down"), ("xp", "up"), ("vbp", "up")),
          "B": (("vdd", "down"), ("xn", "up"), ("vbp", "up"))}
    y = y_px + 5.0 + 0.52 + 0.6
    y = rows.band("T1", y, ["vbp", "xp", "xn"]) + 0.35
    y_p2 = y
    y = y_p2 + 2.0 + 0.52 + 0.6
    y = rows.band("T2", y, ["g2p", "g2n", "s2p", "s2n", "vss"]) + 0.35
    y_t2 = y
    y = y_t2 + 5.0 + 0.52 + 0.6
    t3 = y
    y = rows.band("T3", y, ["tail2", "vss", "vg", "tail1"]) + 0.35
    y_t1 = y
    y = y_t1 + 5.0 + 0.52 + 0.6
    y = rows.band("T4", y, ["s1p", "s1n", "vss"]) + 0.35
    y_p1 = y
    y = y_p1 + 2.0 + 0.52 + 0.6
    y = rows.band("T5", y, ["g1p", "g1n", "yp", "yn", "vbp"]) + 0.35
    y_py = y
    y = y_py + 4.875 + 0.52 + 0.85
    t6 = y
    y = rows.band("T6", y, ["vdd"]) + 1.2
    # gate level: PMOS on the top rail, then its tracks, the slice and the start-up inverter
    y_g = y
    y = y_g + 8.0 + 0.52 + 0.6
    y = rows.band("T7", y, ["vgb", "vg", "k", "k2", "vss"]) + 1.2
    y_n = y
    y = y_n + 1.5 + 0.52 + 0.6
    y = rows.band("T8", y, ["rg", "vss"])
    height = y + 1.0

    # x loads, interdigitated ABBA with a dummy at each end
    # The odd count sets these pieces half a pitch off the pair rows, so their drops interleave.
    rows.row("pmos", 10, 0.3, 2, y_px, "DABBAABDBAABBAD", px, "T0", "T1", 2.3, dummy="vdd")
    # pair 2: drains crossed onto x
    p2 = {"A": (("s2p", "up"), ("xn", "down"), ("g2p", "up")),
          "B": (("s2n", "up"), ("xp", "down"), ("g2n", "up"))}
    rows.row("nmos", 4, 0.2, 2, y_p2, pair_pattern, p2, "T1", "T2", 2.3)
    t2n = {"A": (("vss", "up"), ("s2p", "down"), ("tail2", "up")),
           "B": (("vss", "up"), ("s2n", "down"), ("tail2", "up"))}
    rows.row("nmos", 10, 0.3, 2, y_t2, tail_pattern, t2n, "T2", "T3", 2.3)
    t1n = {"A": (("vss", "down"), ("s1p", "up"), ("tail1", "down")),
           "B": (("vss", "down"), ("s1n", "up"), ("tail1", "down"))}
    rows.row("nmos", 10, 0.3, 2, y_t1, tail_pattern, t1n, "T3", "T4", 2.3, way="down")
    # degeneration, each split into two halves in parallel at the ends of its tail row
    for y_t, band, sp, sn in ((y_t1, "T4", "s1p", "s1n"), (y_t2, "T2", "s2p", "s2n")):
        for sgn in (-1, 1):
            pa, pb = blk.res(4, 0.8, cx + sgn * 13.9 - 2.0, y_t + 2.0, 1)
            # drops placed between the end pieces' own
            da, db_ = (-0.32, 0.83) if sgn < 0 else (-0.52, -1.67)
            rows.drop(pa.center().x + da, pa.center().y, "Metal1", band, sp)
            rows.drop(pb.center().x + db_, pb.center().y, "Metal1", band, sn)
    p1 = {"A": (("s1p", "down"), ("yp", "up"), ("g1p", "up")),
          "B": (("s1n", "down"), ("yn", "up"), ("g1n", "up"))}
    rows.row("nmos", 4, 0.2, 2, y_p1, pair_pattern, p1, "T4", "T5", 2.3)
    # y loads with the load reference diode at the centre
    py = {"A": (("vdd", "up"), ("yp", "down"), ("vbp", "down")),
          "B": (("vdd", "up"), ("yn", "down"), ("vbp", "down"))}
    rows.row("pmos", 9.75, 0.3, 2, y_py, "DABBA*ABBAD", py, "T5", "T6", 2.3, dummy="vdd")
    rows.row("pmos", 4, 0.3, 2, y_py, "P", {"P": (("vdd", "up"), ("vbp", "down"), ("vbp", "down"))},
             "T5", "T6", 2.3)
    # gate level: pull-up, diode and copy, start-up switch and inverter
    # Their vdd drops land on the top rail between the y loads' own.
    gate_pmos = [
        (0.5, 10, 1, -16.4, (("vdd", "down"), ("k", "up"), ("vss", "up"))),     # XPk
        (32, 1.2, 4, -4.5, (("vdd", "down"), ("vgb", "up"), ("vgb", "up"))),    # XPgd
        (32, 1.2, 4, 4.0, (("vdd", "down"), ("vg", "up"), ("vgb", "up"))),      # XPg
        (1, 0.5, 1, 12.5, (("vdd", "down"), ("vg", "up"), ("k2", "up"))),       # XPs
        (0.5, 0.5, 1, 15.0, (("vdd", "down"), ("k2", "up"), ("k", "up"))),      # XPk2
    ]
    for w, l, ng, dx, terms in gate_pmos:
        rows.piece("pmos", w, l, ng, cx + dx, y_g, terms, "T6", "T7")
    gate_nmos = [
        (1.5, 1.5, 1, -3.0, (("rg", "up"), ("vg", "down"), ("vg", "down"))),     # XMg
        (0.5, 0.5, 1, 4.0, (("vss", "up"), ("k2", "down"), ("k", "down"))),      # XNk2
    ]
    for w, l, ng, dx, terms in gate_nmos:
        rows.piece("nmos", w, l, ng, cx + dx, y_n, terms, "T7", "T8")
    rows.check()

    # slice resistor in the free corner of the left column, 30 kohm
    ra, rb = blk.res(0.5, 57, 1.0, 56.0, 6, 1.4)
    for pad, net in ((ra, "rg"), (rb, "vss")):
        rows.drop(pad.center().x, pad.center().y, "Metal1", "T8", net)

    lane_ys = {}
    side(blk, lane_x, "left", cx, rows.tracks, lane_ys)
    side(blk, lane_x, "right", cx, rows.tracks, lane_ys)

    # tracks out to their lanes
    for (band, net), ty in rows.tracks.items():
        lo, hi = rows.track_x.get((band, net), (cx, cx))
        left = lane_x.get((net, "left"))
        right = lane_x.get((net, "right"))
        x1 = min(left, lo) if left is not None else lo
        x2 = max(right, hi) if right is not None else hi
        blk.hwire("Metal2", x1 - 0.2, x2 + 0.2, ty, TRACK_W)
        for lx in (left, right):
            if lx is not None:
                blk.via(lx, ty, "Metal2", "Metal4", patch=True)
                lane_ys.setdefault(lx, []).append(ty)

    # substrate and well ties under the supply tracks
    for band in ("T2", "T3", "T4"):
        ty = rows.tracks[(band, "vss")]
        blk.tap("ptap1", cx - 12.0, ty - 0.5, 24.0, 1.0)
        for k in range(12):
            blk.via(cx - 11.0 + 2.0 * k, ty, "Metal1", "Metal2")
    for band in ("T0", "T6"):
        ty = rows.tracks[(band, "vdd")]
        blk.tap("ntap1", cx - 15.0, ty - 0.5, 30.0, 1.0)
        for k in range(15):
            blk.via(cx - 14.0 + 2.0 * k, ty, "Metal1", "Metal2")
    blk.rect("NWell", cx - 17.0, t0 - 1.0, cx + 17.0, y_px + 5.0 + 0.9)
    blk.rect("NWell", cx - 17.5, y_py - 0.6, cx + 17.0, y_g + 8.0 + 0.9)
    ty = rows.tracks[("T8", "vss")]
    blk.tap("ptap1", cx - 12.0, ty - 0.5, 24.0, 1.0)
    for k in range(12):
        blk.via(cx - 11.0 + 2.0 * k, ty, "Metal1", "Metal2")


    # lanes, each only as long as its joints and the channel end it feeds
    lane_top = height - 0.5
    to_bottom = {("tail1", "left"), ("tail2", "right"), ("vbp", "left"), ("vgb", "right"), ("k", "right"),
                 ("vss", "left")}
    to_top = {("yp", "left"), ("yn", "right"), ("xp", "left"), ("xn", "right"), ("vg", "right"),
              ("vdd", "right"), ("vss", "right")}
    for (net, where), lx in lane_x.items():
        ys = lane_ys.get(lx, [])
        if (net, where) in to_bottom:
            ys = ys + [0.5]
        if (net, where) in to_top:
            ys = ys + [lane_top]
        blk.vwire("Metal4", lx, min(ys) - 0.3, max(ys) + 0.3, LANE_W)
        end = 0.5 if (net, where) in to_bottom else (lane_top if (net, where) in to_top else min(ys))
        ports[(net, where)] = (lx, end)
        blk.label("Metal4", lx, end, net)
    d.blk_info = dict(width=width, height=height, cx=cx, lane_x=lane_x, tracks=rows.tracks)
    return blk, ports

# negr_rf layout: cross-coupled pair, PMOS loads, coupling caps, gate bias replica and tail DAC switches.

# outline
WIDTH = 57.9
XC = WIDTH / 2

# rows, bottom up
Y_SW = 3.0        # switch actives (gates below)
Y_RAIL = 7.3      # vss rail between switches and pair
Y_PAIR = 7.6
Y_LOAD = 12.8
Y_REP = 21.0
Y_MR = 26.4

# flank caps, p side (n side is the mirror image)
CC_X, CC_Y = 0.7, 17.0
CK_X, CK_Y = 8.7, 4.3
Y_TRACK_YN, Y_TRACK_YP = 1.2, 2.5
Y_CK_TAB = 3.2


def mx(x):
    return WIDTH - x


def draw_negr_rf(d, labels=True):
    blk = Block(d, "negr_rf", labels)
    ports = {}

    def rect(layer, x1, y1, x2, y2):
        return blk.rect(layer, x1, y1, x2, y2)

    def both(layer, x1, y1, x2, y2):
        rect(layer, x1, y1, x2, y2)
        rect(layer, mx(x1), y1, mx(x2), y2)

    def via(x, y, lo, hi, nx=1, ny=1):
        blk.via(x, y, lo, hi, nx, ny)
        # Inner pads of a stack are far below the metal area rule, so every one gets a patch.
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        if lo in metals and hi in metals:
            for layer in metals[metals.index(lo) + 1:metals.index(hi)]:
                rect(layer, x - 0.25, y - 0.15, x + 0.25, y + 0.15)

    def vias(x, y, lo, hi, nx=1, ny=1):
        via(x, y, lo, hi, nx, ny)
        via(mx(x), y, lo, hi, nx, ny)

    def inst(cell, trans):
        blk.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    def pin(name, x, width=0.6):
        rect("Metal3", x - width / 2, 0.0, x + width / 2, 0.8)
        blk.label("Metal3", x, 0.4, name)
        ports[name] = (x, 0.4)

    def gate_bar(x, polys, y_bar, left=None, right=None):
        """Poly bar with a contact a finger and a Metal1 bar, bottom edge at y_bar."""
        # Sized from the contacts, not the fingers: a 0.13 um finger is narrower than its contact.
        contacts = [x + (p0 + p1) / 2 for p0, p1 in polys]
        rect("GatPoly", min(x + polys[0][0] - 0.05, contacts[0] - 0.15), y_bar,
             max(x + polys[-1][1] + 0.05, contacts[-1] + 0.15), y_bar + 0.34)
        for cx in contacts:
            rect("Cont", cx - 0.08, y_bar + 0.09, cx + 0.08, y_bar + 0.25)
        mid = (contacts[0] + contacts[-1]) / 2
        x1 = min(contacts[0] - 0.13, mid - 0.2) if left is None else left
        x2 = max(contacts[-1] + 0.13, mid + 0.2) if right is None else right
        return rect("Metal1", x1, y_bar + 0.04, x2, y_bar + 0.30)

    def mos(kind, w, l, ng, x, y):
        pc = d.pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        blk.place(pc, x, y)
        strips = sorted({round((b.left + b.right) / 2, 4) for b in d.shapes_of(pc, "Metal1")})
        polys = sorted({(round(b.left, 4), round(b.right, 4)) for b in d.shapes_of(pc, "GatPoly")})
        return [x + s for s in strips], polys

    # ---------------------------------------------------------------- caps
    # Coupling caps on the flanks, mirrored so yp, yn, dp, dn, gp, gn see the same
    # plates and wire lengths. Plates are tapped at the corners nearest the pair.
    cc = d.pcell("cmim", w="18u", l="18u")
    ck = d.pcell("cmim", w="10u", l="10u")
    blk.place(cc, CC_X, CC_Y)
    blk.place(cc, mx(CC_X), CC_Y, flipx=True)
    blk.place(ck, CK_X, CK_Y)
    blk.place(ck, mx(CK_X), CK_Y, flipx=True)
    cc_right = CC_X + 18
    ck_right = CK_X + 10

    # Cc top plate (y) down at the outer corner, beside Ck
    x_y, y_yl = CK_X - 2.5, CC_Y - 1.2
    both("TopMetal1", x_y - 0.82, y_yl - 0.82, x_y + 0.82, CC_Y + 1.0)
    vias(x_y, y_yl, "Metal4", "TopMetal1", 2, 2)

    # Cc bottom plate (d) tab at the inner lower corner
    x_dl, y_dl = cc_right + 1.1, CC_Y
    both("Metal5", cc_right - 0.5, y_dl - 0.4, x_dl + 0.35, y_dl + 0.4)
    vias(x_dl, y_dl, "Metal4", "Metal5", 2, 2)

    # Ck top plate (g) tab on the inner side
    x_gl, y_gl = ck_right + 1.2, Y_PAIR + 3.625 + 0.18 + 0.47
    both("TopMetal1", ck_right - 1.0, y_gl - 0.82, x_gl + 0.82, y_gl + 0.82)
    vias(x_gl, y_gl, "Metal4", "TopMetal1", 2, 2)

    # Ck bottom plate (the opposite y) tab down to the crossing tracks
    x_ct = ck_right - 1.0
    both("Metal5", x_ct - 0.4, Y_CK_TAB - 0.3, x_ct + 0.4, CK_Y - 0.4)
    vias(x_ct, Y_CK_TAB, "Metal4", "Metal5", 2, 2)
    vias(x_ct, Y_CK_TAB, "Metal3", "Metal4")

    # y wiring: down the outer edges, then one track per side across the bottom.
    # The tracks overlap in x, so yn runs one track below yp; both are the same length.
    both("Metal4", x_y - 0.2, 0.2, x_y + 0.2, y_yl)
    vias(x_y, 0.4, "Metal3", "Metal4")
    rect("Metal3", x_ct - 0.1, Y_TRACK_YN, x_ct + 0.1, Y_CK_TAB)
    via(x_ct, Y_TRACK_YN, "Metal3", "Metal4")
    rect("Metal4", x_ct, Y_TRACK_YN - 0.15, mx(x_y), Y_TRACK_YN + 0.15)
    rect("Metal3", mx(x_ct) - 0.1, Y_TRACK_YP, mx(x_ct) + 0.1, Y_CK_TAB)
    via(mx(x_ct), Y_TRACK_YP, "Metal3", "Metal4")
    rect("Metal4", x_y, Y_TRACK_YP - 0.15, mx(x_ct), Y_TRACK_YP + 0.15)
    pin("yp", x_y)
    pin("yn", mx(x_y))

    # ---------------------------------------------------------------- pair
    # XMp/XMn as two 2-finger cells each, ABAB on one shared tail diffusion, so the
    # p/n order mirrors about the centre line. A vss-tied dummy sits at each end.
    pair_x0 = XC - 2.19
    gate_y = Y_PAIR + 3.625 + 0.18 + 0.17
    drains, tails = [], set()
    for k in range(4):
        x = pair_x0 + 1.02 * k
        strips, polys = mos("nmos", 7.25, 0.13, 2, x, Y_PAIR)
        gate_bar(x, polys, Y_PAIR + 3.625 + 0.18)
        drains.append(strips[1])
        tails.update(round(t, 4) for t in strips[0::2])
    tails = sorted(tails)
    y_tail_pair = Y_PAIR + 0.8
    for t in tails:
        via(t, y_tail_pair, "Metal1", "Metal2")
    blk.hwire("Metal2", tails[0] - 0.145, tails[-1] + 0.145, y_tail_pair, 0.3)
    for x_dummy in (XC - 3.4, mx(XC - 3.4) - 0.81):
        strips, polys = mos("nmos", 3.625, 0.13, 1, x_dummy, Y_PAIR)
        outer = strips[0] if x_dummy < XC else strips[1]
        bar = gate_bar(x_dummy, polys, Y_PAIR + 3.625 + 0.18)
        rect("Metal1", min(bar.left, outer - 0.08), bar.bottom, max(bar.right, outer + 0.08), bar.top)
        rect("Metal1", outer - 0.08, Y_PAIR + 3.0, outer + 0.08, bar.top)
        for s in strips:
            rect("Metal1", s - 0.08, Y_RAIL, s + 0.08, Y_PAIR + 0.5)

    # drains: one Metal2 row each inside the fingers, out to a side riser
    x_riser = XC - 4.8
    y_dp, y_dn = Y_PAIR + 1.8, Y_PAIR + 2.8
    blk.hwire("Metal2", x_riser - 0.15, drains[2] + 0.15, y_dp, 0.3)
    blk.hwire("Metal2", drains[1] - 0.15, mx(x_riser) + 0.15, y_dn, 0.3)
    for k in (0, 2):
        via(drains[k], y_dp, "Metal1", "Metal2")
    for k in (1, 3):
        via(drains[k], y_dn, "Metal1", "Metal2")

    # gates: gp on the bar level, gn one track up
    y_gn = gate_y + 0.6
    for k in (0, 2):
        via(drains[k], gate_y, "Metal1", "Metal2")
    for k in (1, 3):
        rect("Metal1", drains[k] - 0.1, gate_y, drains[k] + 0.1, y_gn + 0.1)
        via(drains[k], y_gn, "Metal1", "Metal2")
    blk.hwire("Metal2", x_gl - 0.15, drains[2] + 0.15, gate_y, 0.3)
    blk.hwire("Metal2", drains[1] - 0.15, mx(x_gl) + 0.15, y_gn, 0.3)
    rect("Metal2", x_gl - 0.15, gate_y, x_gl + 0.15, y_gl)
    rect("Metal2", mx(x_gl) - 0.15, y_gn, mx(x_gl) + 0.15, y_gl)
    vias(x_gl, y_gl, "Metal2", "Metal4")

    # tail down to the switch bus
    y_tail_bus = Y_SW + 3.7
    for x in tails[1:-1]:
        rect("Metal2", x - 0.15, y_tail_bus, x + 0.15, y_tail_pair)

    # ---------------------------------------------------------------- loads
    # XLp/XLn as four 2-finger cells each, ABABABAB on one vdd diffusion, with an
    # abutted vdd dummy finger at each end.
    load_x0 = XC - 4.79
    loads = [Fet(blk, "pmos", 14.5, 0.2, 2, load_x0 + 1.16 * k, Y_LOAD) for k in range(8)]
    load_drains = [f.x + f.strips[1] for f in loads]
    y_vdd = Y_LOAD + 0.3 * 7.25
    for x_dummy, side in ((load_x0 - 0.58, -1), (load_x0 + 8 * 1.16, 1)):
        strips, polys = mos("pmos", 7.25, 0.2, 1, x_dummy, Y_LOAD)
        outer = strips[0] if side < 0 else strips[1]
        bar = gate_bar(x_dummy, polys, Y_LOAD + 7.25 + 0.18)
        rect("Metal1", min(bar.left, outer - 0.08), bar.bottom, max(bar.right, outer + 0.08), bar.top)
        rect("Metal1", outer - 0.08, Y_LOAD + 6.5, outer + 0.08, bar.top)
        via(outer, y_vdd, "Metal1", "Metal2")
    rect("Metal1", loads[0].g.left, loads[0].g.bottom, loads[-1].g.right, loads[0].g.top)

    y_ldp, y_ldn = Y_LOAD + 3.5, Y_LOAD + 6.5
    blk.hwire("Metal2", x_riser - 0.15, load_drains[6] + 0.15, y_ldp, 0.3)
    blk.hwire("Metal2", load_drains[1] - 0.15, mx(x_riser) + 0.15, y_ldn, 0.3)
    for k in range(0, 8, 2):
        via(load_drains[k], y_ldp, "Metal1", "Metal2")
    for k in range(1, 8, 2):
        via(load_drains[k], y_ldn, "Metal1", "Metal2")

    # dp/dn risers and the runs to the Cc taps
    rect("Metal3", x_riser - 0.15, y_dp, x_riser + 0.15, max(y_ldp, y_dl + 0.2))
    rect("Metal3", mx(x_riser) - 0.15, y_dn, mx(x_riser) + 0.15, y_ldn)
    via(x_riser, y_dp, "Metal2", "Metal3")
    via(x_riser, y_ldp, "Metal2", "Metal3")
    via(mx(x_riser), y_dn, "Metal2", "Metal3")
    via(mx(x_riser), y_ldn, "Metal2", "Metal3")
    vias(x_riser, y_dl, "Metal3", "Metal4")
    both("Metal4", x_dl, y_dl - 0.2, x_riser, y_dl + 0.2)

    # well and ties
    x_ntap = XC - 6.77
    for x in (x_ntap, mx(x_ntap) - 1.0):
        blk.tap("ntap1", x, Y_LOAD, 1.0, 7.25)
        via(x + 0.5, y_vdd, "Metal1", "Metal2")
    rect("NWell", XC - 7.5, Y_LOAD - 0.31, XC + 7.5, Y_REP + 4.0 + 0.31)

    # ---------------------------------------------------------------- replica
    # XPr left, XPd right, sharing the middle vdd strip
    xpr = Fet(blk, "pmos", 32, 0.5, 8, XC - 7.19, Y_REP)
    xpd = Fet(blk, "pmos", 32, 0.5, 8, XC - 0.15, Y_REP)
    rect("Metal1", xpr.g.left, xpr.g.bottom, xpd.g.right, xpr.g.top)
    y_rvdd = Y_REP + 1.2
    y_rgate = (xpr.g.bottom + xpr.g.top) / 2

    # ---------------------------------------------------------------- vdd, rvbp
    x_vdd, x_rvbp = XC + 7.3, XC + 6.0
    blk.hwire("Metal2", x_ntap, mx(x_ntap), y_vdd, 0.3)
    rect("Metal2", mx(x_ntap), y_vdd - 0.15, x_vdd + 0.3, y_vdd + 0.15)
    rect("Metal2", xpd.a.right - 0.1, y_rvdd - 0.15, x_vdd + 0.3, y_rvdd + 0.15)
    rect("Metal3", x_vdd - 0.5, 0.0, x_vdd + 0.5, y_rvdd + 0.2)
    via(x_vdd, y_vdd, "Metal2", "Metal3")
    via(x_vdd, y_rvdd, "Metal2", "Metal3")
    pin("vdd", x_vdd, 1.0)

    rect("Metal3", x_rvbp - 0.1, 0.0, x_rvbp + 0.1, y_rgate + 0.1)
    via(x_rvbp, Y_REP + 2.8, "Metal2", "Metal3")
    via(x_rvbp, y_rgate, "Metal1", "Metal3")
    pin("rvbp", x_rvbp)

    # ---------------------------------------------------------------- lg
    # Rl folded in four under each Cc, mirrored, both ends at the lower edge next to the d tap
    rl = d.pcell("rppd", w="0.5u", l="9.500u", NumberOfSegments=4, SegmentConnection="Serial")
    rl_x, rl_y = CC_X + 11.45, CC_Y + 0.9
    blk.place(rl, rl_x, rl_y)
    blk.place(rl, mx(rl_x), rl_y, flipx=True)
    y_pad = rl_y - 0.28
    x_rl_d, x_rl_g = rl_x + 6.25, rl_x + 0.25
    vias(x_rl_d, y_pad, "Metal1", "Metal4")
    both("Metal4", x_rl_d - 0.2, y_dl - 0.2, x_dl, y_pad + 0.2)
    y_lg = (loads[0].g.bottom + loads[0].g.top) / 2
    via(XC, y_lg, "Metal1", "Metal2")
    vias(x_rl_g, y_pad, "Metal1", "Metal2")
    both("Metal2", x_rl_g - 0.15, y_pad, x_rl_g + 0.15, y_lg)
    blk.hwire("Metal2", x_rl_g - 0.15, mx(x_rl_g) + 0.15, y_lg, 0.3)

    # ---------------------------------------------------------------- gp/gn bias
    # Rb folded in two under each Ck, mirrored and turned over so both ends face the g tap
    rb = d.pcell("rppd", w="0.5u", l="5.600u", NumberOfSegments=2, SegmentConnection="Serial")
    rb_x, rb_y = ck_right - 0.35, Y_PAIR + 5.0
    inst(rb, db.DTrans(db.DTrans.R180, db.DVector(rb_x, rb_y)))
    inst(rb, db.DTrans(db.DTrans.M0, db.DVector(mx(rb_x), rb_y)))
    y_rb_pad = rb_y + 0.28
    x_rb_g, x_rb_v = rb_x - 0.25, rb_x - 2.25
    vias(x_rb_g, y_rb_pad, "Metal1", "Metal4")
    both("Metal4", x_rb_g - 0.2, y_gl - 0.2, x_gl, y_rb_pad + 0.2)
    both("Metal4", x_rb_g - 0.2, y_gl - 0.2, x_rb_g + 0.2, y_rb_pad)

    # ---------------------------------------------------------------- vbn
    y_vbn = Y_MR + 2.6
    vias(x_rb_v, y_rb_pad, "Metal1", "Metal3")
    both("Metal3", x_rb_v - 0.15, y_rb_pad, x_rb_v + 0.15, y_vbn)
    blk.hwire("Metal3", x_rb_v - 0.15, mx(x_rb_v) + 0.15, y_vbn, 0.3)
    x_vbn = XC - 3.5
    via(x_vbn, Y_REP + 2.8, "Metal2", "Metal3")
    rect("Metal3", x_vbn - 0.1, Y_REP + 2.8, x_vbn + 0.1, y_vbn)

    # replica NMOS and its degeneration
    strips, polys = mos("nmos", 1.45, 0.13, 1, XC - 6.0, Y_MR)
    mr_gate = gate_bar(XC - 6.0, polys, Y_MR + 1.45 + 0.18)
    x_mg = (mr_gate.left + mr_gate.right) / 2
    y_mg = (mr_gate.bottom + mr_gate.top) / 2
    y_rr, y_mb = Y_MR + 0.435, Y_MR + 1.015
    mr_a = blk.hwire("Metal2", strips[0] - 0.25, strips[0] + 0.25, y_rr, 0.3)
    mr_b = blk.hwire("Metal2", strips[1] - 0.25, strips[1] + 0.25, y_mb, 0.3)
    via(strips[0], y_rr, "Metal1", "Metal2")
    via(strips[1], y_mb, "Metal1", "Metal2")
    via(x_mg, y_mg, "Metal1", "Metal3")
    rect("Metal3", x_mg - 0.1, y_mg, x_mg + 0.1, y_vbn)
    rect("Metal2", x_mg - 0.15, mr_b.bottom, mr_b.right, y_mg)

    rr = d.pcell("rppd", w="0.5u", l="11.500u", NumberOfSegments=2, SegmentConnection="Serial")
    rr_x, rr_y = CC_X + 10.2, CC_Y + 14.6
    inst(rr, db.DTrans(db.DTrans.R180, db.DVector(rr_x, rr_y)))
    y_rr_pad = rr_y + 0.28
    x_rr_m, x_rr_s = rr_x - 0.25, rr_x - 2.25
    via(x_rr_m, y_rr_pad, "Metal1", "Metal2")
    rect("Metal2", x_rr_m - 0.15, y_rr - 0.15, x_rr_m + 0.15, y_rr_pad)
    rect("Metal2", x_rr_m - 0.15, y_rr - 0.15, mr_a.right, y_rr + 0.15)

    # ---------------------------------------------------------------- vss
    x_vss = XC - 8.15
    blk.tap("ptap1", x_vss - 0.3, Y_MR, 0.6, 1.45)
    y_vss_top = Y_MR + 1.2
    via(x_rr_s, y_rr_pad, "Metal1", "Metal2")
    y_rs = y_rr_pad + 0.9
    rect("Metal2", x_rr_s - 0.15, y_rr_pad, x_rr_s + 0.15, y_rs + 0.15)
    rect("Metal2", x_rr_s - 0.15, y_rs - 0.15, x_vss + 0.15, y_rs + 0.15)
    rect("Metal2", x_vss - 0.15, y_vss_top, x_vss + 0.15, y_rs + 0.15)
    via(x_vss, y_vss_top, "Metal1", "Metal3")
    rect("Metal3", x_vss - 0.2, 0.0, x_vss + 0.2, y_vss_top + 0.1)
    pin("vss", x_vss, 1.0)

    # ---------------------------------------------------------------- switches
    # XK0..XK5 drain to tail, gates on a bar below so q and l drop straight to the pins.
    xa = XC - 6.55
    blk.tap("ptap1", x_vss - 0.3, Y_SW, 0.6, 4.0)
    blk.tap("ptap1", XC + 7.84, Y_SW, 0.6, 4.0)
    via(x_vss, Y_SW + 0.4, "Metal1", "Metal3")
    for x in (x_vss, XC + 8.14):
        rect("Metal1", x - 0.22, Y_SW + 3.5, x + 0.22, Y_RAIL + 0.1)
    rect("Metal1", x_vss - 0.22, Y_RAIL - 0.1, XC + 8.36, Y_RAIL + 0.1)

    y_gbar = Y_SW - 0.52
    y_g = y_gbar + 0.17

    def feed(x, y_top, name):
        rect("Metal2", x - 0.1, 0.3, x + 0.1, y_top)
        via(x, 0.4, "Metal2", "Metal3")
        pin(name, x)

    small = [(0, 1.0, 1, xa), (1, 2.0, 2, xa + 1.81), (2, 4.0, 2, xa + 4.13)]
    for bit, w, ng, x in small:
        strips, polys = mos("nmos", w, 0.13, ng, x, Y_SW)
        wf = w / ng
        x_q = x + 0.66 - 0.9
        gate_bar(x, polys, y_gbar, left=x_q - 0.15)
        via(x_q, y_g, "Metal1", "Metal2")
        feed(x_q, y_g, f"q{bit}")
        y_l, y_t = Y_SW + 0.25, Y_SW + wf - 0.25
        via(strips[1], y_l, "Metal1", "Metal2")
        feed(strips[1], y_l, f"l{bit}")
        sources = strips[0::2]
        for s in sources:
            via(s, y_t, "Metal1", "Metal2")
        rect("Metal2", sources[0] - 0.145, y_t - 0.1, sources[-1] + 0.145, y_t + 0.1)
        rect("Metal2", sources[0] - 0.1, y_t, sources[0] + 0.1, y_tail_bus)

    # XK3..XK5 as seven 8 um cells on one tail diffusion
    g0 = xa + 6.45
    group = []
    for k in range(7):
        strips, polys = mos("nmos", 8.0, 0.13, 2, g0 + 1.02 * k, Y_SW)
        group.append((strips, polys, g0 + 1.02 * k))
    members = {3: [0], 4: [1, 2], 5: [3, 4, 5, 6]}
    y_l = Y_SW + 0.3
    for bit, cells in members.items():
        bars = [gate_bar(group[c][2], group[c][1], y_gbar) for c in cells]
        left = bars[0].left if bit != 3 else g0 - 0.24 - 0.15
        rect("Metal1", left, bars[0].bottom, bars[-1].right, bars[0].top)
        x_q = g0 - 0.24 if bit == 3 else group[cells[1]][0][1]
        via(x_q, y_g, "Metal1", "Metal2")
        feed(x_q, y_g, f"q{bit}")
        middles = [group[c][0][1] for c in cells]
        for s in middles:
            via(s, y_l, "Metal1", "Metal2")
        rect("Metal2", middles[0] - 0.145, y_l - 0.15, middles[-1] + 0.145, y_l + 0.15)
        feed(middles[0], y_l, f"l{bit}")
    tail_strips = sorted({s for strips, _, _ in group for s in strips[0::2]})
    for s in tail_strips:
        via(s, y_tail_bus, "Metal1", "Metal2")
    rect("Metal2", xa + 0.05, y_tail_bus - 0.15, tail_strips[-1] + 0.145, y_tail_bus + 0.15)

    return blk, ports

# Cross-coupled pair of the x negative conductance, without its tail (group negx_rf).

# rppd bias feeds, folded at 0.9 um pitch
BIAS_L, BIAS_SEGMENTS, BIAS_PITCH = 77.0, 9, 0.9
SEGMENT_L = round(BIAS_L / BIAS_SEGMENTS / 0.005) * 0.005   # kept on the 5 nm grid
EXTBLOCK = (111, 0)
CAP = 6.0
LANDING = 2.5            # bottom plate landing beyond the plate edge (Block.mim)


def bias_resistor(blk, x, y, flipx=False):
    """rppd of BIAS_L folded at BIAS_PITCH; returns the centres of its bottom (first) and top (last) pads."""
    pc = blk.d.pcell("rppd", w="0.5u", l=f"{SEGMENT_L:.3f}u", NumberOfSegments=BIAS_SEGMENTS,
                     SegmentConnection="Serial", SegmentSpacing=f"{BIAS_PITCH}u")
    t = blk.place(pc, x, y, flipx)
    pads = blk.d.shapes_of(pc, "Metal1", 2)
    first = min(pads, key=lambda b: (b.left, b.bottom))
    last = max(pads, key=lambda b: (b.left, b.bottom))

    # At 0.9 um pitch the segments' pSD and EXTBlock leave notches under 0.31 um, so one
    # block of each is drawn over the resistor.
    body = pc.dbbox()
    implant = t * db.DBox(body.left + 0.02, body.bottom, body.right - 0.02, body.top)
    blk.rect("pSD", implant.left, implant.bottom, implant.right, implant.top)
    blk.cell.shapes(blk.d.ly.layer(*EXTBLOCK)).insert(t * body)
    return (t * first).center(), (t * last).center()


def draw_negx_rf(d, labels=True):
    blk = Block(d, "negx_rf", labels)
    xc = 10.4
    y_res = 0.61
    body = SEGMENT_L
    # The tap keeps 0.31 um of pSD to the resistors' EXTBlock (EXTB.c) and 0.30 um to the
    # gates (pSD.j), which sets the pair's height.
    y_tap = y_res + body + 0.61 + 0.31 + 0.03
    y_fet = y_tap + 0.5 + 0.03 + 0.30
    y_top = y_fet + 1.9
    y_cap = 3.0
    ports = {}

    # Bias resistors side by side, XRbp left and XRbn its mirror image, so both gates see the
    # same feed. Their gate ends are the inner top pads and vg the outer bottom ones.
    x_res = xc - 0.3 - 7.9
    vg_p, gp_end = bias_resistor(blk, x_res, y_res)
    vg_n, gn_end = bias_resistor(blk, 2 * xc - x_res, y_res, flipx=True)

    # Coupling caps over the resistors, mirrored, with XCkp (gp over xn) on the left. Both bottom
    # plates land next to the centre line, where the x nets cross.
    x_cap = xc - 0.6 - LANDING - CAP
    gp_land, xn_land = blk.mim(CAP, CAP, x_cap, y_cap, "top", "right")
    gn_land, xp_land = blk.mim(CAP, CAP, 2 * xc - x_cap - CAP, y_cap, "top", "left")

    # Pair side by side, XMn the mirror image of XMp (the PCell is symmetric), drains on the
    # middle strip and sources on the outer strips joined across the centre.
    gap = 0.8
    fet_p = Fet(blk, "nmos", 2.6, 0.2, 2, xc - gap - 1.46, y_fet)
    fet_n = Fet(blk, "nmos", 2.6, 0.2, 2, xc + gap, y_fet)
    blk.tap("ptap1", xc - 3.6, y_tap, 7.2, 0.5)

    # tail
    y_a = fet_p.a.center().y
    blk.hwire("Metal2", fet_p.a.right - 0.1, fet_n.a.left + 0.1, y_a, 0.3)
    blk.via(xc, y_a, "Metal2", "Metal3")
    blk.vwire("Metal3", xc, y_a - 0.15, y_top, 0.3)
    ports["ntail"] = (xc, y_top - 0.3)

    # gates
    y_g = gp_end.y
    for fet, end, land, side in ((fet_p, gp_end, gp_land, -1), (fet_n, gn_end, gn_land, 1)):
        x_gate = fet.g.center().x + side * (1.46 / 2 + 0.45)
        y_gate = fet.g.center().y
        if side < 0:
            blk.rect("Metal1", x_gate - 0.145, fet.g.bottom, fet.g.left, fet.g.top)
        else:
            blk.rect("Metal1", fet.g.right, fet.g.bottom, x_gate + 0.145, fet.g.top)
        blk.via(x_gate, y_gate, "Metal1", "Metal2")
        blk.vwire("Metal2", x_gate, y_g - 0.15, y_gate + 0.15, 0.3)
        blk.via(end.x, end.y, "Metal1", "Metal2")
        blk.hwire("Metal2", min(end.x, land.x) - 0.15, max(end.x, land.x) + 0.15, y_g, 0.3)
        blk.vwire("Metal4", land.x, y_g - 0.15, land.y, 0.3)
        blk.via(land.x, y_g, "Metal2", "Metal4")
        blk.rect("Metal3", land.x - 0.2, y_g - 0.2, land.x + 0.2, y_g + 0.2)

    # Each drain rises on Metal3 to its pad and drops to the opposite cap's bottom plate over a
    # Metal3 run below the pair and a Metal4 drop. The runs sit at two heights, so the nets
    # cross once (Metal3 under Metal4) and still have the same total length.
    for fet, land, y_run, name in ((fet_p, xp_land, y_tap - 0.3, "xp"), (fet_n, xn_land, y_tap + 0.25, "xn")):
        x_d = fet.b.center().x
        blk.via(x_d, fet.b.center().y, "Metal2", "Metal3")
        blk.vwire("Metal3", x_d, y_run - 0.15, y_top, 0.3)
        blk.hwire("Metal3", min(x_d, land.x) - 0.15, max(x_d, land.x) + 0.15, y_run, 0.3)
        blk.via(land.x, y_run, "Metal3", "Metal4")
        blk.vwire("Metal4", land.x, land.y, y_run + 0.15, 0.3)
        ports[name] = (x_d, y_top - 0.3)

    # vg along the bottom, up the left edge
    x_vg = xc - 10.1
    for end in (vg_p, vg_n):
        blk.via(end.x, end.y, "Metal1", "Metal2")
    blk.hwire("Metal2", x_vg - 0.15, vg_n.x + 0.15, vg_p.y, 0.3)
    blk.via(x_vg, vg_p.y, "Metal2", "Metal3")
    blk.vwire("Metal3", x_vg, vg_p.y - 0.15, y_top, 0.3)
    ports["vg"] = (x_vg, y_top - 0.3)

    # vss from the tap, up the right edge
    x_vss, y_vss = xc + 3.3, y_tap + 0.25
    blk.via(x_vss, y_vss, "Metal1", "Metal3")
    blk.rect("Metal2", x_vss - 0.2, y_vss - 0.2, x_vss + 0.2, y_vss + 0.2)
    blk.hwire("Metal3", x_vss - 0.15, 2 * xc - x_vg + 0.15, y_vss, 0.3)
    blk.vwire("Metal3", 2 * xc - x_vg, y_vss - 0.15, y_top, 0.3)
    ports["vss"] = (2 * xc - x_vg, y_top - 0.3)

    # A vg stub mirrors the vss run, so the two gates see the same wiring.
    blk.hwire("Metal3", x_vg - 0.15, 2 * xc - x_vss + 0.15, y_vss, 0.3)

    return blk, blk.pads(ports)



# Varactor bank on the gyrator y node (cell varbank).

# rfnmos cells of l 0.4 um and 0.8 um fingers
FINGER_W, GATE_L = 0.8, 0.4
RF_WIDTH = 3.08          # PCell width with its guard ring
RING = 0.32              # guard ring band (Activ and Metal1)
GATE_RING_Y = 0.86       # centre of the gate ring's lower Metal1 edge
FIRST_PAD_Y = 1.30       # lowest diffusion pad (Metal2)

# rppd feeds, folded at 0.9 um pitch
FEED_L, FEED_SEGMENTS, FEED_PITCH = 77.0, 7, 0.9


def feed_resistor(blk, x, y):
    """rppd of FEED_L folded at FEED_PITCH; returns its bottom (first) and top (last) Metal1 pads."""
    pc = blk.d.pcell("rppd", w="0.5u", l=f"{FEED_L / FEED_SEGMENTS:.3f}u", NumberOfSegments=FEED_SEGMENTS,
                     SegmentConnection="Serial", SegmentSpacing=f"{FEED_PITCH}u")
    blk.place(pc, x, y)
    pads = [b.moved(db.DVector(x, y)) for b in blk.d.shapes_of(pc, "Metal1", 2)]
    first = min(pads, key=lambda b: (b.left, b.bottom))
    last = max(pads, key=lambda b: (b.left, b.bottom))
    return first, last


def draw_varbank(d, labels=True):
    blk = Block(d, "varbank", labels)
    y0 = 0.8
    band = FEED_PITCH * (3 * FEED_SEGMENTS - 1) + 0.5
    xc = band / 2 + 0.2

    # One rfnmos a group and side, so each y sees three gate rings only. The yp cells sit
    # left of the centre line and the yn cells are their mirror images, b0 innermost and b1
    # outermost, so every group has its yp and yn halves at equal distance from the axis.
    groups = [("b0", 8), ("tune", 12), ("b1", 16)]
    cells = {}
    heights = []
    for k, (name, fingers) in enumerate(groups):
        pc = d.pcell("rfnmos", w=f"{FINGER_W * fingers:.1f}u", l=f"{GATE_L}u", ng=str(fingers))
        heights.append(pc.dbbox().height())
        blk.place(pc, xc - RF_WIDTH * (k + 1), y0)
        blk.place(pc, xc + RF_WIDTH * (k + 1), y0, flipx=True)
        cells[name] = (xc - RF_WIDTH * (k + 0.5), xc + RF_WIDTH * (k + 0.5))
    bank_top = y0 + max(heights)

    # Abutted guard rings leave a 0.06 um slot in Activ and Metal1, which is filled.
    joints = [(0, heights[0])] + [(side * k, min(heights[k - 1], heights[k])) for k in (1, 2) for side in (-1, 1)]
    for k, h in joints:
        xe = xc + RF_WIDTH * k
        for layer in ("Activ", "Metal1"):
            blk.rect(layer, xe - RING - 0.03, y0 + 0.03, xe + RING + 0.03, y0 + h - 0.03)

    # gate rings to the y buses below
    y_bus = 0.45
    for side in (0, 1):
        xs = [cells[name][side] for name, _ in groups]
        for x in xs:
            blk.via(x, y0 + GATE_RING_Y, "Metal1", "Metal2")
            blk.vwire("Metal2", x, y_bus - 0.15, y0 + GATE_RING_Y + 0.15, 0.3)
        blk.hwire("Metal2", min(xs) - 0.15, max(xs) + 0.15, y_bus, 0.3)

    # feed resistors above the bank
    body = FEED_L / FEED_SEGMENTS
    y_res = bank_top + 0.31 + 0.61 + 0.05
    x_res = 0.2
    feeds = {}
    for k, name in enumerate(["b0", "b1", "tune"]):
        feeds[name] = feed_resistor(blk, x_res + FEED_PITCH * FEED_SEGMENTS * k, y_res)

    # At 0.9 um pitch the segments' pSD and EXTBlock leave notches under 0.31 um, so one
    # block of each is drawn over the whole band.
    blk.rect("pSD", x_res - 0.18, y_res - 0.61, x_res + band + 0.18, y_res + body + 0.61)
    blk.cell.shapes(d.ly.layer(*EXTBLOCK)).insert(
        db.DBox(x_res - 0.2, y_res - 0.61, x_res + band + 0.2, y_res + body + 0.61))

    # control nodes
    # The diffusion bars rise to one Metal3 track a group and a Metal2 link drops from the
    # feed. Tracks cross the bank only on Metal3, which no cell uses.
    for k, name in enumerate(["b1", "tune", "b0"]):
        yt = bank_top + 0.37 + 0.55 * k
        first, _ = feeds[name]
        lx, ly = first.center().x, first.center().y
        for x in cells[name]:
            blk.vwire("Metal2", x, y0 + FIRST_PAD_Y, yt + 0.15, 0.3)
            blk.via(x, yt, "Metal2", "Metal3")
        blk.via(lx, ly, "Metal1", "Metal2")
        blk.vwire("Metal2", lx, min(ly, yt) - 0.15, max(ly, yt) + 0.15, 0.3)
        blk.via(lx, yt, "Metal2", "Metal3")
        xs = [*cells[name], lx]
        blk.hwire("Metal3", min(xs) - 0.15, max(xs) + 0.15, yt, 0.3)

    # pads
    y_top = y_res + body + 0.61
    ports = {}
    for name, port in (("b0", "b0"), ("b1", "b1"), ("tune", "vtune")):
        _, last = feeds[name]
        px, py = last.center().x, last.center().y
        blk.via(px, py, "Metal1", "Metal3")
        blk.rect("Metal2", px - 0.2, py - 0.2, px + 0.2, py + 0.2)
        ports[port] = (px, y_top - 0.3)

    # vss from the merged guard ring between the two b0 cells
    y_ring = y0 + heights[0] - 0.03 - RING / 2
    py = y_res + body + 0.28
    blk.via(xc, y_ring, "Metal1", "Metal2")
    blk.vwire("Metal2", xc, y_ring - 0.15, py + 0.15, 0.3)
    blk.via(xc, py, "Metal2", "Metal3")
    ports["vss"] = (xc, y_top - 0.3)

    for side, net in ((0, "yp"), (1, "yn")):
        x = cells["tune"][side]
        blk.via(x, y_bus, "Metal2", "Metal3")
        ports[net] = (x, 0.3)

    return blk, blk.pads(ports)



# Current-mirror array of the Lanvara core (group mirrors).

ROWS, COLUMNS = 8, 15
PITCH_X, PITCH_Y = 4.8, 5.4
LENGTH = 3.75
DAC_WIDTH, UNIT_WIDTH = 3.6, 3.0
X0, Y0 = 1.0, 0.35
ACTIVE = 4.43
TOP_ALIGN = 4.55
TRACKS = [1.85, 2.4, 2.95, 3.5, 4.05]
GATE_Y = TOP_ALIGN + 0.18 + 0.17
DAC = {"l0", "l1", "l2", "l3", "l4", "l5"}

# trunks and top pads, left to right; tail1 and tail2 mirror about the centre line
TRUNKS = ["tail1", "rvbp", "l1", "l3", "l5", "gvbp", "ibias",
          "k", "l4", "l2", "l0", "ntail", "vgb", "tail2"]
TRUNK_PITCH = 1.1


def arrangement():
    """Slot map: grid[row][column] is a drain net, ("diode", string, unit) or None for a dummy."""
    grid = [[None] * COLUMNS for _ in range(ROWS)]

    def quad(rows, column, net):
        for r in rows:
            grid[r][column] = net
            grid[r][COLUMNS - 1 - column] = net

    # Diode at the centre, strings of three side by side. The six strings sit
    # point-symmetric about the array centre (column 7, between rows 3 and 4),
    # so every leg placed around them shares the diode's centroid.
    strings = [(3, 4), (3, 8), (4, 4), (4, 8), (2, 6), (5, 6)]
    for index, (r, c) in enumerate(strings):
        for offset, unit in enumerate("abc"):
            grid[r][c + offset] = ("diode", index, unit)

    # Single units on the centre column, next to the centroid
    grid[3][7] = "l0"
    grid[4][7] = "k"

    # DAC legs and gvbp in quads: (c, r), (14-c, r), (c, 7-r), (14-c, 7-r).
    # Each quad is symmetric about both centre lines, so linear gradients cancel
    # in every leg. The largest legs fill the rows next to the diode.
    for column, net in [(3, "gvbp"), (2, "gvbp"), (1, "l3"), (0, "l3")]:
        quad((3, 4), column, net)
    for column, net in [(5, "l2"), (4, "l4"), (3, "l5"), (2, "l4"), (1, "l5"), (0, "l4")]:
        quad((2, 5), column, net)
    for column, net in [(6, "l5"), (5, "l5"), (4, "l4"), (3, "l5"), (2, "l5"), (1, "l5"), (0, "l5")]:
        quad((1, 6), column, net)
    grid[1][7] = grid[6][7] = "l1"

    # Outer rows: ntail and rvbp in quads, vgb on the centre column
    for column, net in [(6, "ntail"), (5, "ntail"), (3, "rvbp"), (2, "ntail"), (1, "ntail")]:
        quad((0, 7), column, net)
    grid[0][7] = grid[7][7] = "vgb"

    # The two common-mode sinks share one quad on opposite diagonals, so each
    # keeps the array centroid and the pair matches each other.
    grid[0][4] = grid[7][10] = "tail1"
    grid[0][10] = grid[7][4] = "tail2"

    # Corner slots of the outer rows stay dummies (four spares)
    return grid


def draw_mirrors(d, labels=True):
    blk = Block(d, "mirrors", labels)
    grid = arrangement()
    width = X0 + (COLUMNS + 1) * PITCH_X + ACTIVE + 1.0
    centre = width / 2
    trunk_x = {net: centre + (i - (len(TRUNKS) - 1) / 2) * TRUNK_PITCH for i, net in enumerate(TRUNKS)}

    def column_x(c):
        return X0 + (c + 1) * PITCH_X

    def row_y(r):
        return Y0 + r * PITCH_Y

    trunk_low = {}
    for r in range(ROWS):
        yb = row_y(r)

        # substrate tie row with a Metal2 strap
        blk.tap("ptap1", 0.2, yb, width - 0.4, 0.5)
        blk.rect("Metal2", 0.2, yb + 0.05, width - 0.2, yb + 0.45)
        for c in range(-1, COLUMNS + 1):
            blk.via(column_x(c) + 2.2, yb + 0.25, "Metal1", "Metal2", 4, 1)

        # units
        drains = {}
        active = []
        for c in range(-1, COLUMNS + 1):
            slot = grid[r][c] if 0 <= c < COLUMNS else None
            x = column_x(c)
            unit_width = DAC_WIDTH if slot is None or slot in DAC else UNIT_WIDTH
            y = yb + TOP_ALIGN - unit_width
            fet = Fet(blk, "nmos", unit_width, LENGTH, 1, x, y)
            drain_x, source_x = x + fet.strips[0], x + fet.strips[1]

            if slot is None:
                # dummy: both strips down to the tie row, gate bar onto the left strip
                for sx in (drain_x, source_x):
                    blk.rect("Metal1", sx - 0.08, yb + 0.2, sx + 0.08, y + 0.1)
                blk.rect("Metal1", drain_x - 0.08, y + unit_width - 0.1, x + 0.5, yb + GATE_Y + 0.13)
                continue
            active.append(x)

            if isinstance(slot, tuple):
                _, _, unit = slot
                if unit == "a":
                    # diode connection: top drain up to the row's gate line
                    blk.rect("Metal1", drain_x - 0.08, y + unit_width - 0.1, drain_x + 0.08, yb + GATE_Y)
                if unit in "ab":
                    # series node to the next unit of the string
                    next_drain = column_x(c + 1) + fet.strips[0]
                    blk.rect("Metal1", source_x - 0.08, yb + 2.8, next_drain + 0.08, yb + 3.2)
                else:
                    blk.rect("Metal1", source_x - 0.08, yb + 0.2, source_x + 0.08, y + 0.1)
                continue

            blk.rect("Metal1", source_x - 0.08, yb + 0.2, source_x + 0.08, y + 0.1)
            drains.setdefault(slot, []).append((drain_x, fet.a))

        # gate line over every active unit of the row
        blk.rect("Metal1", min(active) + 0.34, yb + GATE_Y - 0.13, max(active) + LENGTH + 0.34, yb + GATE_Y + 0.13)
        gx = trunk_x["ibias"]
        blk.via(gx, yb + GATE_Y, "Metal1", "Metal4")
        blk.rect("Metal2", gx - 0.3, yb + GATE_Y - 0.15, gx + 0.3, yb + GATE_Y + 0.15)
        blk.rect("Metal3", gx - 0.3, yb + GATE_Y - 0.15, gx + 0.3, yb + GATE_Y + 0.15)
        trunk_low.setdefault("ibias", yb + GATE_Y)

        # drain tracks, one per net of the row
        for track, net in zip(TRACKS, sorted(drains, key=TRUNKS.index)):
            ty = yb + track
            xs = [dx for dx, _ in drains[net]] + [trunk_x[net]]
            blk.hwire("Metal3", min(xs) - 0.145, max(xs) + 0.145, ty, 0.3)
            for dx, bar in drains[net]:
                # Via2 only: the Fet's own Via1 on the drain bar already reaches the strip,
                # and a second Via1 near it would break the via spacing.
                blk.via(dx, ty, "Metal2", "Metal3")
                blk.rect("Metal2", dx - 0.145, min(ty - 0.1, bar.bottom), dx + 0.145, max(ty + 0.1, bar.top))
            blk.via(trunk_x[net], ty, "Metal3", "Metal4")
            trunk_low.setdefault(net, ty)

    # vss: edge spines and the bottom strap
    top_row = row_y(ROWS - 1)
    for sx in (0.4, width - 0.4):
        blk.vwire("Metal2", sx, Y0, top_row + 0.5, 0.4)
        blk.via(sx, Y0 + 0.25, "Metal2", "Metal3")
    blk.rect("Metal3", 0, 0, width, 1.2)
    for c in range(-1, COLUMNS + 1):
        blk.via(column_x(c) + 2.2, Y0 + 0.25, "Metal2", "Metal3", 4, 1)

    # trunks up to the pads on the top edge
    pad_bottom = top_row + GATE_Y + 0.55
    pad_top = pad_bottom + 0.8
    ports = {"vss": (width / 2, 0.6)}
    blk.label("Metal3", width / 2, 0.6, "vss")
    for net in TRUNKS:
        x = trunk_x[net]
        py = (pad_bottom + pad_top) / 2
        blk.vwire("Metal4", x, trunk_low[net] - 0.15, pad_top, 0.3)
        blk.rect("Metal3", x - 0.4, pad_bottom, x + 0.4, pad_top)
        blk.via(x, py, "Metal3", "Metal4", 2, 2)
        blk.label("Metal3", x, py, net)
        ports[net] = (x, py)
    return blk, ports



CHANNEL_PITCH = 0.7

def channel(blk, y0, rows, pins, toward):
    """Metal3 tracks, one row of nets each; pins: net -> [(x, y, kind)]. kind 'up'/'down' is a
    Metal3 pad on a block edge facing the channel from below/above, 'lane' a Metal4 lane end,
    'edge' a free track end."""
    ys = {}
    for i, row in enumerate(rows):
        spans = []
        for net in row:
            xs = [p[0] for p in pins[net]]
            lo, hi = min(xs) - 0.3, max(xs) + 0.3
            for a, b, other in spans:
                if lo < b + 0.25 and a < hi + 0.25:
                    raise SystemExit(f"core: {net} and {other} overlap in channel row {i}")
            spans.append((lo, hi, net))
            ys[net] = y0 + i * CHANNEL_PITCH
            blk.hwire("Metal3", lo, hi, ys[net], 0.3)
    for net, plist in pins.items():
        ty = ys[net]
        for x, y, kind in plist:
            if kind in ("up", "down"):
                # leave the block on Metal3 before dropping to Metal2
                yo = y + 0.8 if kind == "up" else y - 0.8
                blk.vwire("Metal3", x, min(y, yo), max(y, yo), 0.3)
                blk.via(x, yo, "Metal2", "Metal3")
                blk.vwire("Metal2", x, min(yo, ty) - 0.1, max(yo, ty) + 0.1, 0.3)
                blk.via(x, ty, "Metal2", "Metal3")
            elif kind == "lane":
                blk.vwire("Metal4", x, min(y, ty) - 0.2, max(y, ty) + 0.2, 0.4)
                blk.via(x, ty, "Metal3", "Metal4")
    return ys


def build_core(d):
    """Blocks placed around the gyrator and joined through two channels and a side lane group."""
    parts = {}
    for name, draw in (("mirrors", draw_mirrors), ("negr_rf", draw_negr_rf), ("varbank", draw_varbank),
                       ("negx_rf", draw_negx_rf), ("gyr_rf", draw_gyr_rf)):
        parts[name] = draw(d, labels=False)

    top = Block(d, "lanvara_core")
    def put(g, x, y, mirror_y=False):
        blk, ports = parts[g]
        t = db.DTrans(db.DVector(x, y))
        if mirror_y:
            t = t * db.DTrans(db.DTrans.M0)
        top.cell.insert(db.DCellInstArray(blk.cell.cell_index(), t))
        return {k: t * db.DPoint(*v) for k, v in ports.items()}

    gyr_w = parts["gyr_rf"][0].cell.dbbox().right
    GX = 3.0
    MX = round(GX + gyr_w / 2 - parts["mirrors"][0].cell.dbbox().width() / 2, 1)
    right = GX + gyr_w + 1.0 + 8 * 1.0 + 0.5
    right = max(right, 3.0 + 18.9 + 1.5 + 57.9 + 1.5 + 20.8)
    HA, HB = 9.0, 10.0
    GY = 44.4 + HA
    g_h = 70.485
    TY = GY + g_h + HB
    m = put("mirrors", MX, 0.0)
    g = put("gyr_rf", GX, GY)
    vb = put("varbank", 3.0, TY)
    nr = put("negr_rf", 23.4, TY)
    nx = put("negx_rf", right - 20.8, TY + 12.845, mirror_y=True)
    lane_top = GY + g_h - 0.5
    side = {net: GX + gyr_w + 1.0 + i for i, net in enumerate(["l0", "l1", "l2", "l3", "l4", "l5", "rvbp", "ntail"])}

    def gl(net, where, y):
        p = g[(net, where)]
        return (p.x, y, "lane")

    # channel A: mirror array to the gyrator and the side lanes
    ya = 44.4 + 1.0
    pins_a = {
        "vss": [(1.5, 0.6, "lane"), gl("vss", "left", GY + 0.5)],
        "k": [(m["k"].x, m["k"].y, "up"), gl("k", "right", GY + 0.5)],
        "tail1": [(m["tail1"].x, m["tail1"].y, "up"), gl("tail1", "left", GY + 0.5)],
        "vgb": [(m["vgb"].x, m["vgb"].y, "up"), gl("vgb", "right", GY + 0.5)],
        "gvbp": [(m["gvbp"].x, m["gvbp"].y, "up"), gl("vbp", "left", GY + 0.5)],
        "tail2": [(m["tail2"].x, m["tail2"].y, "up"), gl("tail2", "right", GY + 0.5)],
        "ibias": [(0.5, 0, "edge"), (m["ibias"].x, m["ibias"].y, "up")],
    }
    for net in side:
        pins_a[net] = [(m[net].x, m[net].y, "up"), (side[net], 0, "side")]
    rows_a = [["vss", "k"], ["tail1", "vgb"], ["gvbp", "tail2"], ["ibias", "l0"], ["rvbp"], ["l1"], ["l3"], ["l5"], ["l4"], ["l2"], ["ntail"]]
    ys_a = channel(top, ya, rows_a, pins_a, "up")

    # channel B: gyrator tops to the negative resistance, varactors and x negative conductance
    yb = GY + g_h + 0.8
    pins_b = {
        "yp": [(vb["yp"].x, vb["yp"].y, "down"), (nr["yp"].x, nr["yp"].y, "down"), gl("yp", "left", lane_top)],
        "yn": [(vb["yn"].x, vb["yn"].y, "down"), (nr["yn"].x, nr["yn"].y, "down"), gl("yn", "right", lane_top)],
        "xp": [(0.5, 0, "edge"), (nx["xp"].x, nx["xp"].y, "down"), gl("xp", "left", lane_top)],
        "xn": [(right, 0, "edge"), (nx["xn"].x, nx["xn"].y, "down"), gl("xn", "right", lane_top)],
        "vg": [(nx["vg"].x, nx["vg"].y, "down"), gl("vg", "right", lane_top)],
        "vdd": [(nr["vdd"].x, nr["vdd"].y, "down"), gl("vdd", "right", lane_top)],
        "vss": [(1.5, 0, "lane"), (nr["vss"].x, nr["vss"].y, "down"), (nx["vss"].x, nx["vss"].y, "down"), gl("vss", "right", lane_top)],
        "ntail": [(nx["ntail"].x, nx["ntail"].y, "down"), (side["ntail"], 0, "side")],
    }
    for i in range(6):
        pins_b[f"q{i}"] = [(0.5, 0, "edge"), (nr[f"q{i}"].x, nr[f"q{i}"].y, "down")]
    for net in ["l0", "l1", "l2", "l3", "l4", "l5", "rvbp"]:
        pins_b[net] = [(nr[net].x, nr[net].y, "down"), (side[net], 0, "side")]
    rows_b = [["q0", "l0"], ["q1", "l1"], ["q2", "l2"], ["q3", "l3"], ["q4", "l5"], ["q5", "rvbp"], ["yp", "l4"],
              ["yn", "ntail"], ["xp"], ["vdd", "vg"], ["vss"], ["xn"]]
    ys_b = channel(top, yb, rows_b, pins_b, "down")

    # side lanes from channel A to channel B
    for net, x in side.items():
        y1 = ys_a[net]; y2 = ys_b[net]
        top.vwire("Metal4", x, y1 - 0.2, y2 + 0.2, 0.4)
        top.via(x, y1, "Metal3", "Metal4"); top.via(x, y2, "Metal3", "Metal4")

    # vss risers: mirror strap at the bottom, varactor ties at the top
    top.hwire("Metal3", 1.0, MX + 1.0, 0.6, 1.2)
    top.via(1.5, 0.6, "Metal3", "Metal4", 2, 2)
    top.vwire("Metal4", 1.5, 0.4, ys_b["vss"] + 0.2, 0.4)
    top.via(1.5, ys_a["vss"], "Metal3", "Metal4"); top.via(1.5, ys_b["vss"], "Metal3", "Metal4")
    vy = vb["vss"]
    top.vwire("Metal3", vy.x, vy.y, vy.y + 1.1, 0.3)
    top.hwire("Metal3", 1.2, vy.x + 0.15, vy.y + 1.1, 0.3)
    top.via(1.5, vy.y + 1.1, "Metal3", "Metal4")
    top.vwire("Metal4", 1.5, ys_b["vss"], vy.y + 1.3, 0.4)

    # ports
    for net in ["ibias"]:
        top.label("Metal3", 0.6, ys_a[net], net)
    for net in ["xp", "q0", "q1", "q2", "q3", "q4", "q5"]:
        top.label("Metal3", 0.6, ys_b[net], net)
    top.label("Metal3", right - 0.1, ys_b["xn"], "xn")
    top.label("Metal3", 3.0, 0.6, "vss")
    top.label("Metal3", nr["vdd"].x + 0.0, ys_b["vdd"], "vdd")
    for net in ["b0", "b1", "vtune"]:
        top.label("Metal3", vb[net].x, vb[net].y, net)

    return top


def write_png(d, cell, path, width=480):
    """Plot of the drawn core with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layer_props(os.path.join(KL, "tech", "sg13g2.lyp"))
    index = view.show_layout(d.ly, False)
    view.active_cellview().cell = cell
    view.load_layer_props(os.path.join(KL, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    view.save_image(path, width, int(width * box.height() / box.width()))
    del index


def main(argv):
    out = argv[1] if len(argv) > 1 else "build/gds/lanvara_core.gds"
    d = Drawing()
    top = build_core(d)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    d.ly.write(out)
    box = top.cell.dbbox()
    print(f"layout: wrote {out}, {top.cell.name} {box.width():.2f} x {box.height():.2f} um")
    if "--png" in argv:
        png = argv[argv.index("--png") + 1]
        write_png(d, top.cell, png)
        print(f"layout: wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
