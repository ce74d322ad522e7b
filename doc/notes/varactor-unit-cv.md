# Varactor unit C-V

The bank on y is built from inversion-mode `sg13_lv_nmos` varactors. The gate sits on y, source and drain are tied to a control node, and the body goes to vss. With the control node at 0 V the channel is inverted and the unit shows its full gate capacitance. With the control node at vdd the channel is cut off and only the overlap, fringe and depleted gate-to-body capacitance is left.

The data below come from `benches/blocks/varactor_cv.sp`, run with `make block BLOCK=varactor_cv CORNER=<corner>`. The gate is held at 0.8 V with a 1 V AC drive, the control node is swept from 0 to vdd in 61 steps, and at each step one AC point at 2.44 GHz gives C = Im(Y)/ω and Q = Im(Y)/Re(Y) from the gate current.

## Model choice

Every device in the deck and in the bank uses `rfmode=1`. This selects the kit's NQS model with gate resistance. The default quasi-static model has no channel or gate resistance, so it reports Q of 400 to 1400 and is of no use for loss. The RF model puts a fixed gate resistance of about 40 ohm in series with every instance (the `rgo` term), no matter how many fingers it has. At L = 0.3 um this term sets most of the loss. For example, a 16 um unit has a series R of 48 ohm as one instance, 28 ohm as two and 18 ohm as four.

For this reason the bank is built from many small cells, and each cell must get its own gate connection to y in layout. The Q figures here hold only if it does.

## Variants

Every unit is about 65 fF when on. Units 1 to 5 are four instances each, so the fixed gate resistance weighs the same in every one of them. Units 6 and 7 show the effect of the split at L = 0.4 um.

| Unit | L (um) | Instances x W (um) / fingers |
|------|--------|------------------------------|
| 1 | 0.13 | 4 x 10 / 5 |
| 2 | 0.2 | 4 x 6 / 3 |
| 3 | 0.3 | 4 x 4 / 2 |
| 4 | 0.4 | 4 x 2.4 / 2 (bank cell) |
| 5 | 0.5 | 4 x 2 / 2 |
| 6 | 0.4 | 1 x 12 / 6 |
| 7 | 0.4 | 2 x 6 / 3 |

In the tables, Cmax is at control 0 V and Cmin at control vdd. Vmid is the control voltage where C is halfway between the two. Q on and Q off are taken at the two ends, and Q min is the lowest Q over the sweep, which always falls near Vmid. Vth is the model's threshold with the channel at 0 V.

### tt

| Unit | Cmax (fF) | Cmin (fF) | Ratio | Vmid (V) | Q on | Q off | Q min | Vth (V) |
|---|---|---|---|---|---|---|---|---|
| 1 | 67.7 | 40.9 | 1.65 | 0.31 | 73 | 110 | 73.5 | 0.45 |
| 2 | 65.9 | 27.6 | 2.39 | 0.36 | 67 | 97 | 52.6 | 0.38 |
| 3 | 77.6 | 22.0 | 3.52 | 0.40 | 46 | 57 | 19.9 | 0.33 |
| 4 | 69.1 | 16.6 | 4.16 | 0.41 | 36 | 34 | 9.9 | 0.31 |
| 5 | 75.3 | 16.0 | 4.69 | 0.42 | 27 | 22 | 6.0 | 0.29 |
| 6 | 68.6 | 17.0 | 4.04 | 0.42 | 18 | 15 | 9.8 | 0.30 |
| 7 | 69.0 | 17.3 | 3.98 | 0.42 | 29 | 29 | 11.9 | 0.30 |

### ss_cold

