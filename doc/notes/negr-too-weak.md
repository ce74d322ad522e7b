# Negative resistance too weak for Q = 40

## Failure
The first negative resistance (6 um pair, 54 fF gate coupling, 10 um PMOS drain loads)
reached only x = 0.65 at the top code in the core at tt, so Q stopped near 8.

## Cause
The gyrator's Q0 was 2.9, mostly from the phase lead of the degeneration against the tail
drain capacitance and from the PMOS loads' output conductance, and the coupling capacitor
lost 16 percent of the gate drive to the pair's own gate capacitance.

## Fix
Gate coupling raised to 100 fF, pair widened to 12 um (0.13 um long), its drain loads to
20 um, gyrator degeneration reduced (doc/notes/tuning-range-after-cm-fix.md) and the sense
resistors doubled to 46 kohm. At tt the filter now passes x = 1 near code 50 in the top
band, and the top code oscillates as the plan intends. At the slow corners Q still stops
short of 40.

## Runs
The figures here come from transistors, in scratch ngspice decks of the whole filter or of the
block run at the time of the change with the corner headers of benches/corners; those decks were
not kept. The rows that now cover the same behaviour are in doc/design_review.rst.
