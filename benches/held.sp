held: the held codes at typical without mismatch, f0 and Q at and beside each (extracted core)
.include cells/lanvara.spice
.include benches/fixture.spice
.include benches/held_codes.spice
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vin emfp 0 dc 0 ac 0.5
Ein emfn 0 emfp 0 -1
X1 vdd emfp emfn o1p o1n fixture_filter code={q20_code - 1} band={q20_band} vtune={q20_vtune}
X2 vdd emfp emfn o2p o2n fixture_filter code={q20_code} band={q20_band} vtune={q20_vtune}
X3 vdd emfp emfn o3p o3n fixture_filter code={q20_code + 1} band={q20_band} vtune={q20_vtune}
X4 vdd emfp emfn o4p o4n fixture_filter code={q40_code - 1} band={q40_band} vtune={q40_vtune}
X5 vdd emfp emfn o5p o5n fixture_filter code={q40_code} band={q40_band} vtune={q40_vtune}

.control
ac dec 2000 1.2e9 4.5e9
let h = v(o1p) - v(o1n)
wrdata q20_below.txt real(h) imag(h)
let h = v(o2p) - v(o2n)
wrdata q20.txt real(h) imag(h)
let h = v(o3p) - v(o3n)
wrdata q20_above.txt real(h) imag(h)
let h = v(o4p) - v(o4n)
wrdata q40_below.txt real(h) imag(h)
let h = v(o5p) - v(o5n)
wrdata q40.txt real(h) imag(h)
.endc
.end
