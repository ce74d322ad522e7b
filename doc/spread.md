# Q spread by device group

The kit's MOS mismatch is turned on in one group of devices at a time and off (mm_ok=0)
everywhere else, with passives at their typical values, over 30 samples (seed 11) at tt. Made
by `make spread` (lanvara/spread.py) on the schematic with the wiring budget loaded, on the
design of commit 662fb39. The held Q = 20 code comes from the extracted core, where it gives
Q = 20 at 2.44 GHz, but on the schematic the same band 3, vtune 0.2319 V and code 28 gives a
much higher Q, which would scale every term. The run therefore searches its own code first, at
the held band and vtune with mismatch off: code 22, nominal Q 21.38 at 2.623 GHz.

| mismatch on | sigma/mean of Q | mean Q |
|---|---|---|
| load reference diode | 0.019 | 21.42 |
| load reference units | 0.007 | 21.36 |
| PMOS loads | 0.008 | 21.38 |
| x loads' tree share | 0.013 | 21.40 |
| gm reference | 0.013 | 21.41 |
| gyrator pairs | 0.018 | 21.49 |
| gyrator tails | 0.003 | 21.40 |
| sense sinks | 0.003 | 21.39 |
| gate level replica | 0.022 | 21.39 |
| gate level start-up | 0.000 | 21.38 |
| core local diode | 0.007 | 21.41 |
| DAC units and switches | 0.006 | 21.39 |
| negr pair, loads, replica | 0.011 | 21.40 |
| varactors | 0.002 | 21.41 |
| negx | 0.008 | 21.33 |
| bias tree | 0.009 | 21.42 |
| input pair | 0.010 | 21.41 |
| buffer | 0.001 | 21.39 |
| every device | 0.057 | 21.40 |

The largest term is still the gate level (vg), which sets every gyrator and negx tail at once
and moves the pairs' Vds and with it their output conductance, although its slice now has more
room and area (0.022, against 0.028 for the reference-fed gate level of c2ff5c9). Next come the
load reference diode and the gyrator pairs themselves. The gm reference, which sets the core's
current, gives 0.013. Its own current error is 0.87 percent sigma in its block bench
(benches/blocks/gm_ref_mc.sp, doc/notes/gm-reference.md). The start-up switch adds nothing,
because it is off once the bias is up. The sum in quadrature of the groups is 0.046, against
0.057 with every device on. The sign-off row q20_spread, with the kit's whole mismatch model on
the extracted core over its own 30 samples, is judged in CI.

## The slow corners

The sign-off takes the 30 samples at tt only. The same row's bench was run at the two slow
corners with the held typical codes, on the extracted core (`signoff sim signoff/lanvara.toml
mc_q20 --corner ss_hot --samples 30` and the same at ss_cold, seed as in the sign-off, on
c2ff5c9's design):

| corner | Q at the held Q = 20 code | f0 | sigma/mean of Q |
|---|---|---|---|
| ss_hot | 13.4 to 16.4 | 2.07 to 2.13 GHz | 0.049 |
| ss_cold | unstable in every sample (fitted Q -35 to -53) | 2.26 to 2.34 GHz | 0.112, of the peak's Q |

The mismatch spread at ss_hot is as small as at tt. At ss_cold the held code takes x past 1 in
every sample, so the filter oscillates. With Q at code 0 of 3.1 at ss_hot and 4.4 at ss_cold
(qtune, CI run on c341de8), x at the held code moves from about 0.79 at 85 C to about 1.10 at
-20 C on the same slow process. The Q code set at one temperature therefore does not hold over
the temperature range, and a part trimmed warm can oscillate when cold. Every Q row trims at its
own corner, so no row sees this; it stands on the pending list (q_temperature_drift).
