# Core layout

The core (`lanvara_core`: gm reference, gyrator, negr, negx, varbank) is drawn by `layout/lanvara_core.py` and built with `make layout`. The script places the kit's SG13_dev PCells one at a time and wires them with one set of helpers: device rows with Metal2 track bands between them, Metal3 drops from each terminal to its track, and straight wires and via stacks for the rest. Every size is a named value or a table entry at the top of the script, so a change in `cells/*.spice` is one edit there. The script writes `build/gds/lanvara_core.gds`, and `build/gds/varactor_rings.gds` with the varactor cells alone for `make pex`. Neither is committed; `make layout-png` plots the drawing.

The drawing is built around x and y. Each of x and y is a pair of straight Metal4 bars, xp and xn (or yp and yn) side by side, with x low and y high and nothing but stage rows between them. Bias and tail lines cross the bars at right angles on Metal3 and never run along them.

## Floorplan

From the bottom up:

| region | contents |
|---|---|
| gm reference | PMOS rows (loose devices with the start-up kick's XPsense and XPinv at the left end, then the output mirror), the loop units, and one NMOS row: the loose devices and the loop resistor left of the array's trunks, the kick's four NMOS right of them, and XNpush with the negr's tail switches and the q pins at the right |
| mirror array | every unit of the core's mirrors, 19 columns by 8 rows; the outer rows are gated by the tree's ibias, the inner rows by the reference's output (iloc) |
| channel | Metal2 tracks from the array's trunks to Metal3 risers, with vss lowest so the array's spine reaches it |
| stage x, right | x loads at the bottom, the x bars, pair 2, its tails on top, C2 over pair and tails |
| negx, left | under the x bars, drains and coupling-cap bottom plates straight up to them |
| stage y, left | above the x bars: tails at the bottom, pair 1, the y bars, y loads on top, C1 over pair and tails |
| varbank and negr | above the y bars: the varactor cells, then the negr's gate caps over its pair and its drain caps over its loads |
| bias block, top left | gate level, load and tree references, start-up with its cap XCk right of the small PMOS, and the negr's replica; the four wide PMOS share one row that reaches right over the corner above the negr |

The lanes that carry DC lines from the channel to the bias block run up the left edge, and those to the negr (its tail, supplies, vbn and lg) up the right edge.

Each stage is one plan of bands and rows. Stage y reads bottom up as tails, gate band, pair, output band, loads; stage x is the same order upside down, so pair 2's drains face x below and pair 1's drains face y above. The coupling caps of a stage sit over its pair and tails. Their top plates carry the gate nodes and drop through one via stack, placed in the gap between the two caps, onto the gate tracks next to the pair. The bottom plates reach the other stage's bars through a short Metal5 tab from the caps' inner corners. The gate bias resistors sit beside the pair under the caps, and the common-mode sense resistors beside them with the feed-forward caps over their output ends.

## Matched groups

| group | placement |
|---|---|
| gyrator pairs (M1p/M1n, M2p/M2n) | two pieces a device in ABBA |
| gyrator tails | two pieces a device in ABBA; Rs in four parallel quarters, two at each end of the tail row |
| x loads | the pair-2 loads in ABBA with the tree-fed loads (XPtp, XPtn) at the ends, CABBAD |
| y loads | ABBA |
| coupling caps, bias and sense resistors, feed-forward caps | mirrored about each stage's centre line, p side left |
| negr pair and loads | two pieces a device in ABBA, one over the other |
| negr caps and resistors | mirrored about the negr's centre line; the gate caps cross to the opposite y bar |
| mirror array | the six diode strings point-symmetric about the centre; every leg in quads symmetric about both centre lines, then a symmetric pair, then a single next to the centre, nearest the diode in the order of the table |
| gm reference loop | the XN2 units as two halves either side of XN1 |
| gm reference mirror | XP1, XP2 and the two outputs in halves, CABCCBAC |
| varactors | one rfnmos a group and side, yn cells left and yp cells right of the centre |

A leg is added to the mirror array by adding its line to `MIRROR_UNITS`, with its unit size and its gate (ibias or iloc). A row holds at most eight legs, one drain track each; the script stops if a row needs more.

## Substrate ties

Substrate ties are strapped to vss: ptap1 under the vss tracks of each stage's tail band, negx, the negr, the bias block and the gm reference's bands, a ptap1 row under each row of the mirror array, and the guard rings of the varactor cells. The negr's tail switches, at the right end of the gm reference's NMOS row, lie farthest from the other ties and have a 14 um ptap1 of their own under the vss track of the band below them (band H3).

LU.b asks that every part of N+Activ in PWell lie within 20 um of a tie. The kit's KLayout deck, which `signoff run signoff/core.toml` runs for drc, keeps only the N+Activ shapes that no tie's 20 um reach touches, so it passes a shape with one end near a tie and the other beyond. `make latchup` (lanvara/latchup.py) measures each part instead, as the distance from the farthest point of N+Activ to the nearest tie. On the present drawing that is 14.50 um, in the middle of the gm reference's NMOS row; tests/test_latchup.py runs the same measure on the drawn core at every `make test` and fails above 20 um.

## Wiring and area

`make pex` prints each RF net's extracted wiring beside its budget. Wiring is the net's C elements in Magic's netlist, split into the part to ground and the part to other nets. The varactor cells' own capacitance on yp and yn (gate rings against guard rings and diffusions) comes from a separate extraction of the cells alone and is shown apart, because no placement removes it. The figures below are from `make pex` on the present drawing:

| net | ground, fF | others, fF | wiring, fF | budget, fF |
|---|---|---|---|---|
| xp | 9.11 | 23.59 | 32.70 | 20 |
| xn | 9.36 | 24.27 | 33.63 | 20 |
| yp (rings apart, 21.6) | 14.01 | 29.35 | 43.36 | 25 |
| yn (rings apart, 21.6) | 13.44 | 28.25 | 41.70 | 25 |
| g1p | 5.60 | 7.45 | 13.05 | 6 |
| g1n | 4.68 | 5.83 | 10.51 | 6 |
| g2p | 4.95 | 5.50 | 10.45 | 6 |
| g2n | 5.31 | 6.04 | 11.35 | 6 |

Every net is over its budget, and most of the excess comes with the coupling caps rather than with the routing. We measured it by extracting variants of the drawing with one part left out:

| left out | change |
|---|---|
| C1 (bottom plates on x) | xp -9.3 fF, xn -8.7 fF |
| C2 (bottom plates on y) | yp -10.0 fF, yn -9.5 fF |
| the top-plate tab and via stack of C1 (g1 left on its track) | g1p -4.3 fF, g1n -4.2 fF |
| the tab alone, so the top plate is left open and the via stack stays | g1p -3.7 fF, g1n -3.6 fF |

A 17.2 um cap_cmim extracted by itself already carries 3.6 fF from its bottom plate and 2.3 fF from its top plate to the substrate, and 1.0 fF between the plates outside the MIM device. So each gate node starts with about 4.5 fF (top plate, tab and via stack) of its 6 fF budget, and each of x and y with about 4.6 fF a cap before any wire is drawn. The top plate sits wholly over the bottom plate, yet a Metal5 margin widened from 0.6 um to 2.6 um still left it 2.2 fF to the substrate, so that part comes from how Magic's rules treat the MIM stack and not from anything the drawing controls. It should be checked against another extractor before the gate budget is redrawn. The rest of a plate's share is coupling to the pair, tails and gate tracks below it. Coupling between the two bars of a side is small by comparison (xp to xn 3.1 fF, yp to yn 5.0 fF). Spreading the output band from 2.25 um to 3.75 um cut it by 0.3 and 0.8 fF but added as much to ground, and moving stage y's gate bias resistors 2 um inward took 0.2 fF off g1 and added 0.4 fF to x, so neither was kept.

The core is 121.15 um by 202.02 um (24,475 um2, printed by `make layout` and checked as core_area by `signoff run signoff/core.toml`), against the 15,000 um2 aimed at. The gm reference, the coupling caps and the mirror array take most of it.
