# f0 pull between the lowest code and the Q = 40 code

## Failure
At tt the peak of the response moves down by 2 to 2.6 percent between code 0 and the
Q = 40 code (AC runs of the whole filter in the top band), against the 2 percent row.

## Cause
Most of the pull is the gyrator's own term. As the negr cancels loss on y, the Gx Gy part of
w0^2 goes, which lowers f0 by about x / (2 Q0 Qx). The negr adds to it. The block's admittance
bench (negr_admittance) splits the current at yp into the drain path and the gate path of the
opposite device. With the first-cut sizes at tt, between code 0 and the code giving
g = -0.6 mS, the gate path gains 2.4 fF while the drain path loses 1.0 fF. The tail node
carries no differential signal, so it plays no part.

The gain on the gate path is the pair's own gate charge. Its Cgs grows with the tail current
(Cgs is roughly gm over 2 pi fT, and fT is low in moderate inversion), and y sees it through the
100 fF coupling. The drain coupling's high-pass against the drain conductance gives a small
lead, so the net was a capacitance at y growing with the code, as a phase lag of the
negative conductance would. The first-cut figures are below.

| corner | c(0) | c at g = -0.6 mS | change |
|---|---|---|---|
| tt | 41.7 fF | 43.1 fF | +1.3 fF |
| ss_cold | 42.1 fF | 44.6 fF | +2.6 fF |
| ss_hot | 41.9 fF | 43.7 fF | +1.8 fF |
| ff_cold | 41.5 fF | 42.6 fF | +1.1 fF |

## Fix
We moved the gate bias resistors from 30 to 8.3 kohm, which puts the gate high-pass corner
near 160 MHz (f0/15). Its lead at f0 is about 0.07 rad, enough to outweigh the gate charge.
The pair went from 12 to 10 um, which takes a little gate charge away, and the drain loads
went from 20 to 40 um to keep the pair out of triode at 1.08 V. The capacitance at y now
falls with the code at every corner. The cost is loss at code 0. The negr's own conductance
at y went from 0.065 to 0.077 mS up to 0.126 to 0.148 mS per side. That loss adds to G and
lowers Q0, so the gyrator's loss budget must carry it.

| corner | c(0) | change to g = -0.6 mS | g at code 0 |
|---|---|---|---|
| tt | 47.0 fF | -2.2 fF | 0.136 mS |
| ss_cold | 47.2 fF | -0.8 fF | 0.128 mS |
| ss_hot | 47.3 fF | -1.7 fF | 0.126 mS |
| ff_cold | 46.7 fF | -2.9 fF | 0.148 mS |

ss_cold and ss_hot fall by less than the 2 fF that the budget asks for. A lower gate
resistor would cover them, at about 0.008 mS more loss at code 0 for each kohm taken off near 8 kohm. The
negr's fixed capacitance at y rose by about 5 fF, from the wider loads.

## Runs
First-cut figures: `make block BLOCK=negr_admittance` on the first-cut cell, with a scratch
copy that adds ammeters in the drain and gate paths, at tt, ss_cold, ss_hot and ff_cold. Fixed
figures: `make block BLOCK=negr_admittance` at the same four corners. The whole filter's
f0_pull row was not rerun, because the gyrator is being revised at the same time.

## Second fix: the x loss cancelled by negx
With the AC-coupled gyrator gates Q0 fell to about 2.5, and the gyrator's own term grew with
it: the whole filter moved 2.5 to 4.1 percent between code 0 and the Q = 40 code (qtune on a
scratch copy, tt, ff_cold and ss_hot, before negx). That term is x / (2 Q0 Qx), so we took it
at its cause, the loss on x. A fixed cross-coupled pair on x (cells/negx.spice) cancels about
0.6 of it, after the second negative resistance of the reference technique (C. Andriesei et
al., "Wide Tuning Range Active RF Bandpass Filter with MOS Varactors", section 2). The pull
then measured 0.69 to 1.54 percent at tt, ff_cold and ss_hot in the same scratch qtune runs.
The negr sizes changed after the table above (14.5 um pair, 150 fF gate coupling, 5.8 kohm,
6 uA DAC units), and `make block BLOCK=negr_admittance` on the committed cell gives a
capacitance change of -1.9, -0.2, -1.4 and -2.5 fF at tt, ss_cold, ss_hot and ff_cold.