| Unit | Cmax (fF) | Cmin (fF) | Ratio | Vmid (V) | Q on | Q off | Q min | Vth (V) |
|---|---|---|---|---|---|---|---|---|
| 1 | 65.7 | 40.7 | 1.62 | 0.25 | 75 | 112 | 75.1 | 0.52 |
| 2 | 63.9 | 27.3 | 2.34 | 0.29 | 69 | 101 | 49.5 | 0.45 |
| 3 | 75.3 | 21.8 | 3.45 | 0.33 | 48 | 59 | 18.9 | 0.40 |
| 4 | 67.0 | 16.4 | 4.07 | 0.35 | 38 | 35 | 9.6 | 0.39 |
| 5 | 73.0 | 15.9 | 4.60 | 0.36 | 28 | 23 | 6.0 | 0.37 |
| 6 | 66.6 | 16.8 | 3.96 | 0.35 | 19 | 15 | 9.6 | 0.38 |
| 7 | 66.9 | 17.2 | 3.90 | 0.35 | 30 | 30 | 11.6 | 0.38 |

### ss_hot

| Unit | Cmax (fF) | Cmin (fF) | Ratio | Vmid (V) | Q on | Q off | Q min | Vth (V) |
|---|---|---|---|---|---|---|---|---|
| 1 | 64.2 | 40.1 | 1.60 | 0.28 | 77 | 113 | 77.0 | 0.48 |
| 2 | 62.5 | 27.1 | 2.31 | 0.34 | 68 | 99 | 53.8 | 0.40 |
| 3 | 73.6 | 21.7 | 3.40 | 0.38 | 44 | 57 | 19.4 | 0.34 |
| 4 | 65.5 | 16.4 | 4.00 | 0.40 | 32 | 34 | 9.4 | 0.32 |
| 5 | 71.3 | 15.9 | 4.50 | 0.41 | 23 | 22 | 5.7 | 0.30 |
| 6 | 65.1 | 16.7 | 3.89 | 0.40 | 18 | 15 | 9.4 | 0.31 |
| 7 | 65.4 | 17.1 | 3.83 | 0.40 | 28 | 29 | 11.3 | 0.31 |

### ff_cold

| Unit | Cmax (fF) | Cmin (fF) | Ratio | Vmid (V) | Q on | Q off | Q min | Vth (V) |
|---|---|---|---|---|---|---|---|---|
| 1 | 71.4 | 41.5 | 1.72 | 0.34 | 70 | 108 | 69.9 | 0.41 |
| 2 | 69.6 | 27.9 | 2.49 | 0.39 | 65 | 96 | 49.7 | 0.35 |
| 3 | 81.9 | 22.3 | 3.68 | 0.42 | 47 | 56 | 19.4 | 0.30 |
| 4 | 72.9 | 16.8 | 4.34 | 0.44 | 39 | 33 | 9.9 | 0.28 |
| 5 | 79.4 | 16.2 | 4.91 | 0.45 | 30 | 22 | 6.0 | 0.27 |
| 6 | 72.4 | 17.2 | 4.22 | 0.44 | 18 | 15 | 9.8 | 0.28 |
| 7 | 72.7 | 17.5 | 4.15 | 0.44 | 30 | 29 | 11.9 | 0.28 |

## What the data say

Short L gives Q but no tuning range. At L = 0.13 um the overlap and fringe capacitance is about 60 % of the on value, so the ratio is only 1.65, and at L = 0.2 um it is 2.4. The ratio climbs to 4.2 at L = 0.4 um and 4.7 at L = 0.5 um, while Q min near Vmid drops from 20 (L = 0.3 um) to 10 and 6. In the transition the channel is only weakly inverted and its NQS resistance dominates.

We chose L = 0.4 um (unit 4) for every group of the bank. The C ratio is what the tuning range needs (see `varbank-tuning-range.md`), and L = 0.5 um would cost a quarter of Q on and 40 % of Q min for only 13 % more ratio. Units 4, 7 and 6 have the same L and show that splitting one unit into four cells lifts Q on from 18 to 36.

Threshold margin is ample at every corner. The worst case is ss_cold, where 0.8 V on the gate is 0.41 V past the model's Vth of 0.39 V. Judged instead by the gate voltage that carries 20 uA/um at L = 0.5 um (0.56 V at ss_cold), the margin is still 0.24 V. Vmid stays between 0.35 and 0.44 V, well inside 0 to vdd.
