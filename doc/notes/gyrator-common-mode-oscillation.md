# Gyrator common-mode oscillation

## Failure
The first whole-filter transient at tt (two tones, 50 ns) gave a selectivity of 0.8 dB
instead of the 12 dB that the AC run promised. With the input shorted the x common mode
swung 0.8 V peak to peak at 30 to 200 MHz, at code 0 as well as at the Q = 20 code. AC
runs of the differential response cannot see this.

## Cause
Each gyrator pair acts as a source follower for the common mode, driving its tails' drain
capacitance. A follower into a capacitance shows a negative input conductance at its gate,
and x and y have almost no common-mode loss of their own, so the common-mode impedance of x
had a phase beyond 90 degrees from 40 to 600 MHz. The sense loops could not damp it
because the sense resistors and the tail gate capacitance add a pole near 60 MHz. Bypassing
the tail gates to ground (2 pF) only moved the band.

## Fix
Small feed-forward capacitors across the sense resistors (40 fF from each x side and 24 fF
from each y side to its tail gate line), tails cut from 80 to 40 um, no gate bypass. For
the differential signal the tail gate lines are virtual grounds, so the capacitors only add
to C1 and C2. The check is an AC run of the x common-mode impedance, whose phase must stay
inside 90 degrees: it now peaks at 75 to 81 degrees at all four corners, at code 0 and 63.
The two-tone transient at tt then gave 12.7 dB.

The capacitors lowered the top of the tuning range by about 20 percent, which
doc/notes/tuning-range-after-cm-fix.md deals with.

## Runs
The figures here come from transistors, in scratch ngspice decks of the whole filter or of the
block run at the time of the change with the corner headers of benches/corners; those decks were
not kept. The rows that now cover the same behaviour are in doc/design_review.rst.

## In the revised core: partial bias during the supply ramp
With AC-coupled gates the AC check still passes (`make block BLOCK=core_cm` on the committed
cells: largest phase 81.6, 80.0, 81.3 and 78.6 degrees at tt, ss_cold, ss_hot and ff_cold over
codes 0 and 63, and at most 81 degrees at the four crossings), but the start-up run shows x and y oscillating in common
mode, in antiphase, rail to rail at about 100 MHz from 0.2 to 0.49 us at tt. It starts as the
core's bias current comes up and stops when ibias_core is within a few percent of its final
value. A small or a 400 uA common-mode kick at the final bias, and a small kick with the core
held statically at 50 or 75 percent of its current, all decay within 50 ns, so the driving-point
phase check is not enough: the limit cycle needs the bias still moving. These were tried, each as a 3 us start-up run at tt on a scratch copy,
and none removed it (ripple 1.35 to 1.39 V in every case): feed-forward caps of 40 fF; a vcm
leg of 10 uA, which brings the input pair up with the core; 0.3 V instead of 0.25 V for the
tails from the gate level replica; tails of 67 um by 0.5 um; sense resistors of 20 kohm; and the
buffer's sinks switched off. A 200 uA boost of the core's diode for the first 150 ns shortened
it to 148 mV but left x and y latched near vdd, which shows a second, latched common-mode state.
The project's row startup_cm_ripple measures it (about 1.4 V at tt).

Runs: scratch copies of the start-up deck and of a kick deck at tt on the committed cells.

### Cause and fix (seventh attempt)
A scratch start-up run at tt that also saved the gate level vg, the tail gate lines and the
pair sources showed the cause: vg is a replica of a pair slice fed from the core's bias line,
and that line charges several pF of mirror gates from 10 uA, so it comes up over 0.2 to 0.5 us.
vg followed it (0.45 V at 0.2 us, 0.77 V at 0.5 us, 0.85 V final, and its own 10 uA must
also charge the coupling caps), the pair sources sat at 0 to 0.3 V and the tails in triode.
A pair whose tail is in triode passes the common mode of its gates at nearly its full gm, and
with AC-coupled gates the common mode of x reaches pair 1's gates and so y, and y's reaches
pair 2 and so x: two inverting stages, a positive common-mode loop above the coupling corner.
The oscillation stopped exactly when the pair sources reached about 0.2 V. Replacing vg in a
scratch copy by an ideal source at 0.708 vdd removed it (ripple 5 mV at tt).

Fix, in cells/gyrator.spice: a start-up switch XPs pulls vg towards vdd while the bias line
is low; a one-unit detector (XNk against a 1 to 3 uA pull-up XPk) and an inverter turn it off
once one unit carries more than about a third of its final current. After the switch opens, vg
settles on its replica within about 0.3 us with the tails already saturated. A weaker switch
(0.5 um by 2 um) let y overshoot during the ramp (ripple 17 to 28 mV), and a stronger one
(2 um by 0.5 um) changed nothing at ss_cold (20.2 mV). With the committed sizes the sign-off
start-up run gives a ripple of 3.9 mV at tt, 5.9 at ss_hot, 19.4 at ss_cold and 4.4 at
ff_cold, and scratch copies of the deck give 3.0 to 6.4 mV at the four crossings. What is left at ss_cold
is not an oscillation: the pairs hold x and y near 0.28 V until the loads come up at about
0.21 us, and that bend in the common modes over about 20 ns is what the row reads. The start-up
plots at every corner show no ringing after the switch opens.

The detector's pull-down sits in triode once the bias is up, by design, so the headroom row
leaves it out (lanvara/post.py, with a test).

The 200 uA boost of the core's bias line for the first 150 ns, which left the previous core
latched near vdd, was rerun on the fixed core at tt: x and y sit near vdd while the boost lasts
and return to their final values by about 0.6 us. Scratch runs with a 20 us supply ramp (tt,
ss_hot, ff_cold) show no common-mode ripple above 1 mV, and a 1 us dip of the supply to 0.85 V
settles without ringing at the same corners. None of these is in CI.

## The switch's own step

On the first drawn core at ss_hot the switch turned on near 80 ns, vg stepped up, and x and y rang against each other for one or two half-cycles (19.3 of the 19.45 mV that startup_cm_ripple read). The detector node k started low, because its pull-up XPk is weak, so the switch stayed off during most of the ramp and then turned on at once. A 24 fF cap from vdd to k (XCk) now holds k high through the ramp, so the switch is on from the start and vg rises with vdd. On the schematic at ss_hot the y common mode's bump during the ramp fell from 0.38 to 0.33 V and the row from 5.5 to 5.2 mV (`signoff sim signoff/lanvara.toml startup --corner ss_hot --schematic`, with vg and the switch drive saved in a scratch copy of the deck). The switch still releases vg once the core's bias is up, and that release is smooth at every corner.

