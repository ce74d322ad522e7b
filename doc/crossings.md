# Crossing corners

Each block's shortest bench and the whole filter's tune were run once at the four crossings
that the specification's ranges allow, by `make crossings` on the design of the commit that
adds this file (transistors, schematic with estimated wire loads). The
corner headers are in `benches/corners/`.

| crossing | MOS | supply, temperature | passives |
|---|---|---|---|
| ff_hot_low | ff | 1.08 V, 85 C | bcs |
| ss_cold_high | ss | 1.32 V, -20 C | wcs |
| ss_fast_passives | ss | 1.08 V, 85 C | bcs |
| ff_slow_passives | ff | 1.32 V, -20 C | wcs |

## Whole filter (tune)

| crossing | f0_min | f0_max | miss at 2.402 | miss at 2.480 | status |
|---|---|---|---|---|---|
| ff_hot_low | 1.774 GHz | 2.323 GHz | 79.5 MHz | 157.5 MHz | misses the top of band, as ss_hot does |
| ss_cold_high | 2.152 GHz | 2.824 GHz | 5.5 MHz | 4.6 MHz | misses reach_2402 by 0.5 MHz |
| ss_fast_passives | 1.766 GHz | 2.288 GHz | 114.2 MHz | 192.2 MHz | misses the top of band, as ss_hot does |
| ff_slow_passives | 2.176 GHz | 2.890 GHz | 0.3 MHz | 2.4 MHz | met |

The two hot misses follow gm/Id at a fixed bias current, which falls with temperature whatever
the process (doc/notes/gyrator-corner-spread.md). They are on the pending list under the same
entry as ss_hot. At ss_cold_high the nearest setting to 2.402 GHz lands 5.5 MHz away, against
5 MHz, and stands on the pending list (crossing_ss_cold_high_reach).

## Blocks

| bench, figure | ff_hot_low | ss_cold_high | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| gm_in, smallest margin over Vdsat | 22 mV | 34 mV | 111 mV | 111 mV |
| gm_in, gm | 2.02 mS | 2.02 mS | 1.81 mS | 2.32 mS |
| bias_tree, ibias_core | 10.35 uA | 10.45 uA | 10.12 uA | 10.71 uA |
| bias_tree, smallest margin (vbuf leg) | 129 (217) mV | 252 (267) mV | 186 (105) mV | 195 (371) mV |
| out_buffer, smallest margin | 258 mV | 119 mV | 171 mV | 204 mV |
| varbank, on-unit overdrive | 0.49 V | 0.31 V | 0.38 V | 0.42 V |
| varbank, C ratio | 3.85 | 3.79 | 3.67 | 3.99 |
| varbank, smallest band overlap | 20.2 fF | 18.8 fF | 18.1 fF | 21.0 fF |
| negr_admittance, top code | -1.17 mS | -1.58 mS | -1.20 mS | -1.52 mS |
| negr_admittance, smallest margin | 14 mV | 117 mV | -18 mV | 148 mV |
| core_cm, largest phase, x / y | 80 / 79 deg | 80 / 80 deg | 81 / 80 deg | 79 / 79 deg |

At ss_fast_passives the negr's own bench puts its DAC units 18 mV into triode at the top code.
The replica leaves the DAC 0.24 V (XRr 12 kohm), which was lowered from 0.28 V to give XPr room
at ss_hot, and fast resistors take a further share of it. The top code serves only the stretch
row and the stability bench, and the Q = 20 code keeps 25 mV there in the whole filter's
operating point. It stands on the pending list (crossing_negr_dac_room).

The gm_in bench picks its vcm from the supply and temperature with a table made for the four
signoff corners, so at ff_hot_low and ss_cold_high it runs with another corner's vcm; its
margins there describe the bench's vcm, not the bias tree's, which gives 0.578 and 0.806 V.
The varactor_cv bench ran at every crossing and gave unit C-V curves within a few percent of
the neighbouring signoff corners. The start-up deck was run at each crossing on a scratch copy
(common-mode ripple 3.0 to 6.4 mV, smallest margin over Vdsat 25 to 142 mV). Not run at the
crossings: the noise, Q and mismatch benches.
