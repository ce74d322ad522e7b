# Local diode strings stop the operating point

## Failure
The tune bench at ff_cold stopped on "singular matrix: check node xf.xdut.xc.xn.ds0b" in the
first AC run. The message comes during ngspice's dynamic gmin stepping, which then completes,
but the bench treats the line as a failed simulation.

## Cause
The core's local diode is six strings of three unit devices in series, so that it has the
unit's W/L at 18 times the unit's area. The nodes inside a string (ds0a, ds0b and so on) are
tied only through channels that are off at the start of the operating-point search.

## Fix
Every run sets rshunt=1e12 (1 pA/V from each node to ground), in `[spice]` of the sign-off
configuration and in the command benches' decks. A single long device in place of each string
was tried and rejected: at 1.7 uA a 3 um by 11.25 um device sits in weak inversion with a
threshold a few mV off the 3.75 um unit's, and the units copied 4.3 uA instead of 5, which took
the gyrator pairs from 450 to 354 uA at tt.

## Runs
The tune bench on a scratch copy of the cells at ff_cold, and the failing deck rerun by hand with
and without rshunt. The ratio figure: an operating point of the whole filter at tt.
