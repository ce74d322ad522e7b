# Held codes off their Q after the vtune retune

## Failure
The first held codes (band 3, Q = 20 at code 41, Q = 40 at code 47) failed the held bench
at tt: code 41 gave Q = 21.7, 0.83 code steps from 20, and code 46 already gave 43.

## Cause
The trim search chose the Q code at the mid-code vtune and then retuned vtune for 2.44 GHz.
The retune moved vtune through the varactors' transition, where their loss changes
quickly, so Q moved by about one code step after the code had been chosen.

## Fix
The code search and the retune now repeat until the code stays put (at most three rounds),
and a code that is still moving is reported as not reached. The held codes were generated
again with `make held-codes`.

## Runs
The figures come from transistors: the held bench of the first `signoff sim signoff/lanvara.toml
held --corner tt`, before and after `make held-codes`.
