# Lanvara

Lanvara is an inductorless, tunable 2.4 GHz bandpass preselector for the receive path of a
BLE-class radio, on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C). It sits
between the LNA and a passive mixer. An input transconductor drives a differential
transistor-only gyrator resonator. A cross-coupled NMOS negative resistance, AC-coupled to
the gyrator's internal node y, sets the loaded Q through a binary tail-current DAC, and MOS
varactors on the same node set f0, so f0 and Q tune almost independently. A second, fixed
negative conductance on the tank node x cancels part of the x loss, which takes most of the
f0 pull with the Q code away. The core's current comes from a gm reference, so the gyrator's
Gm follows a poly resistor rather than the mobility. Every code pin is static; there is no
logic.

```
               +-------------------------------- lanvara_core ---------------------------------+
 inp --||--> gm_in --> x (tank node) <==> gyrator <==> y (internal node)                        |
 inn --||-->       |     |    (gates AC-coupled,       |   \                                     |
                   |   negx    biased from vg)       negr (||cap_cmim)   varbank                 |
                   |   (fixed)                       q0..q5               b0 b1 vtune            |
                   |  gm_ref --> local diode --> gyrator loads, negr DAC, senses                 |
                   +-------------------------------------------------------------------------------+
                         +--||--> out_buffer --> outp, outn --> passive mixer
 iref --> bias_tree --> ibias_gm, ibias_core, ibias_buf, vcm, vbuf
```

The gyrator's pairs take their gates through 450 fF cap_cmim from the node that drives them
and are biased from a gate level vg, a strongly inverted NMOS over a 0.18 V drop, both fed
from the bias tree's constant current, so the drains no longer sit at a gate voltage. vg rises
only 20 to 35 mV from -20 to 85 C, about what the tails' Vdsat gains, so the tails stay in
saturation and the pairs keep their room at 85 C and 1.32 V. While the core's bias line comes
up after power-on, a start-up switch holds vg high, because a vg that lags the bias leaves the
tails in triode and lets x and y oscillate in common mode. The core is drawn with a wiring
budget for every RF net (20 fF on each of x and y, 25 fF on each y, 6 fF on each gyrator gate
node), which the schematic carries as kit wire loads. What is missing or missed is listed in
`signoff/pending`, which CI prints. The datasheet is doc/datasheet.md.

## Blocks

Each block is one hand-written subcircuit in `cells/`, with the reason for each size beside
the device. `benches/fixture.spice` holds the bench's source, mixer load, reference, pins and
the whole-filter fixture that every bench uses.

| subcircuit | ports | what it is |
|---|---|---|
| `gm_in` | vdd vss inp inn xp xn ibias vcm | NMOS pair (24 um, 0.3 um) with a tail of about 330 uA, inputs AC-coupled by 2.4 pF, drains on x |
| `gm_ref` | vdd vss ibias iout | gm reference: a diode against eight degenerated copies over a 36 kohm rppd, so the core current follows rppd; a ceiling and a floor against the tree's current, and a start-up kick |
| `gyrator` | vdd vss xp xn yp yn ibias itree vg | two NMOS pairs (24 um, 0.2 um, about 400 uA a device, sources tied by 8 ohm), gates coupled by 450 fF and biased through 40 kohm from vg, PMOS current-source loads (0.3 um), one common-mode sense for x and one for y (13 kohm, 10 fF feed-forward), each driving the tails of the pair whose drains it holds; the x loads' share for gm_in and negx fed from the tree (itree); the tree-fed gate level vg and its start-up switch |
| `negr` | vdd vss yp yn q0..q5 ibias | 14.5 um by 0.13 um cross-coupled pair with 14 um PMOS loads, drains to y through 0.51 pF, gates from the opposite y through 150 fF; 6-bit tail DAC, 8 uA LSB; the core's local diode (six strings of three units) |
| `negx` | vss xp xn vg ibias | fixed cross-coupled pair on x (2.6 um by 0.2 um, 80 uA from the tree), gates from the opposite x through 55 fF, drains on x |
| `varbank` | vss yp yn b0 b1 vtune | inversion-mode sg13_lv_nmos varactors on y: b0 one unit, b1 two, vtune 1.5 |
| `lanvara_core` | vdd vss xp xn q0..q5 b0 b1 vtune ibias | gm_ref, gyrator, negr, negx and varbank, drawn by layout/lanvara_core.py; the schematic carries the wiring budget as kit wire loads |
| `bias_tree` | vdd vss iref ibias_gm ibias_core ibias_buf vcm vbuf | mirrors from the 10 uA reference sized for matching, and two replica bias voltages |
| `out_buffer` | vdd vss xp xn outp outn ibias vbuf | NMOS source followers, gates AC-coupled from x, 2 x 150 uA sinks |
| `lanvara` | vdd vss inp inn outp outn iref q0..q5 b0 b1 vtune | top level |

