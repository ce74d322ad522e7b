# Crossing corners

Beyond the four sign-off corners, the specification's ranges allow four crossings, and the
gm reference makes two of them its worst cases, since it ties the core's gm to rppd while the
cap_cmim and the varactors follow the passive corner too. `make -j3 crossings` ran each
block's shortest bench (schematic) and the whole filter's tune search on the extracted core
at each crossing, on the design of commit 662fb39. The corner headers are in
`benches/corners/`.

| crossing | MOS | supply, temperature | passives |
|---|---|---|---|
| ff_hot_low | ff | 1.08 V, 85 C | bcs |
| ss_cold_high | ss | 1.32 V, -20 C | wcs |
| ss_fast_passives | ss | 1.08 V, 85 C | bcs |
| ff_slow_passives | ff | 1.32 V, -20 C | wcs |

## Whole filter (tune, extracted core)

| crossing | f0_min | f0_max | miss at 2.402 | miss at 2.480 | status |
|---|---|---|---|---|---|
| ff_hot_low | 1.968 GHz | 2.501 GHz | 0.7 MHz | 0.5 MHz | met |
| ss_cold_high | 2.153 GHz | 2.737 GHz | 0.4 MHz | 0.0 MHz | met |
| ss_fast_passives | 1.966 GHz | 2.471 GHz | 0.0 MHz | 8.6 MHz | misses the top of the band |
| ff_slow_passives | 2.150 GHz | 2.763 GHz | 0.0 MHz | 0.1 MHz | met |

ss_fast_passives misses 2.480 GHz by less than ss_hot does, because its fast passives give the
reference a lower rppd and the tank less capacitance. ss_hot, with slow passives, is the corner
where the reference's tie to rppd and the capacitors' own spread add up. The miss stands on
the pending list under crossing_band. The trim search ends with up to two secant steps on
vtune (lanvara/trim.py), because a straight line between two grid points where f0 bends once
landed 5.1 MHz from 2.402 GHz at ff_slow_passives.

## Q range at 85 C (qtune, extracted core)

`signoff sim signoff/lanvara.toml qtune --corner C --at temp=85 --at vdd=V` ran the Q search
at the hot points that the sign-off corners leave out, and at ff_cold itself, on the design of
commit 662fb39 (gm_in, bias_tree and out_buffer as schematics). Each row is set to 2.44 GHz by
its own band and vtune; q_high is the lowest code that gives Q of 40 or more with decaying
ringing, and the last column the highest decaying code and its Q. The first three rows are
project rows of signoff/lanvara.toml (q_low, q_high and q_high_decay at 85 C and 1.32 V on tt
and ff_cold, q_high on ff_cold at 85 C and 1.08 V).

| MOS, passives | supply, temperature | band, vtune at q_high | q_min | q_high (code) | decay | f0_pull | highest decaying code |
|---|---|---|---|---|---|---|---|
| ff, bcs | 1.32 V, 85 C | 2, 0.283 V | 2.64 | 47.8 (56) | 28.1 dB | 0.70 % | 60, Q 281 |
| tt, typ | 1.32 V, 85 C | 2, 0.336 V | 3.14 | 45.2 (39) | 29.7 dB | 0.71 % | 43, Q 508 |
| ff, bcs | 1.08 V, 85 C | 3, 0.328 V | 2.52 | 49.1 (50) | 27.4 dB | 1.01 % | 54, Q 553 |
| tt, typ | 1.08 V, 85 C | 3, 1.08 V | 2.95 | 45.6 (35) | 29.4 dB | 1.18 % | 38, Q 268 |
| ss, wcs | 1.32 V, 85 C | 3, 0.352 V | 3.52 | 40.0 (26), see below | 33.5 dB | 0.78 % | 29, Q 206 |
| ff, bcs (ff_cold) | 1.32 V, -20 C | 1, 0.156 V | 3.70 | 41.4 (42) | 32.4 dB | 0.16 % | 48, Q 849 |

