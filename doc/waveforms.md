# Waveforms of the extracted core

The rows give one figure each, so the waveforms behind them were plotted and read as well,
at tt, ss_hot, ss_cold and ff_cold. They come from the run folders of the CI run on a fresh
clone of 3795e97 (`signoff run signoff/lanvara.toml`, extracted core), whose circuit and
layout are those of 662fb39. The plots were made with a scratch script and are not
committed.

## Start-up ramp

The startup deck ramps the supply in 100 ns at the typical Q = 20 code and runs 3 us.

| corner | x common mode | y common mode | output common mode | input vcm | x common mode, peak-to-peak over the last 1 us |
|---|---|---|---|---|---|
| tt | 0.601 V | 0.598 V | 0.230 V | 0.694 V | 3 uV |
| ss_hot | 0.655 V | 0.656 V | 0.242 V | 0.734 V | 42 uV |
| ss_cold | 0.656 V | 0.654 V | 0.239 V | 0.788 V | 32 uV |
| ff_cold | 0.563 V | 0.557 V | 0.214 V | 0.649 V | 1 uV |

At every corner the bias tree's current outputs are up by 300 ns. x and y rise with the
supply to 0.3 to 0.37 V, then y dips to 0.2 to 0.27 V near 200 to 300 ns while the tails
take their current, and both climb smoothly to their final level by 800 to 900 ns. At
ss_cold, when the gm reference's output comes up, x steps up by about 0.1 V near 150 ns and y
near 300 ns, each within some 30 ns, which sets startup_cm_ripple there (17.5 mV; 4.2 to
4.7 mV at the other corners). The input
common mode vcm is the slowest node and settles near 1.4 us, which sets the startup row (1.36 us at ss_hot). No
node rings after the ramp, and the common modes drift by microvolts over the last
microsecond, with no sign of a common-mode oscillation or a second operating point. At
ff_cold x and y settle 13 and 7 mV above the 0.55 V floor of the start-up common-mode rows.

## Stability runs

The stab deck steps the source by 10 mV at the top code (63), with band and vtune at tt's
Q = 20 setting (band 3, 0.2319 V) at every corner. At every corner the negr's drain difference
grows in about 15 ns into a steady oscillation at f0, 550 to 690 mV peak-to-peak over the last
100 ns, since code 63 takes x past 1 at that setting at every corner. The stability row
averages over each RF period and reads only a low-frequency relaxation, of which there is none
(1.8 mV at most). The top codes are therefore not usable settings, which the datasheet must
state. stab_decaying runs the highest code whose ringing decays at its own corner: the RF ring
dies within about 60 ns at every corner and leaves a swing near 1 MHz of 1.7 to 2.2 mV that
decays over the run (0.06 to 0.32 mV over the last 100 ns).

## Response at each corner

The last six sweeps of the qtune search at each corner show one clean resonance with smooth
skirts, with no second peak or notch from 1.2 to 4.5 GHz, at codes from 0 to the Q = 40 code.
At ss_hot the peak sits at 2.26 GHz with vtune at vdd, because 2.44 GHz cannot be tuned in
there (signoff/pending).
