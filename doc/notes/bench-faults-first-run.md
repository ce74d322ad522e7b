# Bench faults in the first whole run

## Failure
The first whole `signoff run` gave no value for three rows:
- nf at every corner: the noise bench stopped with "indexing a scalar (inoise_spectrum)";
- f0_low, f0_high and the reach rows at ss_hot: the tuning bench stopped with "sweep does not
  reach both -3 dB points";
- startup and stability at some corners: the runs passed their time limits.

## Cause
- ngspice keeps a one-point noise result as a scalar, so it cannot be indexed.
- At ss_hot Q0 is near 2 and f0 near 1.5 GHz, so the lower -3 dB point falls below the
  1.2 GHz start of the sweep.
- The long transients ran at reltol 1e-4 (doc/notes/startup-run-time.md).

## Fix
- The noise bench reads the scalar as it is.
- A setting whose band edges fall outside the sweep is swept again from 0.2 to 10 GHz.
- The stability decks run at reltol 1e-3; the start-up deck is in its own note.

The second whole run gave figures for all of them but the start-up rows at ff_cold.

## Runs
Transistors: the first and second whole `signoff run signoff/lanvara.toml`.
