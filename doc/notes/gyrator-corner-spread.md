# Top of the tuning range at ss_hot

## Failure
At ss_hot the filter does not reach 2.480 GHz, nor 2.44 GHz, at any band code and vtune, so
f0_high, reach_2402, reach_2480 and func_corners miss there. Every other corner covers 2.402
to 2.480 GHz at its Q = 20 code.

## Cause
Gm follows gm/Id of the gyrator pairs at a fixed bias current, which falls with temperature.
At fixed codes f0 at ff_cold is about 1.4 times f0 at ss_hot. The bank must then span a C2
ratio of at least (1.4 x 2.480 / 2.402)^2, about 2.1, while its smallest C2 stays low enough
for ss_hot's top and its largest high enough for ff_cold's bottom. The fixed capacitance on y
is about 165 fF a side, 65 fF of it the negr's, whose capacitance grows with its conductance
(about 0.022 mS per fF in every variant tried). With units whose on-off ratio is about 4, the
C2 span left is 1.8 to 1.9.

Raising Gm moves the whole range up, but C2 at 2.44 GHz then grows as Gm squared, and the negr
needs about omega C2 / Q0 there. Gm high enough for ss_hot leaves ff_cold short of Q = 40,
and Gm low enough for ff_cold's Q leaves ss_hot far below 2.44 GHz.

## Attempts
Each was the whole filter's tune and qtune command benches on scratch copies of the cells at
tt, ss_hot and ff_cold (top of range, bottom of range, Q reached at 2.44 GHz).

| attempt | change | ss_hot top | ff_cold bottom | Q at 2.44 GHz, tt / ff_cold |
|---|---|---|---|---|
| 1 | gm Rs/2 near 0.07, first-cut bank (18 cells a side) | 2.41 GHz | 2.49 GHz (f0_low lost) | 7 / 5 (top code) |
| 2 | negr 1.3 times larger (424 uA), bank of 22 cells a side | 2.28 GHz | 2.30 GHz | 19 (top code) / not measured |
| 3 | gm Rs/2 near 0.15, loads 7 percent lower, negr 1.45 times larger (480 uA) | 2.07 GHz | 2.07 GHz | 46 / 22 (top code) |
| 4 | fixed negative conductance on x (negx), gm Rs/2 near 0.07, first-cut bank, 6 uA DAC units | 2.17 GHz | 2.27 GHz | 42 / 44 |

The fourth is the committed design. It meets every tuning and Q row at tt, ss_cold and ff_cold,
and its ss_hot top is 11 percent higher than the first cut's 1.95 GHz.

## Fix
None within this architecture and the 3.6 mW budget. A bias whose gm does not fall with
temperature (a constant-gm reference for the core) would take most of the spread out, and is
left for a later revision of the bias tree. The rows stand on the pending list with their
best figures.

## Runs
The table's figures come from the scratch runs named above, which were not kept; the committed
design's figures come from `signoff run signoff/lanvara.toml` and are in the README.
