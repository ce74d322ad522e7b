# Q-code step of the negative resistance

## Failure
Where g lies between -0.3 and -0.6 mS per side, one code step moves g by 0.020 to 0.026 mS,
against about 0.015 mS. It misses at every corner, both in the first cut and after the f0
pull fix.

| corner | largest step in the window | g at code 63 |
|---|---|---|
| tt | 0.021 mS | -1.06 mS |
| ss_cold | 0.026 mS | -1.11 mS |
| ss_hot | 0.020 mS | -0.96 mS |
| ff_cold | 0.021 mS | -1.09 mS |

## Cause
The DAC is linear in current, and gm is at best linear in current (weak inversion) and falls
below that as the pair moves into moderate inversion. So g(code) is concave and its steepest
steps come early. The top code must still reach -0.9 mS at ss_hot, which alone needs an
average step of 0.9/63 = 0.014 mS, plus the negr's positive conductance at code 0. The
window at -0.3 to -0.6 mS lies in the first half of the codes, where the concave curve is
steeper than its average. Every other corner has more gm per current, so its window comes
earlier and is steeper still.

## Fix
None yet. A wider pair is more linear but adds gate charge, which brings back the f0 pull.
The step can only meet the figure with a finer or non-binary LSB in the lower codes, or with
a top code that reaches -0.9 mS at ss_hot with little to spare. Either is a change of the
DAC, which is not made here.

## Runs
`make block BLOCK=negr_admittance` at tt, ss_cold, ss_hot and ff_cold (figure step_max_ms),
and scratch sweeps of the pair width, gate resistor, coupling and load width at ss_cold,
ss_hot and ff_cold.

## Committed sizes
The committed negr has a 14.5 um pair and 6 uA DAC units (378 uA at the top code), so that
ff_cold reaches Q = 40 at 2.44 GHz. `make block BLOCK=negr_admittance` gives a largest step of
0.029 (tt), 0.036 (ss_cold), 0.029 (ss_hot) and 0.030 mS (ff_cold) in the window and -1.37,
-1.50, -1.29 and -1.40 mS at code 63. The step is coarser still; the held-code check holds the
Q = 20 code within 0.17 of a code step of Q = 20 at tt.
