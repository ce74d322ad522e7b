# Bias tree output spread and the vcm replica for x at 0.6 V

## Output spread

### Failure
Over 30 fixed-seed mismatch samples at tt the first bias tree gave a sigma over mean of 1.73 % (ibias_gm), 2.01 % (ibias_core) and 1.94 % (ibias_buf). The loaded Q follows the core's absolute current, and the path to the core's diode alone gave a sigma over mean of Q of 0.11, so the outputs must spread by 0.3 % or less.

### Cause
The mirrors were small for their gm/Id: an NMOS turn of 7.5 um2 at gm/Id near 9 and PMOS mirrors of 16 um2 at gm/Id near 14. The tree also drew 71 uA against its 50 uA budget.

### Fix
The turn now runs at 2.5 uA, one quarter of the reference, and every PMOS leg is built from units of the diode's size. Each device is sized for area at the lowest gm/Id that its headroom allows at ss_cold and 1.08 V.

| device | size | current | gm/Id at tt | error it adds |
|---|---|---|---|---|
| reference diode | 24 um / 60 um | 10 uA | 5.3 | shared by every output |
| NMOS turn | 6 um / 60 um | 2.5 uA | 5.3 | about 0.13 % |
| PMOS diode | 26 um / 12 um | 2.5 uA | 10.5 | |
| each output | 104 um / 12 um | 10 uA | 10.5 | about 0.13 % |
| vcm and vbuf legs | 26 um / 12 um | 2.5 uA each | 10.5 | |

The PMOS gm/Id is held near 10 by the vcm leg. vcm sits at 0.81 V at ss_cold, which leaves the PMOS 0.27 V, and its Vdsat must stay near 0.16 V. The NMOS turn is 6 um wide because the kit's 4 nm width spread is a current error of 4 nm over W.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ibias_gm, ibias_core, ibias_buf (uA) | 10.12 | 9.99 | 9.99 | 10.26 |
| worst output error over vdd 1.08 to 1.32 V (%) | 1.88 | 1.70 | 1.28 | 2.64 |
| supply current with the reference (uA) | 47.9 | 47.3 | 47.4 | 48.5 |
| smallest Vds over Vdsat, vbuf leg left out (mV) | 211 | 109 | 123 | 212 |
| vbuf leg PMOS, Vds over Vdsat (mV) | 173 | -21 | -19 | 375 |

Over the same 30 samples the sigma over mean is now 0.198 % (ibias_gm), 0.202 % (ibias_core) and 0.219 % (ibias_buf), and vcm's sigma is 7.0 mV. A 30-sample sigma is itself uncertain by about 13 %.

## vcm for x at 0.6 V

With x at 0.6 V the input pair and its tail share about 0.55 V at the low end of x. Sweeping vcm in gm_in with both drains held at 0.55 V gives the range of vcm over which the pair and the tail each keep 100 mV above Vdsat.

| corner | vcm range (V) | tail voltage there (V) | best vcm (V) | margin at best (mV) |
|---|---|---|---|---|
| tt | 0.688 to 0.766 | 0.229 to 0.291 | 0.730 | 130 |
| ss_cold | 0.734 to 0.860 | 0.210 to 0.311 | 0.800 | 152 |
| ss_hot | 0.740 to 0.770 | 0.249 to 0.271 | 0.755 | 111 |
| ff_cold | 0.637 to 0.753 | 0.213 to 0.306 | 0.695 | 147 |

The best split puts the tail near 0.26 V and leaves the pair about 0.29 V at every corner. At ss_hot both devices have a Vdsat of 0.15 to 0.17 V, so only 30 mV of vcm is left there. Doubling the tail's width gains only 9 mV of tail margin at ss_hot, so the window is set by the pair.

A slice at the pair's own density over a resistor cannot follow these windows, because the resistor moves 11 % up at ss_hot and 11 % down at ff_cold while the window needs the tail voltage nearly constant. We run the slice at a quarter of the pair's current density instead. Its Vgs then sits below the pair's by an amount that grows with temperature, which pulls vcm down at ss_hot. The resistor (129 kohm) then centres vcm in the ss_hot window.

| corner | vcm (V) | tail (V) | pair margin (mV) | tail margin (mV) |
|---|---|---|---|---|
| tt | 0.705 | 0.243 | 152 | 114 |
| ss_cold | 0.812 | 0.272 | 141 | 162 |
| ss_hot | 0.754 | 0.259 | 113 | 111 |
| ff_cold | 0.651 | 0.224 | 188 | 111 |

Note that the 7 mV sigma of vcm is half the ss_hot window on each side, so about one die in twenty would leave the pair or the tail under 100 mV at ss_hot with x at 0.55 V. The 0.41 um2 replica slice sets most of that sigma.

## What is still missed

The vbuf leg's PMOS is 19 to 21 mV into triode at ss_cold and ss_hot. vbuf sits one follower Vgs above 0.3 V (0.94 V at ss_cold), which leaves a PMOS source 0.14 V at 1.08 V, less than any sg13_lv_pmos needs. Only a lower vbuf (a lower output level for the buffer) can mend this. vbuf is within 18 mV of its earlier level at tt and the slow corners and 35 mV lower at ff_cold (0.786 V).

The tails and sinks of the architecture are meant to keep 150 mV. The gm_in tail keeps 111 mV at ss_hot and ff_cold with x at 0.55 V, and the ss_hot window leaves no way to give it more.

## Runs
The output figures come from `make block BLOCK=bias_tree` at tt, ss_cold, ss_hot and ff_cold, and the spreads from benches/blocks/bias_tree_mc.sp at tt (30 samples, seed 7). The first tree's spreads come from the same deck run on the first tree in a scratch folder. The vcm windows and the per-device margins come from scratch DC sweeps of vcm on cells/gm_in.spice with the drains at 0.55 V and the corner headers of benches/corners, at all four corners. The tail-width check was a scratch copy of gm_in with a 420 um and a 630 um tail, run at ss_hot only. Every figure is from the schematic. No crossing corner and no mismatch run at a corner other than tt was made.
