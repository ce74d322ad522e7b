stab_decaying: the same step at the highest typical code whose ringing decays, 1 us (extracted core)
.include cells/lanvara.spice
.include benches/fixture.spice
.include benches/held_codes.spice
* reltol 1e-3: at 1e-4 this transient ran past 20 minutes at ss_cold and ff_cold
.options method=gear reltol=1e-3

* A slow relaxation below the band can hide under RF oscillation at the top code, so it is
* also looked for here, where the filter rings down and the negative resistance stays linear.
Vdd vdd 0 {vdd}
Vin emfp 0 pwl(0 0 1n 0 1.05n 10m)
Ein emfn 0 emfp 0 -1
XF vdd emfp emfn outp outn fixture_filter code={best_code} band={q20_band} vtune={q20_vtune}

* negr's drains by their flat names in the extracted core
.control
tran 10p 1u 0 20p
linearize v(xf.xdut.xc.xn_dp) v(xf.xdut.xc.xn_dn)
let drain = v(xf.xdut.xc.xn_dp) - v(xf.xdut.xc.xn_dn)
wrdata stab.txt drain
.endc
.end
