# Gate level that rose at 85 C and 1.32 V

The top Q code missed Q = 40 at 85 C on fast transistors and on typical ones at 1.32 V. On the
extracted core of cd4c5aa, `signoff sim signoff/lanvara.toml qtune` with `--at temp=85` gave
q_high 6.3 at ff_cold with 1.32 V, 26.5 at tt with 1.32 V and 11.7 at ff_cold with 1.08 V,
each at code 63. The rows q_high_hot_high_supply and q_high_fast_hot_low_supply hold these
cases in signoff/lanvara.toml. No sign-off corner saw it, because fast transistors run only at
-20 C there and the one hot corner is slow at 1.08 V.

## Cause

The gate level vg was a pair slice (1.5 um by 1.5 um) over 27 kohm, fed 10 uA copied from the
gm reference. The reference raises its current 20 to 30 percent from -20 to 85 C, because it
holds the pairs' gm, and the core's mirrors add 6 to 14 percent from 1.08 to 1.32 V. Both the
drop and the slice's Vgs followed, so vg rose 85 to 130 mV. The pairs' own Vgs stays within
25 mV over temperature at the reference's current, so their sources rose with vg, while x and
y, a tail Vgs plus the sense shift, stayed put. The pairs' Vdsat also grows about 50 mV from
-20 to 85 C. On the extracted core at code 63, band 3, vtune 0.3 V (scratch operating points):

| case | vg | pair source | y | pair Vds - Vdsat | pair gm/gds |
|---|---|---|---|---|---|
| ff, 1.32 V, -20 C | 0.753 V | 0.223 V | 0.558 V | 160 mV | 14.9 |
| ff, 1.32 V, 85 C | 0.865 V | 0.333 V | 0.566 V | 6 mV | 6.6 |
| tt, 1.32 V, 85 C | 0.935 V | 0.354 V | 0.632 V | 56 mV | 8.8 |

## Attempts

Each was run on scratch copies of the cells or of the merged extracted netlist, with the trim
search of `lanvara.bench qtune` at band and vtune for 2.44 GHz.

1. vg forced by an ideal source in the extracted core, ff at 85 C and 1.32 V: the top code gave
   Q 24.8 at 0.74 V, 32.0 at 0.72 V, 42.6 at 0.70 V and 56.1 at 0.68 V, against 6.3 as drawn.
   Below about 0.74 V the tails leave saturation.
2. The vg branch fed from the tree with a moderate-inversion slice (2 um by 0.4 um over
   26.5 kohm), so that vg fell 45 mV from -20 to 85 C, and negx on a level 8 kohm above vg for
   its tail's room. The three q_high cases passed (40.9, 43.6 and 45.8 in `signoff sim`
   qtune), but the tails sat 20 to 54 mV under Vdsat when hot. `make block BLOCK=core_cm` and
   the same deck on the extracted core then showed the x and y common-mode impedance at code 0
   past 170 degrees near 500 MHz at ff and tt at 85 C and at ss with fast passives: with the
   tails in triode their drain conductance closes a common-mode loop from x through pair 1's
   gates to y and back through pair 2. No row measures it, so it was found only by that
   bench. An ideal vg sweep put the edge near 0.74 V at ff, 85 C, both supplies, and 0.78 V at
   tt, 85 C, 1.32 V.
3. One more sense sink on each of x and y (a 0.2 V shift, y about 30 mV higher) gave Q 58.7
   at ff, 85 C, 1.32 V with vg at 0.72 V, but the top of the band fell from 2.4249 to
   2.3897 GHz at ss_cold and from 2.5721 to 2.557 GHz at tt, which loses reach_2402 at ss_cold.

## Fix

vg now runs from the tree's constant 10 uA through a strongly inverted slice (1.2 um by 2 um)
over 18 kohm. At a fixed current that slice's Vgs moves little with temperature, so vg rises
only 20 to 35 mV from -20 to 85 C, about what the tails' Vdsat gains, and every tail keeps 35 to
130 mV on the extracted core at the sign-off corners and the crossings (scratch operating
points at code 36, band 3, on 58f2eb1). The pairs then keep 75 to 85 mV at ff, 85 C, which on
its own leaves x near 0.85 at the top code, so the negr's DAC unit went from 6 to 8 uA. On the
extracted core of 58f2eb1, with 3.6 um by 2.8 um units, `signoff sim` qtune gave q_high 40.0 at
ff with 1.32 V, 41.4 at tt with 1.32 V and 42.3 at ff with 1.08 V, each with its ringing
decaying by more than 31 dB. The deck bench cm now judges the common-mode phase at every corner
and at the 85 C points. A narrower replica device (XMr 0.8 um) gave the DAC more room at the
top code at ss_hot but left the replica's PMOS 16 mV in triode in the start-up run at ss_hot,
so it was not kept.

## Start-up ripple with the shorter units

The CI run on 81ee310 (the design of 58f2eb1) failed startup_cm_ripple at ss_cold: 27.0 mV
against at most 20, where it had been 18.2 mV. In that start-up run the x and y common mode
stepped about 150 mV in 20 ns near 0.28 us, when the gm reference's output (iloc) came up. The
2.8 um units had taken about 240 um2 of gate off iloc, which the local diode and the DAC units
share, so iloc rose faster. Scratch runs with 1 pF and 3 pF added on iloc gave 16.8 and
8.0 mV, so the ripple follows iloc's rise.

The units are now 4.8 um by 3.75 um, 1.6 diode units at the diode's own length (18 um2 each,
about 1130 um2 in all on iloc). On the extracted core of 662fb39 `signoff sim` startup gave
cm_ripple 17.5 mV at ss_cold (4.2 to 4.7 mV at tt, ss_hot and ff_cold) and headroom 15.0 mV at
ss_hot. At the diode's length a unit copies the diode more closely than the 2.8 um one did, so
the top code draws 535 uA at tt in the negr_admittance block bench, where the 2.8 um units drew
472 uA at ss_hot against 524 now. That gives the Q search more range: q_high 47.8 (code 56) at
ff with 1.32 V, 45.2 (code 39) at tt with 1.32 V and 49.1 (code 50) at ff with 1.08 V, with
the ringing decaying by 27 to 30 dB (doc/crossings.md). It costs power, 3.52 mW at tt and the
top code (`signoff sim` power) against the row's 3.6 mW, and the DAC's room at the top code in
the negr's own bench: 5 mV at ss_hot (25 mV with the 2.8 um units) and 30 mV under Vdsat at
ss_fast_passives (12 mV before), which stands on the pending list (crossing_negr_dac_room).
The mirror array's rows grew from 5.4 to 6.6 um of pitch, and the core from 23,312 to
24,475 um2.
