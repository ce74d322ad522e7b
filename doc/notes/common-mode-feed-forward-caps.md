# Smaller feed-forward caps turn the common-mode loop unstable

The x and y common-mode loops were stabilised with 20 fF feed-forward caps from each node to its pair's tails. They put about 21 fF on each of x and y, which with the wiring budget loaded was worth about 6 percent of f0. The plan cut them to about 8 fF.

## What was seen

`make block BLOCK=core_cm` on scratch copies of the gyrator (the phase of the x and y common-mode impedance at codes 0 and 63; past 90 degrees it is a negative resistance):

| feed-forward cap | sense resistors | sinks a tail | worst corner | largest phase below 10 GHz |
|---|---|---|---|---|
| 20 fF | 40 kohm | 2 | every corner | 81 degrees (the high-frequency asymptote) |
| 8 fF | 40 kohm | 2 | tt | 168 degrees near 330 MHz, code 0 |
| 8 fF | 20 kohm | 4 | ff_cold | 177 degrees near 550 MHz, code 0 |
| 8 fF | 13 kohm | 6 | ff_cold | 87 degrees near 760 MHz, code 0 |
| 10 fF | 13 kohm | 6 | every corner | 82 degrees (asymptote) |

## Cause

The sense resistors and the tails' gate capacitance make a pole inside the loop. The feed-forward caps bypass it above the pole, and with less of them the loop is left with the pole's phase near 500 MHz, where the gyrator's cross-coupled pairs carry common mode between x and y.

## Fix

10 fF caps with 13 kohm senses, so the pole sits three times higher. The senses then load each node with about 77 uS against 25 uS before, which is about 0.02 of 1/Q0. The sinks hold the sense shift. They are four a tail (0.13 V) since the loads needed the room at ss_hot (doc/notes/band-with-wiring-budget.md). core_cm with the committed cells stays at its 80 to 82 degree asymptote at tt, ss_cold, ss_hot and ff_cold.
