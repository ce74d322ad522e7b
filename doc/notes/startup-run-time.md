# Start-up run too slow

## Failure
The 3 us start-up deck did not finish within its 30 minutes at ff_cold in the first cut, and
with the revised core it ran past 30 minutes at every corner, as did the 100 ns power deck at
tt (its 15 minutes) and the func trim search at ss_cold (10 minutes). At reltol 1e-3 the
first cut stopped at tt with 'timestep too small' on a varactor control node.

## Cause
The varactors use the kit's RF model (rfmode=1), whose non-quasi-static channel charges set the
local truncation error. With the default chgtol of 1e-14 C the step stays near 20 to 45 ps even
when nothing moves. The same 300 ns of the start-up ramp at tt took 123 s as it is, 27 s with
trtol 20, 4 s at reltol 1e-3, 1 s with chgtol 1e-12, and a few seconds with the quasi-static
varactor model; the node voltages at 300 ns agreed within 0.05 percent across the tolerance
variants. An RF oscillation was not the cause: code 0 was as slow as the held Q = 20 code.

## Fix
chgtol=1e-12 in `[spice]` of signoff/lanvara.toml and in the command benches' decks. Every
RF transient keeps a step limit of 5 to 20 ps, and the start-up deck a limit of 1 ns, so that
the larger charge tolerance cannot step over a ringing or a common-mode oscillation. The
start-up deck saves only the vectors it reads. The whole 3 us run now takes about 30 s at tt.

## Runs
Scratch copies of the start-up deck (300 ns and 3 us) at tt on the committed cells, run by hand
with each tolerance; not kept. The minutes of each bench are in signoff/lanvara.toml.
