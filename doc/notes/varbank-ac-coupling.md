# Varbank AC coupling: smallest C2 and loss missed

With the bank AC-coupled to y, the C2 span of 2.7 to 1 is met on the schematic at every corner, but only with a bank whose smallest C2 is 3.36 times the 75 fF fixed C rather than about 2.2, and the bank loads y with 0.2 to 0.3 mS per side rather than 0.05 mS. The plate parasitic of the coupling capacitor, which extraction will add, then takes the span below 2.7. The figures are in `varbank-tuning-range.md`.

## Smallest C2

Failure: a span of 2.7 with the smallest C2 near 165 fF needs a bank whose on-off ratio at y is at least 4.1 (370 fF on, 90 fF off). The unit ratio at L = 0.4 um is 3.92 at ss_hot and vbias 0.80 V (`make block BLOCK=varactor_cv CORNER=ss_hot`), and the series coupling capacitor cuts it further, to about 3.6 at 8 times the bank's on C.

Cause: the ratio the cells and the coupling capacitor leave is below 4.1, so the fixed 75 fF can be swamped only by a bank several times larger. Solving (75 + 3.6 B) / (75 + B) = 2.7 gives an off bank B of about 140 fF, and the smallest C2 of about 220 fF, before wire loads.

Fix chosen: 54 cells per side with a 5.6 pF coupling capacitor, which gives 2.71 at ss_hot and vbias 0.80 V (the worst case) with the smallest C2 at 251 to 253 fF. For the same top of range, Gm must then be sqrt(252 / 165), about 1.24 times the planned 3.1 mS. A longer channel helps the ratio but not the loss: L = 0.5 um cells (ratio 4.42 at ss_hot) would bring the smallest C2 to about 2.3 times the fixed C with 1.4 times the on loss and 1.5 times the transition loss of L = 0.4 um.

## Loss

Failure: the bank's conductance at y is 187 to 233 uS per side at band 0 (every group on), up to 311 uS with the tune group in transition, and 54 to 61 uS with every group off, against about 50 uS (`make block BLOCK=varbank` at all four corners).

Cause: the channel's NQS resistance limits an on cell at L = 0.4 um to Q of about 45 to 50 at 2.44 GHz, and the span needs about 690 fF of cells per side, so the on bank alone is near 0.2 mS. Splitting into more cells removes only the 40 ohm gate term, which is already small with one finger a cell. The 40 kohm gate bias resistors add 20 to 24 uS, which is most of the off-state figure. As a share of the tank, the band 0 loss is G / (ω C2), about 0.020, close to the varactor share of 0.016 in the loss budget. The transition loss at the small-C2 bands is about 0.04 and is the larger problem.

Not fixed. A 0.05 mS bank would need Q near 110 at 370 fF on, which no sg13_lv cell with a ratio near 4 reaches. A tune group of L = 0.3 um cells would roughly halve the transition loss at the cost of some span. Raising the gate resistors to 80 kohm would save about 10 uS but doubles the 250 ns settling of the gate node.

## Plate parasitic

The coupling capacitor's bottom plate (Metal5) sits on y. At 61 by 61 um it adds about 27 fF of area and 7 fF of fringe to substrate per side (7.1 aF/um2 and 27.5 aF/um from the kit's extraction rules), which adds to the fixed C. With 33 fF more on each y net in a scratch copy of the cell, the varbank bench gives a span of 2.49 at ss_hot and 2.53 at ss_cold, both at vbias 0.80 V. A hand estimate puts 2.7 after extraction at a bank about 1.7 times as large at L = 0.4 um (smallest C2 about 5.2 times the fixed C), or at L = 0.5 um cells with the smallest C2 about 3.6 times the fixed C. Neither was simulated.

## Outcome
The AC-coupled bank was not kept. Its smallest C2 of about 250 fF took the top of the range at
ss_hot from 2.49 to 2.03 GHz at code 0 (band 3, vtune at vdd, whole filter on a scratch copy).
The senses were then set to hold x and y a tail Vgs plus 0.2 V up, 0.61 to 0.75 V over the
corners, where the first cut's DC-coupled bank has its on units 0.31 V past threshold at
ss_cold with y at 0.7 V (`make block BLOCK=varbank CORNER=ss_cold`), close to the 0.35 V
aimed at. That bank is back, unchanged.
