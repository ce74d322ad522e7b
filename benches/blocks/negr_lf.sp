negr_lf: top code with y held through 50 ohm, kicked, 300 ns (transistors)
.include cells/negr.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Ib vdd ibias dc 10u

* y held at 0.6 V through 50 ohm, as the gyrator holds it below the band; 10 mV kick on yp at 1 ns
Vhp hp 0 pwl(0 0.6 1n 0.6 1.1n 0.61)
Vhn hn 0 dc 0.6
Rhp hp yp r=50
Rhn hn yn r=50

* top code
Vq qhigh 0 dc {vdd}
Xp0 qhigh q0 fixture_pin
Xp1 qhigh q1 fixture_pin
Xp2 qhigh q2 fixture_pin
Xp3 qhigh q3 fixture_pin
Xp4 qhigh q4 fixture_pin
Xp5 qhigh q5 fixture_pin

Xdut vdd 0 yp yn q0 q1 q2 q3 q4 q5 ibias negr

.control
save v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn)
tran 20p 300n 0 50p
let drain = v(xdut.dp) - v(xdut.dn)
let gate = v(xdut.gp) - v(xdut.gn)
meas tran drain_early pp drain from=1n to=50n
meas tran drain_late pp drain from=200n to=300n
meas tran gate_late pp gate from=200n to=300n
let drain_early_mv = 1e3*drain_early
let drain_late_mv = 1e3*drain_late
let gate_late_mv = 1e3*gate_late
echo "drain_early_mv = $&drain_early_mv"
echo "drain_late_mv = $&drain_late_mv"
echo "gate_late_mv = $&gate_late_mv"
.endc
.end
