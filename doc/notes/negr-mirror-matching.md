# Matching of the core's local diode and the DAC unit

## Failure
The core's local diode was two units of 4 um by 2.5 um (20 um2) at 5 uA each. The units ran
at gm/Id of 12.5 at tt and 14.5 at the cold corners, in moderate inversion. A 30-sample run at
tt with mismatch on the diode alone gave a sigma of 1.12 percent on a unit's copy. This error
is common to every copy (the DAC and the gyrator's reference and sense sinks), so it moves
the core's absolute current and with it x.

## Cause
The diode was small for its gm/Id, 0.87 mV of Vth sigma times 12.5 per volt.

## Fix
The shared unit is now 3 um by 3.75 um (11.25 um2, W/L 0.8). It runs at gm/Id of 9.5 at tt,
7.9 at ss_hot and 11 at the cold corners, near strong inversion. A lower W/L would need more
room than the DAC has at 1.08 V, where its Vdsat is already 0.23 V at ss_hot. The diode is
six parallel strings of three units in series. That has the W/L of two units, so it still
copies 5 uA into each unit from the 10 uA it is fed, and its area is 203 um2.

| device | sigma of one unit's copy | 30 samples, tt |
|---|---|---|
| diode alone, old | 1.12 % | |
| diode alone, new | 0.30 % | kit figures give 0.26 % |
| unit alone, old | 1.60 % | |
| unit alone, new | 0.99 % | |
| both, new | 1.11 % | |

The unit's own error matters less, since the DAC's top code averages 63 units and each
gyrator mirror several. The mean copy is 5.03 uA, 0.6 percent above nominal, from the stacked
diode. Every mirror of the diode must use the new unit. A mirror still on the old 4 um by
2.5 um unit would copy 10 uA.

## Runs
A scratch deck with the diode, one unit at 0.34 V and the kit's mismatch models
(mos_tt_mismatch), 30 samples with seeds 0 to 29, mm_ok=0 on the group that is held still.
The bias headroom with the new unit is in the negr_admittance bench (headroom_mv, the least of
the pair, a drain load and a top-bit unit at code 63): 117 mV at tt, 44 mV at ss_cold, 45 mV
at ss_hot and 153 mV at ff_cold.

## Committed sizes
The DAC units were then 3.6 um by 3.75 um (6 uA, 13.5 um2; they are 8 uA units of 4.8 um by
3.75 um since doc/notes/gate-level-hot-high-supply.md), and the gyrator's and negx's units
stay at 3 um by 3.75 um (5 uA). With mismatch in the core's local diode alone, the Q spread at
the held Q = 20 code is 0.004, and with the DAC units and switches alone 0.006 (doc/spread.md).
