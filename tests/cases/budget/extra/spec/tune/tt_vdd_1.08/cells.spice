* cells of the tune bench
.subckt lanvara_core vdd vss xp xn q0 q1 q2 q3 q4 q5 b0 b1 vtune ibias
.ends lanvara_core
