# Negative-resistance bias replica in triode

## Failure
The first start-up run printed a headroom of -16 mV at tt and -123 mV at ss_hot. The device
was the PMOS source of the negr gate-bias replica (XPr), 2 um wide, with vbn only 0.2 to 0.3 V
under vdd.

## Cause
At 20 uA in 2 um the PMOS needed more than the 0.2 to 0.3 V that vbn leaves it, so the
replica current and vbn sagged, most at the slow corners.

## Fix
XPd and XPr widened to 16 um (1.25 uA/um). The held codes were generated again and kept
their codes. At tt the smallest margin is now 67 mV, set by the gyrator tails.

## Runs
Transistors: the start-up bench of the first whole `signoff run` and of `signoff sim
signoff/lanvara.toml startup --corner tt` after the fix.

## Later
With the DAC unit changed to 3 um by 3.75 um, XPd and XPr went to 32 um. At 1.08 V XPr is
still 16 mV (ss_cold) to 30 mV (ss_hot) into triode at the top code, and the replica runs 18
to 19 uA instead of 20. vbn is a few mV low, which the pair's 44 mV of margin absorbs
(operating-point scratch run of the negr alone at ss_cold and ss_hot, code 63).
