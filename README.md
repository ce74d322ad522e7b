# Lanvara

Lanvara is an inductorless, tunable 2.4 GHz bandpass preselector for the receive path of a
BLE-class radio, on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C). It sits
between the LNA and a passive mixer. An input transconductor drives a differential
transistor-only gyrator resonator. A cross-coupled NMOS negative resistance, AC-coupled to the
gyrator's internal node, sets the loaded Q through a binary tail-current DAC, and MOS
varactors on the same node set f0, so f0 and Q tune almost independently. Every code pin is
static; there is no logic.

```
               +---------------------------- lanvara_core -----------------------------+
 inp --||--> gm_in --> x (tank node) <==> gyrator <==> y (internal node)               |
 inn --||-->                |                          |   \                           |
               |            |                    negr (||cap_cmim)   varbank           |
               |            |                      q0..q5            b0 b1 vtune       |
               +------------|----------------------------------------------------------+
                            +--||--> out_buffer --> outp, outn --> passive mixer
 iref --> bias_tree --> ibias_gm, ibias_core, ibias_buf, vcm, vbuf
```

This is the first cut on transistors. It does its job at typical; the corners, the layout,
the Verilog-A model and the error budget come later. What is missing or missed is listed in
`signoff/pending`, which CI prints.

## Blocks

Each block is one hand-written subcircuit in `cells/`, with the reason for each size beside
the device. `benches/fixture.spice` holds the bench's source, mixer load, reference and pins.

| subcircuit | ports | what it is |
|---|---|---|
| `gm_in` | vdd vss inp inn xp xn ibias vcm | NMOS pair (24 um, 0.3 um) with a 350 uA tail, inputs AC-coupled by 2.4 pF, drains on x |
| `gyrator` | vdd vss xp xn yp yn ibias | two degenerated NMOS pairs (20 um, 0.2 um, about 420 uA a device), PMOS current-source loads, one common-mode sense for x and one for y |
| `negr` | vdd vss yp yn q0..q5 ibias | 12 um by 0.13 um cross-coupled pair, drains to y through 0.49 pF, gates from the opposite y through 100 fF; 6-bit tail DAC, 5 uA LSB; the core's local bias diode |
| `varbank` | vss yp yn b0 b1 vtune | inversion-mode sg13_lv_nmos varactors: b0 one unit, b1 two, vtune 1.5 |
| `lanvara_core` | vdd vss xp xn q0..q5 b0 b1 vtune ibias | gyrator, negr and varbank, the cell to be drawn |
| `bias_tree` | vdd vss iref ibias_gm ibias_core ibias_buf vcm vbuf | simple mirrors from the 10 uA reference and two replica bias voltages |
| `out_buffer` | vdd vss xp xn outp outn ibias vbuf | NMOS source followers, gates AC-coupled from x, 2 x 160 uA sinks |
| `lanvara` | vdd vss inp inn outp outn iref q0..q5 b0 b1 vtune | top level |

The pins: band code b1 b0 (a pin at 0 V switches its varactor units on, so band 0 is the
lowest f0 and band 3 the highest), Q code q5..q0 (CMOS levels), vtune from 0 to vdd (higher
is a higher f0). Until the core is drawn, x, y and every net between blocks carry kit
`cparasitic` wire loads.

Three choices differ from the plan. The negr gates are coupled from the opposite y node
rather than from the other drain: y is held at tens of ohms by the gyrator below the band, so
the pair cannot close a low-frequency loop there. The pair is 1.6 um2 rather than 0.5 um2,
because its own capacitance at y barely moves with the code and the smaller pair could not
reach x above 1. Small feed-forward capacitors across the common-mode senses stop a
common-mode oscillation of the gyrator (doc/notes/gyrator-common-mode-oscillation.md).

## Results

