# Bias tree too slow to start

## Failure
With the bias tree sized for matching (a 24 um by 60 um reference diode, a 2.5 uA turn and PMOS
units of 26 um by 12 um), the 3 us start-up run at tt ended with vcm at 0.03 V and the core's
bias only partly up. The start-up row could not be met.

## Cause
Every PMOS gate of the tree hangs on one node, pd, about 4700 um2 of gate or some 35 pF, and the
turn charged it with 2.5 uA, which takes several microseconds. vcm was slower still: its 2.5 uA
leg had to charge the input pair's two 2.4 pF coupling capacitors through their bias resistors,
a time constant near 1 us.

## Fix
PMOS units of 13 um by 3 um at 5 uA (eight units on pd, about 0.3 us to charge), a 12 um by
15 um reference diode and a 5 uA turn, and a 10 uA vcm leg over 32 kohm. The start-up run at tt
then settles in about 1.1 us. The outputs' mismatch rises from about 0.2 to about 0.5 percent by
the kit's figures (not rerun over 30 samples), and the tree draws about 59 uA with the reference,
above its 50 uA budget. Every output sits 3 to 4 percent above 10 uA from channel-length
modulation at 3 um.

## Runs
`make block BLOCK=bias_tree` at tt and ss_cold, and scratch copies of the start-up deck at tt,
before and after; the start-up rows of `signoff run signoff/lanvara.toml` at every corner.