The pins: band code b1 b0 (a pin at 0 V switches its varactor units on, so band 0 is the
lowest f0 and band 3 the highest), Q code q5..q0 (CMOS levels), vtune from 0 to vdd (higher
is a higher f0). The core is drawn by script and simulated from its extracted netlist. Its
schematic carries the wiring budget as kit `cparasitic` loads, which are not drawn devices,
so LVS reads copies of the core cells without them (`make lvs-netlist`, build/lvs). The nets
between the core and the other blocks carry kit wire loads too.

These choices differ from the plan, each with its reason in doc/notes/ or doc/design_review.rst:

- x and y sit a tail Vgs plus 0.16 V up, not 0.6 V, so the first cut's DC-coupled varactor
  bank keeps its on units past threshold. An AC-coupled bank lost too much of the top of the
  range (doc/notes/varbank-ac-coupling.md). The shift is 0.16 V and not 0.2 V, because the
  loads need the room at ss_hot (doc/notes/band-with-wiring-budget.md).
- The pairs' sources are tied by 8 ohm, not degenerated. gm Rs/2 of 0.07 cost 7 percent of
  Gm, and Q0 is set by the pairs' own gm/gds, which degeneration does not change.
- The common-mode senses are 13 kohm with 10 fF feed-forward caps, not 40 kohm with 8 fF,
  because 8 fF left the common-mode loop unstable at ff_cold
  (doc/notes/common-mode-feed-forward-caps.md).
- Q0 is about 3, not 5 to 7 (doc/notes/gyrator-q0-drain-conductance.md).
- negx was reviewed before it was sized (N1 to N6 in doc/design_review.rst).
- The gate level vg runs from the tree's current, not the reference's as planned, because a vg
  that followed the reference rose up to 130 mV at 85 C and 1.32 V and left the pairs without
  room. The negr's DAC unit is 8 uA, not 5, so that the top code still reaches Q = 40 on fast
  transistors at 85 C (doc/notes/gate-level-hot-high-supply.md, V1 to V6 in
  doc/design_review.rst).
- Every simulation runs with chgtol=1e-12 and rshunt=1e12 (doc/notes/startup-run-time.md,
  doc/notes/negr-diode-string-convergence.md).

## Layout

![core layout](doc/lanvara_core_layout.png)

`layout/lanvara_core.py` draws the core from the kit's PCells (`make layout`, which writes
build/gds/lanvara_core.gds), around x and y: each of x and y is a pair of straight bars, each
pair's coupling caps sit above the pair with the gate node on the top plate, the negr and the
bank sit over y, negx under x, and the mirror array and the gm reference stand apart below.
doc/layout.md gives the floorplan, how each matched group is placed and how far the
substrate ties reach. The core is 121.15 um by 202.02 um, 24,475 um2, against 15,000 um2
aimed at (core_area, on the pending list). The plot above comes from `make layout-png`.

`make pex` prints each RF net's extracted wiring beside its budget, the varactor cells' own
capacitance on y apart. On commit 593514a's drawing, per side, in fF:

| net | to ground | to other nets | wiring | budget |
|---|---|---|---|---|
| xp, xn | 9.1, 9.4 | 23.6, 24.3 | 32.7, 33.6 | 20 |
| yp, yn (varactor cells 21.6 each, apart) | 14.0, 13.4 | 29.4, 28.3 | 43.4, 41.7 | 25 |
| g1p, g1n, g2p, g2n | 5.6, 4.7, 5.0, 5.3 | 7.5, 5.8, 5.5, 6.0 | 13.1, 10.5, 10.5, 11.4 | 6 |

Every net is over its budget. Extracting the drawing with parts left out puts most of the
excess in the coupling caps themselves: a 17.2 um cap_cmim extracted alone carries 3.6 fF
from its bottom plate and 2.3 fF from its top plate to the substrate, so a gate node starts
near 4.5 of its 6 fF before any wire (doc/layout.md).

## Results

