# f0 pull between the lowest code and the Q = 40 code

## Failure
At tt the peak of the response moves down by 2 to 2.6 percent between code 0 and the
Q = 40 code (AC runs of the whole filter in the top band), against the 2 percent row.

## Cause
Not isolated yet. An AC run of the negative resistance alone, with y held at its common
mode by ideal sources, shows its capacitance at y moving by only about 1 fF over the codes,
so its plain gate charge is not the cause. Cancelling loss on y alone would move the peak
up, not down. The suspect is the phase of the negative conductance: the gate coupling's
high-pass and the drain loads give it a reactive part that grows with the tail current.

## Fix
None in the first cut. The row stays on the pending list with its figure. The next step is
an AC run of the negr block's admittance against code at the held setting, and then either
a larger gate time constant or a compensating capacitance that falls with the code.

## Runs
The figures here come from transistors, in scratch ngspice decks of the whole filter or of the
block run at the time of the change with the corner headers of benches/corners; those decks were
not kept. The rows that now cover the same behaviour are in doc/design_review.rst.
