# Q spread by device group

Q at the held Q = 20 code (band 3, vtune 0.2402 V, code 31) at tt over 30 samples (seed 11),
with the kit's MOS mismatch on in one group of devices at a time and off (mm_ok=0) everywhere
else, passives at their typical values. Made by `make spread` (lanvara/spread.py) on the design
of the commit that adds this file; the table below is its output, copied in.

| mismatch on | sigma/mean of Q | mean Q |
|---|---|---|
| load reference diode | 0.044 | 20.47 |
| load reference units | 0.017 | 20.32 |
| PMOS loads | 0.015 | 20.41 |
| gyrator pairs | 0.017 | 20.43 |
| gyrator tails | 0.002 | 20.39 |
| sense sinks | 0.003 | 20.41 |
| gate level replica | 0.049 | 20.46 |
| core local diode | 0.004 | 20.40 |
| DAC units and switches | 0.006 | 20.39 |
| negr pair, loads, replica | 0.008 | 20.41 |
| varactors | 0.002 | 20.40 |
| bias tree | 0.007 | 20.38 |
| input pair | 0.009 | 20.40 |
| buffer | 0.001 | 20.38 |
| every device | 0.073 | 20.65 |

The two largest terms are the references that set the gyrator's bias: the PMOS diode of the
load reference (4 um by 0.3 um) and the gate level replica (a 1.2 um by 0.2 um slice and its
2 um PMOS feed), whose error moves the pairs' Vds and with it their output conductance. The
core's local diode, now 18 units in six stacked strings, adds 0.004. The sum in quadrature of
the groups (0.074) matches the run with every device on (0.073), and the sign-off row
q20_spread gave 0.074 over its own 30 samples. Larger replica and reference devices are the
next step if the margin to the 0.12 limit must grow.
