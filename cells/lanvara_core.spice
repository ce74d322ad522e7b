* Lanvara core: gyrator, negative resistance and varactors on one drawn cell
.subckt lanvara_core vdd vss xp xn q0 q1 q2 q3 q4 q5 b0 b1 vtune ibias

* The tree's 10 uA (ibias) starts the gm reference and feeds negx and the x loads' tree share.
* The reference's output (iloc) feeds the local diode in negr, so the pairs, the DAC and the
* senses follow it. The gyrator's gate level vg runs from the tree.
XR vdd vss ibias iloc gm_ref
XG vdd vss xp xn yp yn iloc ibias vg gyrator
XN vdd vss yp yn q0 q1 q2 q3 q4 q5 iloc negr
XV vss yp yn b0 b1 vtune varbank
XX vss xp xn vg ibias negx

* wiring budget of the drawn core on x and y, replaced by the extraction
XWxp xp vss cparasitic c=20f
XWxn xn vss cparasitic c=20f
XWyp yp vss cparasitic c=25f
XWyn yn vss cparasitic c=25f

.ends lanvara_core
