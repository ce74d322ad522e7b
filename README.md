# Lanvara

Lanvara is an inductorless, tunable 2.4 GHz bandpass preselector for the receive path of a
BLE-class radio, on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C). It sits
between the LNA and a passive mixer. An input transconductor drives a differential
transistor-only gyrator resonator. A cross-coupled NMOS negative resistance, AC-coupled to
the gyrator's internal node y, sets the loaded Q through a binary tail-current DAC, and MOS
varactors on the same node set f0, so f0 and Q tune almost independently. A second, fixed
negative conductance on the tank node x cancels part of the x loss, which takes most of the
f0 pull with the Q code away. Every code pin is static; there is no logic.

```
               +-------------------------------- lanvara_core ---------------------------------+
 inp --||--> gm_in --> x (tank node) <==> gyrator <==> y (internal node)                        |
 inn --||-->       |     |    (gates AC-coupled,       |   \                                     |
                   |   negx    biased from vg)       negr (||cap_cmim)   varbank                 |
                   |   (fixed)                       q0..q5               b0 b1 vtune            |
                   +-------------------------------------------------------------------------------+
                         +--||--> out_buffer --> outp, outn --> passive mixer
 iref --> bias_tree --> ibias_gm, ibias_core, ibias_buf, vcm, vbuf
```

The gyrator's pairs take their gates through cap_cmim from the node that drives them and are
biased from a gate level vg, a replica of a pair slice over 0.3 V, so the drains no longer sit
at a gate voltage and every device keeps its saturation margin at 1.08 V. While the core's
bias line comes up after power-on, a start-up switch holds vg high, because a vg that lags the
bias leaves the tails in triode and lets x and y oscillate in common mode. What is missing or
missed is listed in `signoff/pending`, which CI prints.

## Blocks

Each block is one hand-written subcircuit in `cells/`, with the reason for each size beside
the device. `benches/fixture.spice` holds the bench's source, mixer load, reference, pins and
the whole-filter fixture that every bench uses.

| subcircuit | ports | what it is |
|---|---|---|
| `gm_in` | vdd vss inp inn xp xn ibias vcm | NMOS pair (24 um, 0.3 um) with a tail of about 330 uA, inputs AC-coupled by 2.4 pF, drains on x |
| `gyrator` | vdd vss xp xn yp yn ibias vg | two NMOS pairs (24 um, 0.2 um, about 400 uA a device, gm Rs/2 near 0.07), gates coupled by 300 fF and biased through 40 kohm from vg, PMOS current-source loads (0.3 um), one common-mode sense for x and one for y, each driving the tails of the pair whose drains it holds; the gate level replica and its start-up switch |
| `negr` | vdd vss yp yn q0..q5 ibias | 14.5 um by 0.13 um cross-coupled pair, drains to y through 0.49 pF, gates from the opposite y through 150 fF; 6-bit tail DAC, 6 uA LSB; the core's local diode (six strings of three units) |
| `negx` | vss xp xn vg ibias | fixed cross-coupled pair on x (2.6 um by 0.2 um, 80 uA), gates from the opposite x through 55 fF, drains on x |
| `varbank` | vss yp yn b0 b1 vtune | inversion-mode sg13_lv_nmos varactors on y: b0 one unit, b1 two, vtune 1.5 |
| `lanvara_core` | vdd vss xp xn q0..q5 b0 b1 vtune ibias | gyrator, negr, negx and varbank, drawn by layout/lanvara_core.py |
| `bias_tree` | vdd vss iref ibias_gm ibias_core ibias_buf vcm vbuf | mirrors from the 10 uA reference sized for matching, and two replica bias voltages |
| `out_buffer` | vdd vss xp xn outp outn ibias vbuf | NMOS source followers, gates AC-coupled from x, 2 x 150 uA sinks |
| `lanvara` | vdd vss inp inn outp outn iref q0..q5 b0 b1 vtune | top level |

