# gm_in drain conductance

The input pair misses its drain conductance target. We wanted under 0.05 mS per side at 2.44 GHz so that the transconductor does not load the tank node x, and the block gives 0.13 to 0.15 mS over the four corners.

| Corner | gm (mS) | gds at 2.44 GHz (mS) | cout (fF) |
|---|---|---|---|
| tt | 2.17 | 0.137 | 18.5 |
| ss_cold | 2.29 | 0.131 | 19.0 |
| ss_hot | 1.89 | 0.130 | 18.7 |
| ff_cold | 2.47 | 0.146 | 18.4 |

## Cause

With gm near 2 mS the target asks for an intrinsic gain gm/gds of 40 at 175 uA per device. A single sg13_lv_nmos at that current and Vds near 0.5 V reaches about 17 to 25 from its DC operating point, depending on L. At 2.44 GHz the real part of the drain admittance is another 15 to 35% above the DC gds, and this excess grows with the device width.

Longer channels therefore do not help at equal gm. A longer device needs a wider gate to hold gm, and the RF excess eats the gain in output resistance. At tt, with the pair sized for gm near 2 mS, we measured:

| Pair (W / L, um) | gm (mS) | DC gds (mS) | gds at 2.44 GHz (mS) | cout (fF) |
|---|---|---|---|---|
| 24 / 0.3 | 2.03 | 0.114 | 0.139 | 18.2 |
| 36 / 0.5 | 2.03 | 0.103 | 0.142 | 25.1 |
| 48 / 0.7 | 2.05 | 0.095 | 0.148 | 31.4 |
| 48 / 1.0 | 1.98 | 0.073 | 0.123 | 30.6 |

These runs used a 1 pF coupling cap. Cross-coupled MIM caps from each drain to the opposite gate (neutralization of Cgd, up to 13.5 fF) took the RF gds from 0.125 to 0.105 mS at L = 0.5 um but added 13 fF per side to x, so they were not kept. We chose L = 0.3 um because it gives the smallest drain capacitance for the same RF gds, and its gm drops least from tt to ss_hot.

## Effect and fix

The tank at x has about 179 fF per side with this block, which is 2.74 mS of susceptance at 2.44 GHz. A shunt loss of 0.137 mS alone therefore limits the Q at node x to about 20, and the negative resistance must make up this loss on top of the gyrator's own. The spread of 0.13 to 0.146 mS over corners also moves the Q code.

A cascode on each drain would give the gain of 40, but it needs its own gate bias and about 0.25 V more at x. With x at 0.75 V at ss_cold the tail needs 0.3 V and the pair about 0.25 V, so a cascode leaves no margin. It becomes possible only if the x common mode moves up to about 0.9 V or the headroom rules for the tail and pair are relaxed, which is a decision for the gyrator and the bias tree together.

## With x at 0.6 V
The figures above were taken with the drains at 0.8 V. With x moved down to 0.6 V and vcm
from the new bias tree, `make block BLOCK=gm_in` gives 0.143 to 0.146 mS at 2.44 GHz at the
four corners, so the conductance did not change. negx now cancels about 0.6 of the x loss,
this term included.
