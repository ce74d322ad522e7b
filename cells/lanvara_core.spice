* Lanvara core: gyrator, negative resistance and varactors on one drawn cell
.subckt lanvara_core vdd vss xp xn q0 q1 q2 q3 q4 q5 b0 b1 vtune ibias

XG vdd vss xp xn yp yn ibias vg gyrator
XN vdd vss yp yn q0 q1 q2 q3 q4 q5 ibias negr
XV vss yp yn b0 b1 vtune varbank
XX vss xp xn vg ibias negx

.ends lanvara_core