The pins: band code b1 b0 (a pin at 0 V switches its varactor units on, so band 0 is the
lowest f0 and band 3 the highest), Q code q5..q0 (CMOS levels), vtune from 0 to vdd (higher
is a higher f0). The core (gyrator, negr, negx and varbank) is drawn by script and simulated
from its extracted netlist; the nets between the core and the other blocks carry kit
`cparasitic` wire loads.

Five choices differ from the plan, each with its reason in doc/notes/ or doc/design_review.rst:

- x and y sit a tail Vgs plus 0.2 V up, 0.61 to 0.75 V over the corners, not 0.6 V, so the
  first cut's DC-coupled varactor bank keeps its on units about 0.3 V past threshold. An
  AC-coupled bank lost too much of the top of the range (doc/notes/varbank-ac-coupling.md).
- The pairs' degeneration is light (gm Rs/2 near 0.07): the top of the range at ss_hot needs
  the Gm, and Q0 is set by the pairs' own gm/gds, which degeneration does not change.
- Q0 is 3.1 to 3.8, not 5 to 7 (doc/notes/gyrator-q0-drain-conductance.md).
- negx is new. It was reviewed before it was sized (N1 to N6 in doc/design_review.rst).
- Every simulation runs with chgtol=1e-12 and rshunt=1e12 (doc/notes/startup-run-time.md,
  doc/notes/negr-diode-string-convergence.md).

## Layout

![core layout](doc/lanvara_core_layout.png)

`layout/lanvara_core.py` draws the core from the kit's PCells (`make layout`, which writes
build/gds/lanvara_core.gds). It is 103.7 um by 169.7 um, 17,596 um2 (`signoff run
signoff/core.toml`: DRC clean on the kit's KLayout deck, LVS matched, SIGNOFF OPEN with the
area row missed against 15,000 um2). That configuration also holds the x and y common modes
of the extracted core at the operating point (core_op deck, 0.62 to 0.74 V over the corners,
limits 0.55 to 0.85 V). How each matched group is placed is in doc/layout.md. The plot above
comes from `make layout-png`.

## Results

### Schematic

These figures come from transistors: the schematic netlists with estimated wire loads, before
the core was drawn. They were made by one whole `signoff run signoff/lanvara.toml` on the design of
commit 5b036a8 (SIGNOFF OPEN, 21 of 28 spec items, every failure on the pending list), and
the CI run of that commit gave the same figures. At ss_hot 2.44 GHz cannot be tuned in, so the Q rows there (q_low, q_high,
q_high_decay, f0_pull) and nf are taken at the nearest setting, band 3 with vtune at vdd,
near 2.16 GHz; qtune's bench.log says so.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| f0_low | at most 2.402 GHz | 1.995 | 1.941 | 1.669 | 2.290 | met |
| f0_high | at least 2.480 GHz | 2.619 | 2.530 | 2.158 | 3.055 | missed at ss_hot |
| q_low | at most 8 | 3.57 | 3.79 | 3.07 | 3.61 | met |
| q_high | at least 40 | 40.8 | 47.2 | 47.1 | 43.5 | met (ss_hot off 2.44 GHz) |
| q_high_decay | at least 1 dB | 32.9 | 28.6 | 25.2 | 30.9 | met |
| f0_pull | at most 2 % | 0.87 | 1.11 | 1.58 | 0.66 | met |
| q20_spread | at most 0.12 | 0.060 (30 samples) | | | | met |
| q40_decay | at least 1 dB | 1.31 (worst of 30 samples) | | | | met |
| nf | at most 20 dB | 19.5 | 18.3 | 21.1 | 17.9 | missed at ss_hot |
| power | at most 3.6 mW | 3.551 | | | | met |
| func_typical | at least 10 dB | 11.8 | | | | met |
| func_corners | at least 10 dB | 11.8 | 12.3 | -11.5 | 12.3 | missed at ss_hot |
| stability | at most 10 mV | 2.23 | 1.77 | 1.96 | 1.98 | met |
| startup | at most 2 us | 1.12 | 1.30 | 1.36 | 0.90 | met |
| q100 (stretch) | at least 100 | 206 | | | | met at tt |
| p1db, model_f0, iip3 | | | | | | not built (model) |

