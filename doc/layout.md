# Core layout

The core (`lanvara_core`: gyrator, negr, negx, varbank) is drawn by `layout/lanvara_core.py`, run with `make layout`. The script places the kit's SG13_dev PCells one at a time and wires them by hand-placed tracks and lanes. It writes `build/gds/lanvara_core.gds`, which is never committed. `make layout-png` redraws the plot below from the same run.

![core layout](lanvara_core_layout.png)

The core is 103.7 um by 169.7 um (17,596 um2, the `core_area` row of `signoff/core.toml`, from `signoff run signoff/core.toml`). That is 17 percent over the 15,000 um2 aimed at, and the row stays on the pending list.

## Floorplan

From the bottom up:

| region | contents |
|---|---|
| mirror array | every ibias mirror unit of the core (116), with the negr's diode strings at its centre |
| channel A | Metal3 tracks from the array's pads to the gyrator's lanes and to the side lanes |
| gyrator | the rows of pairs, tails and loads on the centre line, coupling caps over the bias and sense resistors on both sides, the gate level at the top |
| channel B | Metal3 tracks from the gyrator's lanes to varbank, negr and negx, and the core's pins |
| top row | varbank, negr's pair, loads, caps and DAC switches, negx's pair and caps |

The DAC legs (l0 to l5), the negr replica feed and negx's tail run from the array to the top row on a group of Metal4 lanes along the right edge. Each block's own layout keeps the p side left and the n side right of its centre line.

## Matched groups

| group | placement |
|---|---|
| gyrator pairs (M1p/M1n, M2p/M2n) | six two-finger pieces a side in ABBA ABBA ABBA order with a dummy at each end, drains, sources and gates dropped to their own tracks |
| gyrator tails (T1, T2) | four two-finger pieces a side, ABBA ABBA with end dummies; each degeneration resistor is split into two halves, one at each end of its tail row |
| gyrator loads | x loads ABBAAB, centre dummy, BAABBA with end dummies; y loads ABBA, load reference diode XPd, ABBA |
| coupling caps, senses, bias resistors | mirrored about the centre line, caps over the resistors, x and y caps on opposite sides of each column |
| negr pair and loads | two-finger pieces ABAB on one tail diffusion with dummies at the ends; loads ABABABAB with dummy fingers |
| negr coupling caps and resistors | Cc, Ck, Rl and Rb mirrored about the centre line |
| tail DAC and gyrator load reference | common-centroid around the diode strings at the array's centre: every group of four at (c, r), (14 - c, r), (c, 7 - r) and (14 - c, 7 - r); l0 and the start-up unit on the centre column |
| varactors | one rfnmos per group and side (b0 ng 8, tune ng 12, b1 ng 16), the yn cells the mirror of the yp cells |
| negx pair and caps | side by side, mirrored, with the x nets crossing once near the centre |

The mirror array closes every row with a dummy unit. The varactors are drawn with the RF PCell (rfnmos), which signoff simulates with rfmode=1 as the schematic does.
