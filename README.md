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

RESULTS_TABLE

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
