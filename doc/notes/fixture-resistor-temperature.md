# Source resistors not at 290 K

## Failure
The fixture's 50 ohm source resistors were first written with `temp=16.85`. A one-resistor
.noise check gave 6.616e-10 V/sqrt(Hz) across 25 ohm, which is 317 K, not 290 K.

## Cause
The ngspice run here treats an instance `temp` on a resistor as an offset from the circuit
temperature, and `temper` in an instance expression evaluated to zero noise.

## Fix
The fixture takes an `offset` parameter and passes it as `dtemp`. The noise bench sets it to
16.85 C minus the run's temperature; the same check then gives 6.3276e-10 V/sqrt(Hz), 290 K.

## Runs
The figures here come from transistors, in scratch ngspice decks of the whole filter or of the
block run at the time of the change with the corner headers of benches/corners; those decks were
not kept. The rows that now cover the same behaviour are in doc/design_review.rst.
