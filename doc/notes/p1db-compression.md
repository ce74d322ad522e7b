# Input compression short of -46 dBm

The model bench (model, fitted to the extracted core; CI runs on 4b3d7ab and cb9cc83) puts the input P1dB at -47.4 dBm at tt, -49.1 at ss_cold and -47.2 at ff_cold, against at least -46 dBm, and at -45.2 at ss_hot, where the filter sits at 2.25 GHz because 2.44 GHz cannot be tuned in. Single tones through the extracted filter itself (transistors, scratch transients on the same design) give about -46.1 dBm at tt and -46.7 at ff_cold, so the transistor filter misses as well, by less.

With the model's limiters turned on one at a time at tt's P1dB (scratch model runs), the gyrator pairs give 0.60 dB of compression, the negr 0.45 dB and negx 0.23 dB, while gm_in and out_buffer add 0.02 dB. At P1dB each pair's gate sees about 20 mV a side. The plan counted on degenerated pairs losing under 1.2 percent of Gm at that swing, but the degeneration was cut to an 8 ohm tie to win Gm for the band (doc/notes/band-with-wiring-budget.md), and the negr and negx, which the plan took to limit later, give more than half of the compression between them.

ss_cold is the worst corner because its Q = 20 code is 21, against 39 at tt. The negr's gn and its limit both come from the DAC's tail current, so at a low code the negr runs at a low overdrive and limits at a small swing. A negr whose code switches pair segments at a fixed current density would keep its limit at every code, which is a change of the negr's architecture.

The remedies trade against rows that already miss. Degeneration back on the pairs costs Gm, and so the top of the band at the slow corners. Less gain from gm_in costs noise figure, which misses at ss_hot. A negr with more overdrive per uA limits later but needs current that the power row has little room for. None was tried yet. The model also reads 0.5 to 1.3 dB low against the transistors, because its tanh shapes come from DC sweeps and its varactors are linear.

## What it would cost

The pairs' limit follows their overdrive. At equal Gm, a limit 1.5 dB higher (19 percent more swing) needs 19 percent more overdrive and so about 19 percent more current in the pairs, 0.32 mA or 0.38 mW at 1.2 V. The power row has 0.26 mW left at the top code (3.344 mW against 3.6). At equal current, the same overdrive costs 19 percent of Gm and so of f0, which the slow corners cannot give. The negr and negx are sized the same way. P1dB therefore meets -46 dBm with margin only together with a power or band change, and it is left for the core's next sizing, with the band at the slow corners.