These figures come from transistors with the core extracted (Magic's netlist with its parallel
fingers merged, `make pex`, which counts the kit model's gate fringe once a device as the
schematic does; Magic's unmerged netlist simulates a lower f0), and from the Verilog-A model
where the source says "model"; gm_in, bias_tree and out_buffer are schematics with wire loads.
They were made by CI on a fresh clone of commit 3795e97, whose
`signoff run signoff/lanvara.toml` ended SIGNOFF OPEN with every failure on the pending list
(30 of 36 spec items passed), and `signoff run signoff/core.toml` likewise (only core_area
open). The whole of CI took 34.9 minutes there, with three hand tune runs sharing the machine
for its first 15 minutes, and 30.3 minutes on 81ee310 without them, so it sits at or over its
30-minute aim (pending ci_time). At ss_hot 2.44 GHz cannot be tuned in, so the Q rows, nf,
func_corners and the model rows there are taken at the nearest setting, about 2.26 GHz, and at
ss_cold the model row is taken at about 2.42 GHz. The table is generated by
`python3 -m lanvara.datasheet`.

<!-- characteristics: generated by python3 -m lanvara.datasheet; do not edit -->
Figures from the CI run on a fresh clone of 3795e97 (signoff run signoff/lanvara.toml, SIGNOFF OPEN; the whole of CI took 34.9 minutes, three hand tune runs sharing the machine for its first 15).

| row | limit | min | typical (tt) | max | ss_hot | ss_cold | ff_cold | source | status |
|---|---|---|---|---|---|---|---|---|---|
| f0_low | at most 2.402 GHz | 1.795 | 2.025 | 2.297 | 1.795 | 1.917 | 2.297 | extracted | met |
| f0_high | at least 2.48 GHz | 2.257 | 2.571 | 2.953 | 2.257 | 2.422 | 2.953 | extracted | missed |
| q_low | at most 8 | 3.182 | 3.519 | 4.357 | 3.182 | 4.357 | 3.697 | extracted | met |
| q_high | at least 40 | 41.45 | 42.3 | 51.93 | 51.93 | 41.94 | 41.45 | extracted | met |
| q_high_decay | at least 1 dB | 23.95 | 31.71 | 32.35 | 23.95 | 31.78 | 32.35 | extracted | met |
| f0_pull | at most 2 % | 0.1613 | 0.5065 | 1.191 | 1.191 | 0.646 | 0.1613 | extracted | met |
| q20_spread | at most 0.12 |  | 0.0615 (30 samples) |  |  |  |  | extracted | met |
| q40_decay | at least 1 dB |  | 2.04 (30 samples) |  |  |  |  | extracted | met |
| nf | at most 20 dB | 17.7 | 19.3 | 21 | 21 | 17.98 | 17.7 | extracted | missed |
| p1db | at least -46 dBm | -49.19 | -47.47 | -46.4 | -46.4 | -49.19 | -47.71 | model | missed |
| iip3 | at least -33 dBm | -44.45 | -42.85 | -41.23 | -41.23 | -44.45 | -43.39 | model | stretch, missed |
| model_f0 | at most 2 % | 0.1552 | 0.1552 | 0.185 | 0.1647 | 0.185 | 0.1655 | model | met |
| power | at most 3.6 mW |  | 3.519 |  |  |  |  | extracted | met |
| func_typical | at least 10 dB |  | 12.27 |  |  |  |  | extracted | met |
| func_corners | at least 10 dB | -8.133 | 12.27 | 12.27 | -8.133 | 10.46 | 11.75 | extracted | missed |
| startup | at most 2 us | 0.8955 | 1.117 | 1.359 | 1.359 | 1.302 | 0.8955 | extracted | met |
| stability | at most 10 mV | 0.9466 | 1.289 | 1.795 | 0.9466 | 1.795 | 1.139 | extracted | met |
| q100 | at least 100 |  | 728.3 |  |  |  |  | extracted | stretch, met |
| reach_2402 | at most 5 MHz | 0.03318 | 0.08823 | 145.4 | 145.4 | 0.4172 | 0.03318 | extracted | missed |
| reach_2480 | at most 5 MHz | 0.01197 | 0.01197 | 223.4 | 223.4 | 57.9 | 0.07312 | extracted | missed |
| held_q20_f0 | at most 5 MHz |  | 0.2394 |  |  |  |  | extracted | met |
| held_q20_step | at most 0.5 |  | 0.4413 |  |  |  |  | extracted | met |
| held_q40_f0 | at most 5 MHz |  | 0.2521 |  |  |  |  | extracted | met |
| held_q40 | at least 40 |  | 42.29 |  |  |  |  | extracted | met |
| held_q40_lowest | at most 40 |  | 33.96 |  |  |  |  | extracted | met |
| startup_x_common_mode | 0.55 to 0.85 V | 0.5634 | 0.6012 | 0.6556 | 0.6552 | 0.6556 | 0.5634 | extracted | met |
| startup_y_common_mode | 0.55 to 0.85 V | 0.5572 | 0.5978 | 0.6561 | 0.6561 | 0.6544 | 0.5572 | extracted | met |
| startup_cm_ripple | at most 20 mV | 4.167 | 4.167 | 17.5 | 4.715 | 17.5 | 4.718 | extracted | met |
| startup_headroom | at least 0 mV | 15.01 | 48.02 | 60.39 | 15.01 | 34.52 | 60.39 | extracted | met |
| stability_decaying | at most 10 mV | 1.729 | 1.835 | 2.16 | 1.729 | 2.16 | 1.825 | extracted | met |
| stability_decaying_end | at most 10 mV | 0.05621 | 0.214 | 0.3194 | 0.2472 | 0.3194 | 0.05621 | extracted | met |
| q_low_hot_high_supply (85 C, 1.32 V) | at most 8 | 2.639 | 3.138 | 3.138 |  |  | 2.639 | extracted | met |
| q_high_hot_high_supply (85 C, 1.32 V) | at least 40 | 45.2 | 45.2 | 47.82 |  |  | 47.82 | extracted | met |
| q_high_decay_hot_high_supply (85 C, 1.32 V) | at least 1 dB | 28.09 | 29.7 | 29.7 |  |  | 28.09 | extracted | met |
| q_high_fast_hot_low_supply (85 C, 1.08 V) | at least 40 |  |  |  |  |  | 49.14 | extracted | met |
| common_mode_phase | at most 90 deg | 81.88 | 82.49 | 82.98 | 82.89 | 82.98 | 81.88 | extracted | met |
| common_mode_phase_hot_high_supply (85 C, 1.32 V) | at most 90 deg | 81.56 | 82.22 | 82.22 |  |  | 81.56 | extracted | met |
| common_mode_phase_fast_hot_low_supply (85 C, 1.08 V) | at most 90 deg |  |  |  |  |  | 81.7 | extracted | met |
<!-- end of characteristics -->

tt and ff_cold hold the band at their own supply and temperature, and ss_cold misses its top by
58 MHz. At ss_hot the top of the range is 2.26 GHz. Two causes stand. The drawn core is over
its wiring budget on every RF net (see Layout). At ss_hot the gyrator's loads lose the gm
reference's extra current, because their Vds falls there while their diode's does not
(doc/notes/band-with-wiring-budget.md). The error budget puts the top of the range at ss_hot
20.0 percent under the schematic's tt figure: extraction 8.8, process 4.7 and supply 4.8
percent, with 1.7 percent of interaction and no temperature term at tt (doc/datasheet.md, Error
budget). The supply term comes from the same loads.

The model's P1dB misses -46 dBm at every corner, by 0.4 dB at ss_hot to 3.2 dB at ss_cold;
on the design of 4b3d7ab single tones through the extracted filter missed by less
(doc/notes/p1db-compression.md). model_f0 is met within 0.19
percent at every corner.

Found by runs that no row makes: the Q code set at one temperature does not hold over the range
(doc/notes/q-code-temperature-drift.md), the input conductance is negative just below f0
(`make touchstone`), and vtune tunes only from about 0.1 to 0.4 V (doc/tuning_tt.png). Each
stands on the pending list. The crossings (`make crossings`, doc/crossings.md) and the Q spread by
group (`make spread`, doc/spread.md) were run on 662fb39, and the extracted waveforms
(doc/waveforms.md) were read from the CI run on 3795e97, whose circuit is that of 662fb39.

## Model, budget and datasheet

model/resonator.va (OpenVAF) writes the core as its resonator: node capacitances and losses,
two tanh-limited gyrator transconductances, and tanh-limited negative conductances for negx
on x and the negr on y, the negr's following the Q code. The `model` bench
(`python3 -m lanvara.model`) fits it to the extracted core at its own corner and runs it in
the core's place, with the transistor input stage and buffer around it, for the f0 agreement,
P1dB and IIP3 (model/README.md). lanvara/budget.py allocates the spread of f0 and x of a
sign-off run to extraction, process, supply, temperature and mismatch and sets it against the
band, vtune and Q-code ranges (`make budget`). doc/datasheet.md is the datasheet, with its
characteristics table generated from a sign-off run (`python3 -m lanvara.datasheet`) and its
curves from `make curves` and `make model-compression`.

## Tools

The project needs:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with the kit's OSDI models | every simulation, one thread a run |
| OpenVAF (`openvaf`) | compiles model/resonator.va for ngspice |
| IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) | devices and corners |
| Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest | measurements, trim searches, the model's fit, the error budget, the datasheet's curves and the tests |
| make | the commands below |
| KLayout's Python module (`$PYTHON_EXE`) with the kit's PCells | the layout script and the tie-reach measure (`make latchup`, tests/test_latchup.py) |

