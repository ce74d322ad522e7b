stab: differential step through the source at the highest Q code, 300 ns (extracted core)
.include cells/lanvara.spice
.include benches/fixture.spice
.include benches/held_codes.spice
* reltol 1e-3: at 1e-4 this transient ran past 20 minutes at ss_cold and ff_cold
.options method=gear reltol=1e-3

Vdd vdd 0 {vdd}
Vin emfp 0 pwl(0 0 1n 0 1.05n 10m)
Ein emfn 0 emfp 0 -1
XF vdd emfp emfn outp outn fixture_filter code=63 band={q20_band} vtune={q20_vtune}

* negr's drains by their flat names in the extracted core
.control
tran 2p 300n 0 10p
linearize v(xf.xdut.xc.xn_dp) v(xf.xdut.xc.xn_dn)
let drain = v(xf.xdut.xc.xn_dp) - v(xf.xdut.xc.xn_dn)
wrdata stab.txt drain
.endc
.end
