# Gyrator common-mode oscillation

## Failure
The first whole-filter transient at tt (two tones, 50 ns) gave a selectivity of 0.8 dB
instead of the 12 dB that the AC run promised. With the input shorted the x common mode
swung 0.8 V peak to peak at 30 to 200 MHz, at code 0 as well as at the Q = 20 code. AC
runs of the differential response cannot see this.

## Cause
Each gyrator pair acts as a source follower for the common mode, driving its tails' drain
capacitance. A follower into a capacitance shows a negative input conductance at its gate,
and x and y have almost no common-mode loss of their own, so the common-mode impedance of x
had a phase beyond 90 degrees from 40 to 600 MHz. The sense loops could not damp it
because the sense resistors and the tail gate capacitance add a pole near 60 MHz. Bypassing
the tail gates to ground (2 pF) only moved the band.

## Fix
Small feed-forward capacitors across the sense resistors (40 fF from each x side and 24 fF
from each y side to its tail gate line), tails cut from 80 to 40 um, no gate bypass. For
the differential signal the tail gate lines are virtual grounds, so the capacitors only add
to C1 and C2. The check is an AC run of the x common-mode impedance, whose phase must stay
inside 90 degrees: it now peaks at 75 to 81 degrees at all four corners, at code 0 and 63.
The two-tone transient at tt then gave 12.7 dB.

The capacitors lowered the top of the tuning range by about 20 percent, which
doc/notes/tuning-range-after-cm-fix.md deals with.

## Runs
The figures here come from transistors, in scratch ngspice decks of the whole filter or of the
block run at the time of the change with the corner headers of benches/corners; those decks were
not kept. The rows that now cover the same behaviour are in doc/design_review.rst.

## In the revised core: partial bias during the supply ramp
With AC-coupled gates the AC check still passes (`make block BLOCK=core_cm` on the committed
cells: largest phase 81.6, 80.0, 81.3 and 78.6 degrees at tt, ss_cold, ss_hot and ff_cold over
codes 0 and 63, and at most 81 degrees at the four crossings), but the start-up run shows x and y oscillating in common
mode, in antiphase, rail to rail at about 100 MHz from 0.2 to 0.49 us at tt. It starts as the
core's bias current comes up and stops when ibias_core is within a few percent of its final
value. A small or a 400 uA common-mode kick at the final bias, and a small kick with the core
held statically at 50 or 75 percent of its current, all decay within 50 ns, so the driving-point
phase check is not enough: the limit cycle needs the bias still moving. These were tried, each as a 3 us start-up run at tt on a scratch copy,
and none removed it (ripple 1.35 to 1.39 V in every case): feed-forward caps of 40 fF; a vcm
leg of 10 uA, which brings the input pair up with the core; 0.3 V instead of 0.25 V for the
tails from the gate level replica; tails of 67 um by 0.5 um; sense resistors of 20 kohm; and the
buffer's sinks switched off. A 200 uA boost of the core's diode for the first 150 ns shortened
it to 148 mV but left x and y latched near vdd, which shows a second, latched common-mode state.
Not fixed. The project's row
startup_cm_ripple measures it (about 1.4 V at tt) and stands on the pending list.

Runs: scratch copies of the start-up deck and of a kick deck at tt on the committed cells.