All figures come from transistors: the schematic netlists with estimated wire loads, no
layout. They were made by one whole `signoff run signoff/lanvara.toml` on commit 19ff28f
("Per-deck tolerances for the long transients, size comments"), except the start-up rows,
whose deck was changed after that run; they come from `signoff sim signoff/lanvara.toml startup`
at each corner on commit 4666524. "worst" is the worst of tt, ss_cold,
ss_hot and ff_cold.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| f0_low | at most 2.402 GHz | 1.870 | 2.277 (ff_cold) | met |
| f0_high | at least 2.480 GHz | 2.562 | 1.949 (ss_hot) | missed at ss_cold, ss_hot |
| q_low | at most 8 | 3.24 | 3.59 (ff_cold) | met |
| q_high | at least 40 | 43.2 | 6.0 (ss_hot) | missed at ss_cold, ss_hot |
| q_high_decay | at least 1 dB | 31.2 | 30.3 (ff_cold) | met |
| f0_pull | at most 2 % | 2.69 | 5.50 (ss_cold) | missed at every corner |
| q20_spread | at most 0.12 | 0.180 (30 samples) | | missed |
| q40_decay | at least 1 dB | 1.53 (worst of 30 samples) | | met |
| nf | at most 20 dB | 19.4 | 21.4 (ss_hot) | missed at ss_hot |
| power | at most 3.6 mW | 3.46 | | met |
| func_typical | at least 10 dB | 12.1 | | met |
| func_corners | at least 10 dB | 12.1 | -7.2 (ss_cold) | missed at ss_cold, ss_hot |
| stability | at most 10 mV | 0.11 | 0.40 (ff_cold) | met |
| startup | at most 2 us | 1.09 | 1.33 (ss_hot) | met at tt, ss_cold, ss_hot; not measured at ff_cold (run time) |
| q100 (stretch) | at least 100 | 319 | | met at tt |
| p1db, model_f0, iip3 | | | | not built (model) |

Power at the Q = 20 code is 3.32 mW, so the specification's claim of Q = 20 under 2 mW is
not met by this design. The project's own rows: the held codes at tt sit 1.1 and 1.4 MHz
from 2.44 GHz, the Q = 20 code 0.03 code steps from Q = 20, and the Q = 40 code gives 43.2
with 36.6 one code below; stab_decaying gives at most 1.6 mV (ff_cold); the start-up run ends with the x and y common
modes at 0.82 to 0.88 V, and the smallest Vds over Vdsat is 67 mV at tt but -18 and -40 mV
at ss_cold and ss_hot; tune lands within
3.2 MHz of 2.402 and 2.480 GHz at tt and ff_cold and misses both at the slow corners.

The filter works as intended at typical and ff_cold. At the slow corners, at 1.08 V, the
gyrator's PMOS loads run out of headroom, Q0 falls to about 2, and the tuning range falls
below the band, so the filter cannot be tuned in there.

## Tools

The project needs:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with the kit's OSDI models | every simulation, one thread a run |
| IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) | devices and corners |
| Python 3 with numpy and pytest | measurements, trim searches and their tests |
| make | the commands below |

The specification names scipy and scikit-rf for the measurements. Neither is used yet: the
resonance fit is a linear least-squares fit in numpy, so neither is installed.

## Commands

The typical characterisation (every bench once at tt, each in its own folder under
build/typical):

    python3 -m pip install numpy pytest && make typical

The tests:

    make test

Other targets: `make signoff` runs the whole sign-off; `make held-codes` regenerates
`benches/held_codes.spice`, the typical codes that the mismatch, power, start-up and stability
decks hold; `make block BLOCK=gm_in CORNER=ss_hot` runs one block's own bench under
`benches/blocks/` at one corner.

## How the benches work

The trim searches (`tune`, `qtune`, `noise`, `func`) are command benches in
`lanvara/bench.py`. Each picks the band at the mid Q code, bisects vtune to the target f0,
bisects the Q code on Q, and retunes vtune, repeating the code search and retune until the
code stays put. f0 is the peak of the differential transfer from the source to outp and
outn; Q is f0 over the -3 dB bandwidth, with a biquad fit whose damping sign tells a stable
code from one with x above 1. A search that cannot reach its target measures at the nearest
setting and says so in bench.log in its run folder. Ringing decay is the envelope ratio over
20 ns, starting 3 ns after a 12-period burst at f0.

The decks hold the typical codes of `benches/held_codes.spice`. The `held` bench checks them
without mismatch at tt, so a resize that leaves them stale fails CI.

Further reading: doc/design_review.rst (the review findings and what covers each) and
doc/notes/ (each design failure met, with its cause and fix).
