# Crossing corners

Beyond the four sign-off corners, the specification's ranges allow four crossings, and the
gm reference makes two of them its worst cases, since it ties the core's gm to rppd while the
cap_cmim and the varactors follow the passive corner too. `make -j3 crossings` ran each
block's shortest bench (schematic) and the whole filter's tune search on the extracted core
at each crossing, on the design of commit c2ff5c9. The corner headers are in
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
| ff_hot_low | 1.920 GHz | 2.437 GHz | 1.1 MHz | 42.7 MHz | misses the top of the band |
| ss_cold_high | 2.154 GHz | 2.738 GHz | 1.0 MHz | 2.0 MHz | met |
| ss_fast_passives | 1.953 GHz | 2.455 GHz | 2.2 MHz | 25.5 MHz | misses the top of the band |
| ff_slow_passives | 2.160 GHz | 2.777 GHz | 0.4 MHz | 0.2 MHz | met, after the secant steps below |

The two hot crossings miss 2.480 GHz by less than ss_hot does (232 MHz in the CI run on
c341de8), because their fast passives give the reference a lower rppd and the tank less
capacitance. ss_hot, with slow passives, is the corner where the reference's tie to rppd and
the capacitors' own spread add up. Both crossings stand on the pending list under
crossing_band.

At ff_slow_passives the first run landed 5.1 MHz from 2.402 GHz, against 5 MHz, with the
range well past it. The trim's last vtune came from a straight line between two grid points
where f0 bends (2.390 and 2.430 GHz at 0.275 and 0.330 V), so the trim search now ends with
up to two secant steps to within 1 MHz (lanvara/trim.py). The tune search at ff_slow_passives
was then run again alone (`python3 -m lanvara.bench tune --corner ff_slow_passives --core
build/extracted/lanvara_core_merged.spice`, the recipe's own line); its figure is in the
table below.

| crossing | miss at 2.402, first run | miss at 2.402, with the secant steps |
|---|---|---|
| ff_slow_passives | 5.1 MHz (2.480: 2.7 MHz) | 0.4 MHz (2.480: 0.2 MHz), 10.2 min |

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
| negr_admittance, top code | -1.16 mS | -1.59 mS | -1.20 mS | -1.51 mS |
| negr_admittance, smallest margin | 35 mV | 136 mV | 3 mV | 168 mV |
| core_cm, largest phase, x / y | 81 / 78 deg | 82 / 80 deg | 82 / 79 deg | 81 / 80 deg |

The gm reference stays inside its ceiling and floor at every crossing (0.86 to 1.14 of its tt
output). Its long devices do not follow the short pairs exactly, so the pairs' gm at the
reference's current is 0.96 to 1.00 of tt. At ss_fast_passives the negr's DAC units keep only
3 mV over Vdsat at the top code in the negr's own bench. The top code serves only the stability
bench and the stretch row, and the margin is on the pending list (crossing_negr_dac_room).

The gm_in bench picks its vcm from a table made for the four sign-off corners, so at
ff_hot_low and ss_cold_high its margins describe the bench's vcm, not the bias tree's (0.578
and 0.806 V, from the bias_tree bench). The varactor_cv bench ran at every crossing. Not run
at the crossings: the noise, Q, start-up and mismatch benches, and the filter on the
schematic.
