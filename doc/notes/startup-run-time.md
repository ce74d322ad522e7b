# Start-up run too slow at ff_cold

## Failure
The 3 us start-up deck did not finish within 10 minutes at ss_cold and ff_cold at
reltol 1e-4 with a 1 ns step limit. At reltol 1e-3 it ran at ss_cold in under a minute, but
stopped at tt with 'timestep too small' on a varactor control node (cb0, ctune) about 20 ns
after the supply ramp. A smoother ramp, rshunt, gmin and vntol did not help; only 1e-4 runs
through at tt.

## Cause
The varactors use the kit's RF (non-quasi-static) model, whose charge equations make the
control nodes stiff while y rises through the varactors' transition. Why ff_cold is so much
slower than the other corners was not found.

## Fix
Partial: reltol 1e-4 with a 5 ns step limit and 30 minutes for the bench. tt takes about
3 minutes, ss_cold and ss_hot under 20; ff_cold still runs past 30 minutes, so the start-up
rows are not measured there and stand on the pending list.

## Runs
The figures come from transistors: the start-up bench under `signoff run` and `signoff sim
signoff/lanvara.toml startup --corner CORNER`, and copies of its deck run by hand with the
other tolerances (not kept).
