mc_q20: Q at the typical Q = 20 code, codes held (extracted core)
.include cells/lanvara.spice
.include benches/fixture.spice
.include benches/held_codes.spice
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vin emfp 0 dc 0 ac 0.5
Ein emfn 0 emfp 0 -1
XF vdd emfp emfn outp outn fixture_filter code={q20_code} band={q20_band} vtune={q20_vtune}

.control
ac dec 2000 1.2e9 4.5e9
let h = v(outp) - v(outn)
wrdata ac.txt real(h) imag(h)
.endc
.end
