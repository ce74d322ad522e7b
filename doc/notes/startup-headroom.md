# Start-up headroom at 1.08 V

## Failure
The startup_headroom row (smallest Vds over Vdsat of the conducting devices at the end of the
start-up run) read -23 mV at ss_cold and -36 mV at ss_hot.

## Cause
An operating-point deck of the whole filter at the Q = 20 code, listed device by device, named
four devices with little or no room at 1.08 V, all of them bias replicas rather than RF devices:

| device | ss_hot | ss_cold | why |
| --- | --- | --- | --- |
| gyrator XPg (gate level source) | -36 mV | -15 mV | a mirror of the loads' diode at 10 uA/um, so its Vdsat (0.28 V at ss_hot) is the loads', under a vg of 0.83 V |
| bias tree XPvb (vbuf leg) | -24 mV | -23 mV | vbuf sat 0.31 V over a follower slice, leaving the 3 um PMOS 0.14 to 0.18 V |
| negr XPr (gate bias replica) | -3 mV | 7 mV | vbn = pair slice + 0.28 V of DAC room |
| negx tail units | -2 mV | 54 mV | vg sat low at ss_hot while XPg was in triode |

## Fix
- XPg runs from its own diode (two 5 uA units into a low-density PMOS diode) at 10 uA, so its
  Vdsat falls to 0.12 to 0.16 V. The total in the gyrator's bias legs stays 60 uA.
- XRvb 130 kohm to 100 kohm: vbuf 70 mV lower. The buffer's sinks keep 93 mV at tt and 39 mV at
  ff with 1.08 V and 85 C.
- XRr 14 kohm to 12 kohm: the negr's DAC room 0.24 V. At ss_hot and the top code the DAC
  units keep 14 mV, XPr 37 mV.
- negx's pair 2.6 um rather than 2.1 um, because at ss with fast passives its tail units came
  out 11 mV in triode.

A first version of the new gate level (XPg 8 um by 0.3 um, a 0.6 um by 0.2 um slice over
27 kohm) raised q20_spread from 0.074 to 0.105 in the sign-off run, because vg sets every tail
at once. The committed one is long throughout (XPg and its diode 32 um by 1.2 um, the slice
1.5 um by 1.5 um over 30 kohm) and gives 0.060 (`signoff sim signoff/lanvara.toml mc_q20`).
The long slice sits about 0.05 V under a 0.2 um one and tracks the corners a little less, so
the resistor was set between XPg's room at ss_hot and negx's at ss with fast passives.

After the fix the operating-point deck gives at least 14 mV at ss_hot (XPg), 43 mV at ss_cold
(XPr), 25 mV at ss with fast passives (the negr's DAC units) and 39 mV at ff with 1.08 V and
85 C (buffer sinks). The held codes were regenerated after each change.

## Runs
All on transistors (schematic with estimated wire loads). Scratch operating-point decks (`op` and `show all` on fixture_filter at the held Q = 20 code)
at tt, ss_hot, ss_cold, ff_cold and the crossings ss_fast_passives and ff_hot_low, on scratch
copies of the cells (not kept); the row itself from `signoff run signoff/lanvara.toml`.
