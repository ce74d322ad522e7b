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
                   |  gm_ref --> local diode --> gyrator loads, negr DAC, senses, vg             |
                   +-------------------------------------------------------------------------------+
                         +--||--> out_buffer --> outp, outn --> passive mixer
 iref --> bias_tree --> ibias_gm, ibias_core, ibias_buf, vcm, vbuf
```

The gyrator's pairs take their gates through 450 fF cap_cmim from the node that drives them
and are biased from a gate level vg, a replica of a pair slice over about 0.27 V, so the
drains no longer sit at a gate voltage and every device keeps its saturation margin at
1.08 V. While the core's bias line comes up after power-on, a start-up switch holds vg high,
because a vg that lags the bias leaves the tails in triode and lets x and y oscillate in
common mode. The core is drawn with a wiring budget for every RF net (20 fF on each of x and
y, 25 fF on each y, 6 fF on each gyrator gate node), which the schematic carries as kit wire
loads. What is missing or missed is listed in `signoff/pending`, which CI prints.

## Blocks

Each block is one hand-written subcircuit in `cells/`, with the reason for each size beside
the device. `benches/fixture.spice` holds the bench's source, mixer load, reference, pins and
the whole-filter fixture that every bench uses.

| subcircuit | ports | what it is |
|---|---|---|
| `gm_in` | vdd vss inp inn xp xn ibias vcm | NMOS pair (24 um, 0.3 um) with a tail of about 330 uA, inputs AC-coupled by 2.4 pF, drains on x |
| `gm_ref` | vdd vss ibias iout | gm reference: a diode against eight degenerated copies over a 36 kohm rppd, so the core current follows rppd; a ceiling and a floor against the tree's current, and a start-up kick |
| `gyrator` | vdd vss xp xn yp yn ibias itree vg | two NMOS pairs (24 um, 0.2 um, about 400 uA a device, sources tied by 8 ohm), gates coupled by 450 fF and biased through 40 kohm from vg, PMOS current-source loads (0.3 um), one common-mode sense for x and one for y (13 kohm, 10 fF feed-forward), each driving the tails of the pair whose drains it holds; the x loads' share for gm_in and negx fed from the tree (itree); the gate level replica and its start-up switch |
| `negr` | vdd vss yp yn q0..q5 ibias | 14.5 um by 0.13 um cross-coupled pair with 14 um PMOS loads, drains to y through 0.51 pF, gates from the opposite y through 150 fF; 6-bit tail DAC, 6 uA LSB; the core's local diode (six strings of three units) |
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
- Every simulation runs with chgtol=1e-12 and rshunt=1e12 (doc/notes/startup-run-time.md,
  doc/notes/negr-diode-string-convergence.md).

## Layout

![core layout](doc/lanvara_core_layout.png)

`layout/lanvara_core.py` draws the core from the kit's PCells (`make layout`, which writes
build/gds/lanvara_core.gds), around x and y: each of x and y is a pair of straight bars, each
pair's coupling caps sit above the pair with the gate node on the top plate, the negr and the
bank sit over y, negx under x, and the mirror array and the gm reference stand apart below.
doc/layout.md gives the floorplan and how each matched group is placed. The core is 121.15 um
by 193.47 um, 23,439 um2, against 15,000 um2 aimed at (core_area, on the pending list). The
plot above comes from `make layout-png`.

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
fingers merged, `make pex`); gm_in, bias_tree and out_buffer are schematics with wire loads.
They were made by one whole `signoff run signoff/lanvara.toml` on the design of commit
593514a (SIGNOFF FAIL, 20 of 29 spec items). Three failures there are mended since: the tune
search ran past its 10 minute time-out at tt and ff_cold (now 30 minutes), the headroom row
counted the local diode's stacked strings once they were fed from the gm reference (now
+15 to +54 mV from the same runs), and the negx fault could not be judged (on the pending
list). At ss_hot 2.44 GHz cannot be tuned in, so the Q rows and nf there are taken at the
nearest setting, about 2.25 GHz.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| f0_low | at most 2.402 GHz | 2.026 | 1.919 | 1.789 | 2.300 | met |
| f0_high | at least 2.480 GHz | 2.572 | 2.425 | 2.248 | 2.957 | missed at ss_cold and ss_hot |
| reach_2402 | at most 5 MHz | 1.8 | 4.3 | 153.9 | 0.2 | missed at ss_hot |
| reach_2480 | at most 5 MHz | not printed (time-out) | 55.1 | 231.9 | not printed (time-out) | missed at ss_cold and ss_hot |
| q_low | at most 8 | 3.53 | 4.40 | 3.08 | 3.74 | met (ss_hot off 2.44 GHz) |
| q_high | at least 40 | 43.5 | 50.0 | 46.2 | 43.8 | met |
| q_high_decay | at least 1 dB | 30.8 | 26.7 | 26.7 | 30.7 | met |
| f0_pull | at most 2 % | 0.50 | 0.64 | 1.29 | 0.18 | met |
| q20_spread | at most 0.12 | 0.051 (30 samples) | | | | met |
| q40_decay | at least 1 dB | 1.97 (worst of 30 samples) | | | | met |
| nf | at most 20 dB | 19.3 | 18.0 | 21.0 | 17.7 | missed at ss_hot |
| power | at most 3.6 mW | 3.344 | | | | met |
| func_typical | at least 10 dB | 11.98 | | | | met |
| func_corners | at least 10 dB | 11.98 | 10.65 | -8.76 | 11.94 | missed at ss_hot |
| stability | at most 10 mV | 0.94 | 1.57 | 0.62 | 1.00 | met |
| startup | at most 2 us | 1.12 | 1.30 | 1.36 | 0.90 | met |
| q100 (stretch) | at least 100 | 339 | | | | met at tt |
| p1db, model_f0, iip3 | | | | | | not built (model) |

The project's own rows on the same run: the held codes, now searched on the extracted core
(q20 band 3, vtune 0.2286 V, code 39; q40 code 45), sit 3.2 and 3.1 MHz from 2.44 GHz, the
Q = 20 code 0.44 code steps from Q = 20, and the Q = 40 code gives 43.5 with 36.9 one code
below. stab_decaying picks the highest code that decays at its own corner (50 at tt, 54 at
ss_hot) and ends with at most 0.22 mV on the negr drains. The start-up run ends with x and y
at 0.56 to 0.66 V, and its common-mode ripple is 6.0 (tt), 18.2 (ss_cold), 5.5 (ss_hot) and
9.3 mV (ff_cold) against 20.

tt and ff_cold hold the band, and ss_cold misses its top by 55 MHz. At ss_hot the top of the
range is 2.25 GHz. Two causes stand. The drawn core is over its wiring budget on every RF net
(see Layout). At ss_hot the gyrator's loads lose the gm reference's extra current, because
their Vds falls there while their diode's does not (doc/notes/band-with-wiring-budget.md).
On the schematic with the wiring budget loaded the same design reaches 2.129 to 2.803 GHz at
tt, 1.845 to 2.405 at ss_hot and 2.394 to 3.206 at ff_cold (`signoff sim ... tune
--schematic`, that note).

The Q spread with mismatch in one group at a time (`make spread`, doc/spread.md) and the
crossings (`make crossings`, doc/crossings.md) were not rerun on this design; both documents
still hold commit 5b036a8's figures.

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
| KLayout's Python module (`$PYTHON_EXE`) with the kit's PCells | the layout script |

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
they change with `alterparam` and `reset`. Each picks the band at the mid Q code, bisects vtune to the target f0,
bisects the Q code on Q, and retunes vtune, repeating the code search and retune until the
code stays put. When the Q = 40 code's ringing grows, qtune steps the code down and retunes
vtune at each lower code. f0 is the peak of the differential transfer from the source to outp and
outn; Q is f0 over the -3 dB bandwidth, with a biquad fit whose damping sign tells a stable
code from one with x above 1. A search that cannot reach its target measures at the nearest
setting and says so in bench.log in its run folder. Ringing decay is the envelope ratio over
20 ns, starting 3 ns after a 12-period burst at f0.

The decks hold the typical codes of `benches/held_codes.spice`. The `held` bench checks them
without mismatch at tt, so a resize that leaves them stale fails CI. `stab_decaying` holds
only the Q = 20 band and vtune: it searches, at its own corner, the highest code whose ringing
decays, and then runs the 1 us step there.

Further reading: doc/design_review.rst (the review findings and what covers each) and
doc/notes/ (each design failure met, with its cause and fix).
