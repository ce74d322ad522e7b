"""The farthest part of N+Activ in PWell from a substrate tie, against LU.b's 20 um.

LU.b of the SG13G2 rules asks that every portion of N+Activ in PWell lie within 20 um of a
pSD-PWell tie. The kit's KLayout deck, which signoff runs, flags only an N+Activ shape that lies
wholly beyond that reach, so a long device or a row with one end near a tie passes there. This
measures each part: the Euclidean distance from the farthest point of N+Activ to the nearest tie.

It reads the layers as the kit's deck derives them (ihp-sg13g2.drc): N+Activ is Activ outside pSD
and nSD's block (7/21), PWell is the cell's box outside NWell and PWell's block (46/21), a tie is
Activ under pSD in PWell. It does not read digisub, which the core does not draw.

    $PYTHON_EXE -m lanvara.latchup build/gds/lanvara_core.gds

prints the figure and exits 1 when it is over 20 um. It needs the klayout module.
"""
import math
import sys

import klayout.db as db

LIMIT = 20.0      # um, LU.b
POINTS = 128      # sides of the inscribed polygon that stands for the circle of reach


def layers(path):
    ly = db.Layout()
    ly.read(path)
    top = ly.top_cell()

    def get(layer, datatype=0):
        return db.Region(top.begin_shapes_rec(ly.layer(layer, datatype)))

    activ, psd, nsd_block, nwell, pwell_block = get(1), get(14), get(7, 21), get(31), get(46, 21)
    pwell = db.Region(top.bbox()) - pwell_block - nwell
    nact = (activ - (psd + nsd_block)) & pwell
    ptap = (activ & psd) & pwell
    return ly.dbu, nact, ptap


def beyond(nact, ptap, radius, dbu):
    """The parts of nact farther than radius (um) from every tie. The polygon is inscribed in the
    circle, so a part it leaves out may lie up to radius * (1 - cos(pi / POINTS)) nearer."""
    r = radius / dbu * math.cos(math.pi / POINTS)
    circle = db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / POINTS)),
                                  round(r * math.sin(2 * math.pi * k / POINTS))) for k in range(POINTS)])
    return nact - ptap.minkowski_sum(circle).merged()


def farthest(path, step=0.01):
    """(distance in um, centre of the farthest part) for the cell in path; the distance to within step."""
    dbu, nact, ptap = layers(path)
    if nact.is_empty():
        raise SystemExit(f"latchup: {path} has no N+Activ in PWell")
    if ptap.is_empty():
        raise SystemExit(f"latchup: {path} has N+Activ in PWell and no tie")
    lo, hi = 0.0, 1.0
    while not beyond(nact, ptap, hi, dbu).is_empty():
        lo, hi = hi, hi * 2
    while hi - lo > step:
        mid = (lo + hi) / 2
        if beyond(nact, ptap, mid, dbu).is_empty():
            hi = mid
        else:
            lo = mid
    far = beyond(nact, ptap, lo, dbu)
    centre = far.bbox().center().to_dtype(dbu) if not far.is_empty() else None
    return hi, centre


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python -m lanvara.latchup CELL.gds")
    distance, centre = farthest(argv[1])
    where = f" at ({centre.x:.3f}, {centre.y:.3f})" if centre else ""
    verdict = "met" if distance <= LIMIT else "missed"
    print(f"latchup: farthest part of N+Activ in PWell from a tie is {distance:.2f} um{where}, "
          f"LU.b {LIMIT:.1f} um: {verdict}")
    return 0 if distance <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
