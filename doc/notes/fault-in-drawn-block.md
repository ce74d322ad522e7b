# A planted circuit fault in a drawn block

The fault negx_gate_same_side takes negx's gate coupling from the same side of x. It patched cells/negx.spice alone. Once negx was drawn, the sign-off simulated the core from its extraction and first checked that the extraction matched the schematic, and the patched schematic no longer did, so the run was refused and the fault could not be judged (signoff run on 593514a).

A designer who makes this slip makes it in the drawing as well, because the layout follows the schematic. The patch now changes both cells/negx.spice and the caps' landing in layout/lanvara_core.py, and the [[fault]] entry rebuilds the core with `make pex` in the planted copy. On a scratch copy of c2ff5c9's design the patched layout matched the patched schematic in LVS, and the held bench at tt gave held_q40 = 3.44 against at least 40, so the row catches it (extracted core). The faults check passed in the CI runs from 098df8d on.
