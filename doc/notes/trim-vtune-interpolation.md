# Trim landing 5.1 MHz off at ff_slow_passives

At the crossing ff_slow_passives the tune search on the extracted core (`make crossings` on c2ff5c9's design) set band 1, vtune 0.2916 V and code 37 for 2.402 GHz and landed at 2.4071 GHz, 5.1 MHz off against the 5 MHz of the reach rows, although the band reached well past the target on both sides.

The trim takes vtune from a 7-point grid, then a 5-point grid inside the bracketing pair, then a straight line between the last two points. Here those were 2.390 GHz at 0.275 V and 2.430 GHz at 0.330 V, and f0 bends between them where the varactors leave depletion, so the line put vtune 11 mV high.

tune_vtune in lanvara/trim.py now follows the line with up to two secant steps from the nearer bracketing point, and stops once f0 is within 1 MHz. Each step costs one AC sweep and is taken only when the landing is more than 1 MHz off. tests/test_trim.py has a bent f0(vtune) that the straight line misses by 2.6 MHz and the secant steps bring within 1 MHz. The rerun of the tune search at ff_slow_passives is in doc/crossings.md.
