# Extraction lowers f0 by a third

## What was seen

The first extraction of the drawn core (`signoff run signoff/core.toml`, pex) put far more wiring on the tank and gate nodes than the plan allowed. The plan carried 8 fF on each of x and y in `lanvara_core` and 5 fF more on y in varbank, and nothing on the gyrator's gate nodes. It also set aside 5 percent of f0 for extraction.

| net (each side) | extracted wiring, whole core | of which the gyrator block alone |
|---|---|---|
| x | 51 to 61 fF | 41 to 42 fF |
| y | 85 to 93 fF | 41 to 42 fF |
| gyrator gates (g1, g2) | 24 to 29 fF | 24 to 29 fF |

On y the rest is the varactor bank (about 23 fF a side, mostly the rfnmos gate rings against their guard rings), the negative resistance (about 14 fF a side) and channel B.

The held deck at tt, at the schematic's held codes (band 3, vtune 0.2623 V, code 31), found f0 795 MHz below 2.44 GHz on the extracted core and Q about 10 in place of 20 (`signoff sim signoff/lanvara.toml held --corner tt`). Scratch copies of that run with parts of the extracted wiring removed gave these f0 errors:

| extracted netlist | f0 error at the held codes |
|---|---|
| as extracted | 795 MHz |
| without the wiring on x | 525 MHz |
| without the wiring on the gate nodes | 518 MHz |
| without the wiring on y | 463 MHz |
| without any wiring capacitance | 255 MHz |

The last 255 MHz come from the devices themselves. Magic writes every MOS finger as a device of its own, and the kit's model then gives each one the fringe capacitance that it shares out over ng in a multi-finger device. A 4-finger NMOS (8 um, 0.2 um) drawn as four 2 um devices has the same drain current but 19 percent more gate-drain capacitance than the same device with ng=4 (scratch deck at tt). The rfnmos varactors have the same effect through their rfmode=1 terms.

The sign-off therefore simulates Magic's netlist with its parallel fingers merged into multi-finger devices (`make pex`, lanvara/pex.py), which is how the kit's model describes a multi-finger layout (its outer gate fringe counts once a device, as in the schematic), and which also halves the number of devices in every run. RF devices stay finger by finger. At the held codes the merged netlist gives f0 637 MHz below 2.44 GHz and Q 17.8 at the Q = 20 code, against 795 MHz and Q 10.2 for Magic's own netlist (`signoff sim signoff/lanvara.toml held --corner tt`, with and without the `extracted` key).

## Cause

The gyrator is drawn as rows on the centre line with the coupling caps in side columns and Metal4 lanes between them, so x, y and the gate nets run 30 to 70 um each, side by side. The gate nodes sit under 300 fF coupling caps whose bottom plates (Metal5) lie over the bias and sense resistors, and 25 fF on a gate cuts the coupling ratio by about 8 percent, which lowers Gm as much. A gate fF costs about twice as much f0 as an x fF.

## Attempts

1. The lanes were cut to the length of their joints and the channel end they feed. This took the gate nodes from 33 to 36 fF down to 24 to 29 fF and x and y by 2 fF each (f0 error 866 to 795 MHz at the held codes). Kept.
2. Lane pitch from 1 to 2 um and band track pitch from 0.75 to 1 um. The gyrator block alone went from 41 to 38 fF on x and y and kept 25 fF on its gates, while the core grew from about 17,600 to 21,414 um2. Reverted.

## What is needed

The wiring has to come down by a factor of three or more, or the plan has to carry it. A layout that keeps each coupling cap beside the pair it drives, with the varactors and the negative resistance abutting y, would replace the lanes with short local wires. The gate nodes need a budget of their own. If the band plan is instead widened to carry the extracted capacitance, Gm must rise with it, and the power row (3.55 of 3.6 mW at tt) leaves no room for that. Either way the plan changes, so it needs a fresh review before it is sized. Until then the extracted rows that fail stand on signoff/pending with their figures.
