power: supply power at the highest Q code and at the typical Q = 20 code (extracted core)
.include cells/lanvara.spice
.include benches/fixture.spice
.include benches/held_codes.spice
.options method=gear reltol=1e-4

* the top code oscillates at tt by design, so power is averaged over the last 50 ns
Vtop vtop 0 {vdd}
Vq20 vq20 0 {vdd}
X1 vtop 0 0 o1p o1n fixture_filter code=63 band={q20_band} vtune={q20_vtune}
X2 vq20 0 0 o2p o2n fixture_filter code={q20_code} band={q20_band} vtune={q20_vtune}

.control
tran 5p 100n 0 10p
meas tran itop avg i(vtop) from=50n to=100n
meas tran iq20 avg i(vq20) from=50n to=100n
let p_mw = -itop * v(vtop)[0] * 1000
let p_q20_mw = -iq20 * v(vq20)[0] * 1000
echo "p_mw = $&p_mw"
echo "p_q20_mw = $&p_q20_mw"
.endc
.end