The project's own rows: reach_2402 and reach_2480 land within 0.7 to 4.1 MHz at tt, ss_cold
and ff_cold and miss at ss_hot by 244 and 322 MHz. The held codes at tt sit 2.7 and 2.8 MHz
from 2.44 GHz, the Q = 20 code 0.05 code steps from Q = 20, and the Q = 40 code gives 40.8
with 33.8 one code below. stability_decaying gives at most 4.6 mV (ss_cold). The start-up run
ends with the x and y common modes at 0.62 to 0.74 V, its common-mode ripple is 3.9 mV (tt),
19.4 mV (ss_cold), 5.9 mV (ss_hot) and 4.4 mV (ff_cold) against 20 mV, and the smallest Vds
over Vdsat is 93 mV (tt), 43 mV (ss_cold), 14 mV (ss_hot) and 93 mV (ff_cold). Power at the
held Q = 20 code is 3.30 mW (p_q20_mw), so the specification's claim of Q = 20 under 2 mW is
not met by this design.

The filter works as intended at tt, ss_cold and ff_cold and at the cold crossings
(doc/crossings.md), where ss_cold_high lands 5.5 MHz from 2.402 GHz against 5 MHz. At ss_hot and at the hot crossings the top of the range stays near
2.2 GHz, because the pairs' gm/Id at a fixed current falls with temperature. The four
attempts behind this are in doc/notes/gyrator-corner-spread.md, and the three behind nf at
ss_hot in doc/notes/nf-ss-hot.md. The common-mode oscillation during the supply ramp is fixed
by the gate level's start-up switch (doc/notes/gyrator-common-mode-oscillation.md). At
ss_cold the ripple row has little margin, because it reads the bend of the common modes when
the loads come up, which is a settling and not a ringing.

The Q spread at the held Q = 20 code with the kit's mismatch on in one group of devices at a
time (`make spread`, 30 samples at tt) is in doc/spread.md.

### Extracted core

These figures come from the whole `signoff run signoff/lanvara.toml` on this design with the
core extracted: 15 of 28 spec items passed and every spec failure was on the pending list. It
ended SIGNOFF FAIL only because the circuit fault negx_gate_same_side, whose row now fails
without it, was not yet on the pending list; it is now. The core is Magic's netlist with
its parallel fingers merged (`make pex`); gm_in, bias_tree and out_buffer are still their
schematics with wire loads. 2.44 GHz cannot be tuned in at any corner, so the Q rows and nf
are taken at the nearest setting.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| f0_low | at most 2.402 GHz | 1.543 | 1.519 | 1.301 | 1.763 | met |
| f0_high | at least 2.480 GHz | 1.899 | 1.862 | 1.582 | 2.196 | missed everywhere |
| q_low | at most 8 | 3.36 | 3.61 | 2.78 | 3.57 | met (off 2.44 GHz) |
| q_high | at least 40 | 42.8 | 42.5 | 45.1 | 47.0 | met (off 2.44 GHz) |
| q_high_decay | at least 1 dB | 24.4 | 23.9 | 19.2 | 25.7 | met |
| f0_pull | at most 2 % | 0.12 | 0.44 | 0.57 | 0.04 | met |
| q20_spread | at most 0.12 | 0.051 (30 samples) | | | | met |
| q40_decay | at least 1 dB | 0.17 (worst of 30 samples) | | | | missed |
| nf | at most 20 dB | 19.6 | 18.4 | 21.1 | 18.3 | missed at ss_hot |
| power | at most 3.6 mW | 3.478 | | | | met |
| func_typical | at least 10 dB | -4.6 | | | | missed |
| func_corners | at least 10 dB | -4.6 | -4.2 | -2.5 | -13.2 | missed everywhere |
| stability | at most 10 mV | 1.99 | 1.46 | 1.88 | 1.57 | met |
| startup | at most 2 us | 1.12 | 1.30 | 1.36 | 0.90 | met |
| q100 (stretch) | at least 100 | 709 | | | | met at tt |

