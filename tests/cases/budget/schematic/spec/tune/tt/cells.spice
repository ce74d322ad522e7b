* cells of the tune bench
.subckt gyrator vdd vss xp xn yp yn ibias itree vg
.ends gyrator
