# Q spread by device group

Q at the held Q = 20 code (band 3, vtune 0.2623 V, code 31) at tt over 30 samples (seed 11), on transistors,
with the kit's MOS mismatch on in one group of devices at a time and off (mm_ok=0) everywhere
else, passives at their typical values. Made by `make spread` (lanvara/spread.py) on the design
of the commit that adds this file; the table below is its output, copied in.

| mismatch on | sigma/mean of Q | mean Q |
|---|---|---|
| load reference diode | 0.028 | 19.94 |
| load reference units | 0.011 | 19.85 |
| PMOS loads | 0.014 | 19.92 |
| gyrator pairs | 0.016 | 19.95 |
| gyrator tails | 0.003 | 19.90 |
| sense sinks | 0.004 | 19.92 |
| gate level replica | 0.029 | 19.90 |
| gate level start-up | 0.000 | 19.89 |
| core local diode | 0.002 | 19.90 |
| DAC units and switches | 0.006 | 19.90 |
| negr pair, loads, replica | 0.008 | 19.92 |
| varactors | 0.002 | 19.91 |
| negx | 0.009 | 19.84 |
| bias tree | 0.004 | 19.90 |
| input pair | 0.008 | 19.91 |
| buffer | 0.001 | 19.89 |
| every device | 0.043 | 19.54 |

The two largest terms are still the references that set the gyrator's bias: the PMOS diode of
the load reference (4 um by 0.3 um) and the gate level replica, whose error moves the pairs'
Vds and with it their output conductance. The replica was made long throughout (its PMOS
source and diode 32 um by 1.2 um, the slice 1.5 um by 1.5 um), which took its term from 0.049
in the previous design to 0.029. The start-up switch adds nothing, since it is off once the
bias is up. The sum in quadrature of the groups is 0.050, a little above the run with every
device on (0.043). The sign-off row q20_spread, with the kit's whole mismatch model over its
own 30 samples, gave 0.060.