On typical transistors at 1.08 V and 85 C, 2.44 GHz is not reached: vtune runs to vdd in band 3
and the search stops at 2.435 GHz, so that row is taken there. On slow transistors at 1.32 V
the search ends between two settings: code 26 gives Q 40.11 at vtune 0.3521 V and 39.97 once
vtune is set again for 2.44 GHz (0.3518 V), where code 27 gives 54.9, and at 0.3521 V code 27
gives 55.1 (bench.log of the run). The search stops after its three rounds and prints the
39.97 of code 26, so the row reads 0.03 short of 40 although code 27 gives Q = 55 at 2.44 GHz;
this stands on the pending list (qtune_code_cycle). There the step from code 25 to 27 goes
from Q 31 to 55. Fast transistors at 85 C and 1.32 V need the most code, 56 of 63. The gate
level vg runs from the tree's current for this (doc/notes/gate-level-hot-high-supply.md).

## Common mode

The deck bench cm (signoff/lanvara.toml) judges the largest phase of the x and y common-mode
impedance at codes 0 and 63 on the extracted core, at every sign-off corner and at the 85 C
points of the rows above. `make block BLOCK=core_cm` runs the same on the schematic; at the
crossings it gave 79 to 82 degrees at code 0 and 65 to 82 degrees at code 63 (table below).
With the gyrator's tails at the edge of saturation, as in a rejected version of the gate level,
the phase passed 170 degrees near 500 MHz at code 0 at 85 C.

## Blocks (schematic)

| bench, figure | ff_hot_low | ss_cold_high | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| gm_in, smallest margin over Vdsat | 22 mV | 34 mV | 111 mV | 111 mV |
| gm_in, gm | 2.02 mS | 2.02 mS | 1.81 mS | 2.32 mS |
| gm_ref, output against tt | 1.108 | 0.883 | 1.138 | 0.861 |
| gm_ref, pair gm against tt | 0.962 | 0.998 | 0.960 | 0.997 |
| gm_ref, smallest margin | 110 mV | 274 mV | 134 mV | 201 mV |
| bias_tree, ibias_core | 10.35 uA | 10.45 uA | 10.12 uA | 10.71 uA |
| bias_tree, smallest margin (vbuf leg) | 129 (217) mV | 252 (267) mV | 186 (105) mV | 195 (371) mV |
| out_buffer, smallest margin | 258 mV | 119 mV | 171 mV | 204 mV |
| varbank, on-unit overdrive | 0.49 V | 0.31 V | 0.38 V | 0.42 V |
| varbank, C ratio | 4.07 | 4.07 | 3.89 | 4.28 |
| varbank, smallest band overlap | 20.2 fF | 18.8 fF | 18.1 fF | 21.0 fF |
| negr_admittance, top code | -1.49 mS | -2.04 mS | -1.50 mS | -1.95 mS |
| negr_admittance, DAC margin at the top code | 3 mV | 104 mV | -30 mV | 137 mV |
| core_cm, largest phase at code 0, x / y | 81 / 79 deg | 82 / 80 deg | 81 / 79 deg | 81 / 80 deg |

The gm reference stays inside its ceiling and floor at every crossing (0.86 to 1.14 of its tt
output). Its long devices do not follow the short pairs exactly, so the pairs' gm at the
reference's current is 0.96 to 1.00 of tt. At ss_fast_passives the negr's DAC units sit 30 mV
under Vdsat at the top code in the negr's own bench, where the top code still gives -1.50 mS.
The top code serves only the stability bench and the stretch row, and the margin is on the
pending list (crossing_negr_dac_room).

The gm_in bench picks its vcm from a table made for the four sign-off corners, so at
ff_hot_low and ss_cold_high its margins describe the bench's vcm, not the bias tree's (0.578
and 0.806 V, from the bias_tree bench). The varactor_cv bench ran at every crossing. Not run
at the crossings: the noise, start-up and mismatch benches, and the filter on the schematic.