## Commands

The typical characterisation (every bench once at tt on the extracted core, each in its own
folder under build/typical; it builds the layout and extraction first):

    python3 -m pip install numpy scipy scikit-rf matplotlib pytest && make typical

The tests:

    make test

Other targets:

| target | what it runs |
|---|---|
| `make signoff` | the whole sign-off, after `make pex` |
| `make layout` | draws the core into build/gds/lanvara_core.gds |
| `make lvs-netlist` | copies of the core cells without the wiring budget's wire loads, under build/lvs, which signoff/core.toml compares with the layout |
| `make pex` | the layout, Magic's netlist of the core (`signoff extract`), the same with its parallel fingers merged, which the sign-off simulates, and the table of each RF net's extracted wiring beside its budget |
| `make latchup` | the farthest part of the core's N+Activ from a substrate tie, against the 20 um of LU.b (lanvara/latchup.py; doc/layout.md) |
| `make layout-png` | redraws doc/lanvara_core_layout.png |
| `make held-codes` | regenerates `benches/held_codes.spice`, the typical codes that the mismatch, power, start-up and stability decks hold, searched on the merged extracted core |
| `make block BLOCK=gm_in CORNER=ss_hot` | one block's own bench under `benches/blocks/` at one corner (core_cm is the x and y common-mode impedance at codes 0 and 63, negr_admittance the negr's admittance at y against code) |
| `make crossings` (or `make -j3 crossings`, one crossing a job) | each block's shortest bench and the filter's tune on the extracted core at the four crossing corners under `benches/corners/`, outside CI; results in doc/crossings.md |
| `make spread` | Q near Q = 20 over 30 samples with the kit's mismatch on in one group of devices at a time, on the schematic at its own Q = 20 code; results in doc/spread.md |
| `make budget-runs`, `make budget` | tune runs that change one term at a time from tt, then the f0 and x budget of the sign-off run in build/signoff/lanvara (lanvara/budget.py) |
| `make curves` | the datasheet's curves at tt on the extracted core, into doc/ |
| `make touchstone` | the filter's two-port at the Q = 20 setting of each corner, build/touchstone/lanvara_CORNER.s2p (not committed) |
| `make model-compression CORNER=tt`, `make model-codes CORNER=tt` | the model's compression curve (and doc/compression_CORNER.png) and its Q against every code and band |

