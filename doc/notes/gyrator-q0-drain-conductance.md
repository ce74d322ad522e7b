# Gyrator Q0 held near 2.5 by the pairs' drain conductance

## Failure
With the gates AC-coupled and every device in saturation at 1.08 V, Q0 (the lowest Q code)
came out at 2.35 to 2.55 at every corner instead of the 5 to 7 we planned. The negr then had
to cancel about 0.9 of the loss for Q = 20 and more than 0.97 for Q = 40, and at ff_cold,
where 2.44 GHz falls in a low band with a large C2, its top code reached only Q = 11 to 22.

## Cause
The gyrator pairs' own gm/gds. At 450 uA and 0.45 V across the pair the kit's models give
(tt, source at 0.25 V):

| pair | gm | gds | gm/gds |
|---|---|---|---|
| 24 um / 0.2 um | 4.41 mS | 0.276 mS | 16 |
| 36 um / 0.3 um | 4.74 mS | 0.260 mS | 18 |
| 60 um / 0.5 um | 5.00 mS | 0.232 mS | 22 |
| 96 um / 0.8 um | 5.16 mS | 0.205 mS | 25 |
| 48 um / 0.2 um | 5.69 mS | 0.364 mS | 16 |

Degeneration divides gm and the output conductance alike, so each node's 1/Q has a floor of
about gds/gm from its pair alone, near 0.065, before the input pair, loads, senses and bias
resistors add theirs. Longer channels raise gm/gds only slowly and multiply the gate
capacitance, which the top of the tuning range cannot afford.

## Fix
A fixed negative conductance on x (negx) cancels about 0.6 of the x loss, which raises Q0 to
3.2 to 3.8 and takes most of the f0 pull with it (doc/notes/f0-pull-low-q0.md). The loss
budget per node is in the gyrator's comments. Q0 of 5 to 7 is not reached, so the Q spread
rests on matching of the current references rather than on Q0.

## Runs
The device table: a scratch DC sweep of each device alone at tt. Q0: the qtune command bench
on scratch copies of the cells at tt, ss_cold, ss_hot and ff_cold, before and after negx. Not
kept; the committed cells give the same figures through `signoff sim signoff/lanvara.toml qtune`.
