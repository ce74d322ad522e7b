mc_q40: ringing after a 12-period burst at the typical Q = 40 code, codes held (extracted core)
.include cells/lanvara.spice
.include benches/fixture.spice
.include benches/held_codes.spice
.options method=gear reltol=1e-4

* burst length and the 3 ns wait before the 20 ns window are fixed in lanvara/post.py
Vdd vdd 0 {vdd}
Bin emfp 0 v = {(time < 12/2.44e9) ? 1m*sin(2*pi*2.44e9*time) : 0}
Ein emfn 0 emfp 0 -1
XF vdd emfp emfn outp outn fixture_filter code={q40_code} band={q40_band} vtune={q40_vtune}

.control
tran 2p 29n 0 5p
linearize v(outp) v(outn)
let h = v(outp) - v(outn)
wrdata ring.txt h
.endc
.end
