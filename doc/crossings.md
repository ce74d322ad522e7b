# Crossing corners

Each block's shortest bench and the whole filter's tune were run once at the four crossings
that the specification's ranges allow, by `make crossings` on the design of the commit that
adds this file (schematic with estimated wire loads; core_cm was rerun by
`make block BLOCK=core_cm` at each crossing after its bench gained the negx include). The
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
| ff_hot_low | 1.816 GHz | 2.381 GHz | 20.6 MHz | 98.6 MHz | misses the top of band, as ss_hot does |
| ss_cold_high | 2.165 GHz | 2.841 GHz | 2.6 MHz | 2.3 MHz | met |
| ss_fast_passives | 1.781 GHz | 2.309 GHz | 93.3 MHz | 171.3 MHz | misses the top of band, as ss_hot does |
| ff_slow_passives | 2.198 GHz | 2.920 GHz | 4.1 MHz | 2.0 MHz | met |

Both misses are hot crossings. The top of the range follows gm/Id at a fixed bias current,
which falls with temperature whatever the process (doc/notes/gyrator-corner-spread.md). They
are on the pending list under the same entry as ss_hot.

## Blocks

| bench, figure | ff_hot_low | ss_cold_high | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| gm_in, smallest margin over Vdsat | 22 mV | 34 mV | 111 mV | 111 mV |
| gm_in, gm | 2.02 mS | 2.02 mS | 1.81 mS | 2.32 mS |
| bias_tree, ibias_core | 10.35 uA | 10.45 uA | 10.12 uA | 10.71 uA |
| bias_tree, smallest margin (vbuf leg) | 129 (141) mV | 252 (178) mV | 186 (34) mV | 195 (277) mV |
| out_buffer, smallest margin | 253 mV | 115 mV | 166 mV | 200 mV |
| varbank, on-unit overdrive | 0.49 V | 0.31 V | 0.38 V | 0.42 V |
| varbank, C ratio | 3.85 | 3.79 | 3.67 | 3.99 |
| varbank, smallest band overlap | 20.2 fF | 18.8 fF | 18.1 fF | 21.0 fF |
| negr_admittance, top code | -1.18 mS | -1.59 mS | -1.20 mS | -1.53 mS |
| negr_admittance, smallest margin | 46 mV | 157 mV | 11 mV | 191 mV |
| core_cm, largest phase, x / y | 80 / 80 deg | 80 / 80 deg | 81 / 80 deg | 79 / 79 deg |

The gm_in bench picks its vcm from the supply and temperature with a table made for the four
signoff corners, so at ff_hot_low and ss_cold_high it runs with another corner's vcm; its
margins there describe the bench's vcm, not the bias tree's, which gives 0.578 and 0.806 V.
The varactor_cv bench ran at every crossing and gave unit C-V curves within a few percent of
the neighbouring signoff corners. Not run at the crossings: the noise, Q, start-up and
mismatch benches.
