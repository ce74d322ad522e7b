# Varbank tuning range

The bank meets its 300 fF target, but with 70 to 80 fF of fixed capacitance on y the total per-side C2 does not reach the 2.6 to 1 span at every corner. The cause is the off capacitance of the varactor cells, and the fix is a larger bank.

## Design

Every cell is `sg13_lv_nmos` W = 2.4 um, L = 0.4 um, 2 fingers, about 17 fF on and 4 fF off (see `varactor-unit-cv.md`). The groups per side are:

| Pin | Cells per side | Share |
|-----|----------------|-------|
| b0 | 4 | 1 unit |
| b1 | 8 | 2 units |
| vtune | 6 | 1.5 units |

The yp and yn cells of a group share one control node, which is a differential virtual ground. Each control node is fed from its pin through a 40 kohm rppd (0.5 um x 77 um), so the feed only loads common mode. A band switch settles in about 10 ns. The 1.5-unit vtune group gives an overlap of half a unit between adjacent bands.

## Results

The figures come from `benches/blocks/varbank.sp` with y at 0.8 V common mode, biased through 20 kohm and driven differentially through 2 pF. The pins see 1 kohm. C and Q are per side at 2.44 GHz, and the C figures include the 5 fF wire estimate on each y net. Q min is the lowest bank Q over all codes and the whole vtune sweep, and it always falls at the vtune transition.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| c_max_ff | 315.8 | 306.9 | 300.1 | 332.4 |
| c_min_ff | 79.7 | 79.5 | 79.2 | 80.0 |
| c_ratio | 3.96 | 3.86 | 3.79 | 4.15 |
| band_overlap_min_ff | 26.2 | 25.3 | 24.5 | 28.0 |
| vtune_mid_v | 0.41 | 0.35 | 0.40 | 0.44 |
| q_min | 15.8 | 15.7 | 15.3 | 15.4 |
| Q, all on | 37 | 39 | 33 | 40 |
| Q, all off | 36 | 37 | 36 | 35 |
| Overdrive of an on cell (V) | 0.49 | 0.41 | 0.48 | 0.52 |
| Gate leakage from y (nA) | 1.9 | 0.3 | 0.6 | 5.2 |

With y at 0.75 V and 0.85 V the ratio moves by less than 0.05, vtune_mid_v stays between 0.30 and 0.48 V and the on overdrive stays above 0.36 V.

## Shortfall

C2 is the fixed capacitance plus the bank. The ratio of its top to its bottom band is:

| Fixed C per side | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 60 fF | 2.69 | 2.63 | 2.59 | 2.80 |
| 70 fF | 2.58 | 2.52 | 2.48 | 2.68 |
| 80 fF | 2.48 | 2.43 | 2.39 | 2.58 |

A shorter L cannot help, because the cell ratio drops quickly below L = 0.4 um. L = 0.5 um raises the cell ratio to 4.7 but drops Q min to 6, and even then a 300 fF bank stays short at 80 fF fixed. The bank must grow instead. Keeping the same cells and scaling every group by the same factor, 2.6 is met at ss_hot (the worst corner) with an all-on bank C of about 350 fF per side for 70 fF fixed, or 400 fF per side for 80 fF fixed. For example, 5, 10 and 7 cells (b0, b1, vtune) give about 365 fF at ss_hot, which covers 70 fF of fixed C. A larger bank lowers f0 for a given gyrator gm, so the resonator must be sized for it.

## Cells narrowed to 1.6 um

In the whole filter the fixed capacitance on y came out well above 80 fF (see
tuning-range-after-cm-fix.md), and 2.44 GHz fell out of the top band. The bank was made
smaller instead of larger: every cell went from 2.4 to 1.6 um with the same counts. The
block bench (`make block BLOCK=varbank`) then gives, per side at 2.44 GHz:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| c_max_ff | 242.4 | 235.5 | 230.4 | 255.0 |
| c_min_ff | 62.1 | 62.1 | 61.8 | 62.2 |
| c_ratio | 3.90 | 3.79 | 3.73 | 4.10 |
| band_overlap_min_ff | 20.0 | 19.3 | 18.7 | 21.4 |
| vtune_mid_v | 0.41 | 0.34 | 0.39 | 0.44 |
| q_min | 14.1 | 13.9 | 13.7 | 13.6 |

The tables above, for 2.4 um cells, are kept for comparison. The total C2 span now falls
well short of 2.6 to 1, so the tuning range does not cover the corner spread, which the
tune rows show.

## With y at 0.7 V
The revised gyrator holds y at 0.66 V (tt) to 0.74 V (ss_cold) instead of 0.8 V. The bank is
unchanged, and `make block BLOCK=varbank` with y at 0.7 V gives, per side:

| corner | on-unit overdrive | C max | C min | ratio | smallest band overlap | vtune midpoint | Q min |
|---|---|---|---|---|---|---|---|
| tt | 0.40 V | 237 fF | 62 fF | 3.82 | 19.5 fF | 0.33 V | 14.0 |
| ss_cold | 0.31 V | 230 fF | 62 fF | 3.70 | 18.6 fF | 0.26 V | 13.7 |
| ss_hot | 0.38 V | 225 fF | 62 fF | 3.63 | 18.1 fF | 0.31 V | 13.5 |
| ff_cold | 0.42 V | 251 fF | 62 fF | 4.04 | 21.0 fF | 0.35 V | 13.5 |

The on units are 0.31 V past threshold at ss_cold, a little short of the 0.35 V aimed at. y
sits 0.04 V higher there than in this bench, so the bank in the filter has about 0.35 V.
