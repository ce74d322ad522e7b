# Tuning range after the common-mode fix

## Failure
After the feed-forward capacitors went in, the top band at tt reached only 2.16 GHz at the
mid Q code, so 2.44 GHz was out of reach and the trim search failed.

## Cause
The y node carries more fixed capacitance than the 60 to 80 fF budget: pair 2's gates, the
drains of pair 1 and of the 0.3 um PMOS loads, the negative resistance (about 35 fF), the
new 24 fF feed-forward capacitors and wiring. The varactor bank's off capacitance (80 fF per
side with 2.4 um cells) adds to it.

## Fix
Three steps, each checked with an AC run of the whole filter at tt:
- degeneration from 160 to 121 ohm (gm Rs about 0.5, the low end of the planned range):
  top band 2.16 to 2.31 GHz;
- varactor cells narrowed from 2.4 to 1.6 um, keeping the cell count: 2.40 GHz;
- gyrator PMOS loads back to L = 0.2 um (widths 61 and 43.5 um): 2.63 GHz.

The tuning range at tt is now about 1.87 to 2.63 GHz at the Q = 20 code. It does not cover
the corner spread, so f0_high is expected to miss at the slow corners.

## Runs
The figures here come from transistors, in scratch ngspice decks of the whole filter or of the
block run at the time of the change with the corner headers of benches/corners; those decks were
not kept. The rows that now cover the same behaviour are in doc/design_review.rst.
