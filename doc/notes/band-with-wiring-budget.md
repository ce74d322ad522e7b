# Band on the schematic with the wiring budget loaded

The drawn core is now budgeted for its wiring (20 fF on each of x and y, 25 fF on each y, 6 fF on each gyrator gate node), and the schematic carries those loads as kit wire loads in cells/lanvara_core.spice and cells/gyrator.spice. Loading them lowered the top of band at tt from 2.62 to 2.39 GHz, and at ss_hot to 1.96 GHz. The band then had to be won back without current, since power at tt stood at 3.57 mW against 3.6.

## Attempts

Each row is `signoff sim signoff/lanvara.toml tune --corner C --schematic` (band 0 at vtune 0 and band 3 at vtune at vdd, at the Q = 20 code), in GHz.

| step | tt | ss_hot | ff_cold |
|---|---|---|---|
| wiring budget loaded, nothing else | 1.845 to 2.387 | 1.536 to 1.956 | not run |
| 1. feed-forward caps 20 to 10 fF with 13 kohm senses (doc/notes/common-mode-feed-forward-caps.md) | 1.905 to 2.492 | 1.590 to 2.047 | 2.195 to 2.918 |
| 2. gm reference sets the core current (doc/notes/gm-reference.md) | 1.876 to 2.452 | 1.625 to 2.095 | 2.108 to 2.799 |
| 3. sense shift 0.2 to 0.13 V, degeneration cut to a tie (8 ohm), coupling caps 300 to 450 fF, negr 63 to 42 fF on y (doc/notes/negr-capacitance.md) | 2.129 to 2.803 | 1.861 to 2.416 | 2.394 to 3.206 |
| 4. output buffer followers 12 to 8 um with 36 fF couplings (scratch, not kept) | top 2.827 | top 2.436 | not run |

Step 3 reaches 2.402 and 2.480 GHz at tt and ff_cold and misses 2.480 at ss_hot by 64 MHz. Step 4 gained 0.8 percent at ss_hot, too little for the buffer's lost drive, so it was not kept.

## Why ss_hot stays short

The f0 shift for 10 fF added on x and on y gives C1, C2 and Gm (band 3, vtune at vdd, code 31):

| corner | f0 | C1 | C2 | Gm |
|---|---|---|---|---|
| tt | 2.80 GHz | 196 fF | 231 fF | 3.74 mS |
| ss_hot | 2.42 GHz | 205 fF | 244 fF | 3.39 mS |
| ff_cold | 3.21 GHz | 187 fF | 231 fF | 4.19 mS |

The reference raises its output 8 percent at ss_hot (10.85 against 10.03 uA, read in the whole filter), but the pairs carry 392 uA there against 397 at tt. The PMOS loads sit at 0.45 V of Vds at ss_hot against 0.62 V at tt, while their diode XPd stays at its own Vsg, so the mirror ratio falls from 10.15 to 9.3 and takes the reference's gain with it. Gm still falls 9 percent, from the pairs' gm/Id.

## What would close it

Either the tails set the pairs' current from the reference while the senses drive the loads (the loads' Vds then no longer sets the current), or the x and y capacitance comes down by another 4 percent of C1 C2. The first changes both common-mode loops and needs the core_cm and start-up runs again at every corner. Neither was done here.