The project's rows: reach_2402 misses by 206 (ff_cold) to 820 MHz (ss_hot) and reach_2480 by
284 to 898 MHz. The held codes, found on the schematic, sit 637 MHz below 2.44 GHz. The start-up
run ends with x and y at 0.62 to 0.74 V, its ripple is 3.3 to 19.5 mV (ss_hot) and the
smallest Vds over Vdsat is 8 mV (ss_hot) to 93 mV. stability_decaying gives at most 4.1 mV.

The cause is the wiring of the drawn core, 51 to 93 fF on each of x and y and 24 to 29 fF on
each gyrator gate node, against 8 to 13 fF planned (doc/notes/extraction-parasitics.md).
A run on Magic's own netlist, finger by finger, put the top of the range lower still (1.73 GHz
at tt, 1.44 GHz at ss_hot) and took 32 minutes, past CI's 30.

## Tools

The project needs:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with the kit's OSDI models | every simulation, one thread a run |
| IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) | devices and corners |
| Python 3 with numpy and pytest | measurements, trim searches and their tests |
| make | the commands below |
| KLayout's Python module (`$PYTHON_EXE`) with the kit's PCells | the layout script |

The specification names scipy and scikit-rf for the measurements. Neither is used yet: the
resonance fit is a linear least-squares fit in numpy, so neither is installed.

## Commands

The typical characterisation (every bench once at tt, each in its own folder under
build/typical):

    python3 -m pip install numpy pytest && make typical

The tests:

    make test

Other targets:

| target | what it runs |
|---|---|
| `make signoff` | the whole sign-off, after `make pex` |
| `make layout` | draws the core into build/gds/lanvara_core.gds |
| `make pex` | the layout, Magic's netlist of the core (`signoff extract`) and the same with its parallel fingers merged, which the sign-off simulates |
| `make layout-png` | redraws doc/lanvara_core_layout.png |
| `make held-codes` | regenerates `benches/held_codes.spice`, the typical codes that the mismatch, power, start-up and stability decks hold |
| `make block BLOCK=gm_in CORNER=ss_hot` | one block's own bench under `benches/blocks/` at one corner (core_cm is the x and y common-mode impedance at codes 0 and 63, negr_admittance the negr's admittance at y against code) |
| `make crossings` | each block's shortest bench and the filter's tune at the four crossing corners under `benches/corners/`, outside CI; results in doc/crossings.md |
| `make spread` | Q at the held Q = 20 code over 30 samples with the kit's mismatch on in one group of devices at a time; results in doc/spread.md |

## How the benches work

The trim searches (`tune`, `qtune`, `noise`, `func`) are command benches in
`lanvara/bench.py`, built on the same `fixture_filter` as the decks, whose code, band and vtune
they change with `alterparam` and `reset`. Each picks the band at the mid Q code, bisects vtune to the target f0,
bisects the Q code on Q, and retunes vtune, repeating the code search and retune until the
code stays put. When the Q = 40 code's ringing grows, qtune steps the code down and retunes
vtune at each lower code. f0 is the peak of the differential transfer from the source to outp and
outn; Q is f0 over the -3 dB bandwidth, with a biquad fit whose damping sign tells a stable
code from one with x above 1. A search that cannot reach its target measures at the nearest
setting and says so in bench.log in its run folder. Ringing decay is the envelope ratio over
20 ns, starting 3 ns after a 12-period burst at f0.

The decks hold the typical codes of `benches/held_codes.spice`. The `held` bench checks them
without mismatch at tt, so a resize that leaves them stale fails CI.

Further reading: doc/design_review.rst (the review findings and what covers each) and
doc/notes/ (each design failure met, with its cause and fix).