## How the benches work

The trim searches (`tune`, `qtune`, `noise`, `func`) are command benches in
`lanvara/bench.py`, built on the same `fixture_filter` as the decks, whose code, band and vtune
they change with `alterparam` and `reset`. Each picks the band at the mid Q code, finds the vtune for the target f0 by
two grid passes and up to two secant steps (to within 1 MHz),
bisects the Q code on Q, and retunes vtune, repeating the code search and retune until the
code stays put. When the Q = 40 code's ringing grows, qtune steps the code down and retunes
vtune at each lower code. f0 is the peak of the differential transfer from the source to outp and
outn; Q is f0 over the -3 dB bandwidth, with a biquad fit whose damping sign tells a stable
code from one with x above 1. A search that cannot reach its target measures at the nearest
setting and says so in bench.log in its run folder. A setting swept once is kept for the rest of the
bench, so a search never sweeps it twice. Ringing decay is the envelope ratio over
20 ns, starting 3 ns after a 12-period burst at f0.

The decks hold the typical codes of `benches/held_codes.spice`. The `held` bench checks them
without mismatch at tt, so a resize that leaves them stale fails CI. `stab_decaying` holds
only the Q = 20 band and vtune: it searches, at its own corner, the highest code whose ringing
decays, and then runs the 1 us step there.

Further reading: doc/design_review.rst (the review findings and what covers each) and
doc/notes/ (each design failure met, with its cause and fix).
