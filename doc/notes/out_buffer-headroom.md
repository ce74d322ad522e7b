# out_buffer sink headroom

## What went wrong

The first sizing used followers of 10 um at L = 0.13 um with the gates held at 0.8 V, and sinks with 1 um fingers at L = 0.5 um (10 uA/um). At tt the followers needed about 0.59 V of Vgs with the body effect at 175 uA, so the outputs settled at 0.21 V. The sinks then had only 26 mV above their Vdsat (0.19 V in PSP at that current density), and the follower current dropped to 350 uA for the pair.

## Fix

Two changes brought the headroom back:

- The sinks run at 2.5 uA/um (4 um fingers, 80 um per sink), which lowers their Vdsat to 0.12 V at ss_cold and 0.16 V at ss_hot.
- vbuf is no longer fixed at 0.8 V. It sits one follower Vgs above 0.3 V at every corner (0.86 to 0.97 V), so the outputs stay near 0.3 V.

The smallest margin is now 148 mV, held by the sinks at ss_hot, where Vdsat grows with temperature.
