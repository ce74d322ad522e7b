# Bias tree outputs 21 percent high

## Failure
The first bias tree gave 12.2 uA at tt and 13.4 uA at ff_cold on each 10 uA output, and vcm
and vbuf came out 50 to 80 mV high.

## Cause
Both mirrors ran at very different drain voltages from their diodes (the NMOS turn at about
0.65 V against 0.5 V, the PMOS outputs at 0.7 V against 0.6 V), with lengths of 1 and 0.5 um.

## Fix
NMOS mirror at L = 2.5 um and 6 percent narrow, PMOS mirror at L = 1 um, replica resistors
retrimmed. The outputs are now 9.7 to 11.0 uA over the corners, vcm 0.75 to 0.86 V and vbuf
0.82 to 0.92 V.

## Runs
Transistors: `make block BLOCK=bias_tree CORNER=...` at all four corners.

The tree was later resized for matching, with a 2.5 uA turn and 12 um PMOS mirrors. Its outputs are now 9.99 to 10.26 uA over the corners (doc/notes/bias-tree-matching.md).
