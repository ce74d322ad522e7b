# Stability figure beating against 2.44 GHz

## Failure
The first full run gave lf_pp_mv = 30 mV at tt, at the top code, against the 10 mV row,
while ss_cold and ss_hot gave 0.2 mV.

## Cause
At the top code the filter oscillates at its own f0, which is not exactly 2.44 GHz. The
drain difference was averaged over fixed 2.44 GHz periods, so the large RF swing beat into
the averages and looked like a slow swing.

## Fix
The averaging now runs over the oscillation's own periods, from the upward crossings of the
drain difference about its median, whenever the record holds more than 20 of them shorter
than 1 ns; otherwise it uses 2.44 GHz periods. The same record then gives 0.13 mV at tt.

## Runs
The figures come from transistors: the first and second whole `signoff run signoff/lanvara.toml`
(stab bench), and `python3 -m lanvara.post stab` on the first run's stab records after the fix.
