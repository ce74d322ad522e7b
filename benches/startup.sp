startup: supply ramp at the typical Q = 20 code, 3 us, bias nodes and common modes (transistors)
.include cells/lanvara.spice
.include benches/fixture.spice
.include benches/held_codes.spice
* reltol 1e-4: at 1e-3 the varactor control nodes stop the run with 'timestep too small' at tt
.options method=gear reltol=1e-4

* the 100 ns ramp is fixed in lanvara/post.py; the dc value serves the operating point after it
Vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
XF vdd 0 0 outp outn fixture_filter code={q20_code} band={q20_band} vtune={q20_vtune}

.control
tran 1n 3u 0 5n
linearize
let xcm = (v(xf.xdut.xp) + v(xf.xdut.xn)) / 2
let ycm = (v(xf.xdut.xc.yp) + v(xf.xdut.xc.yn)) / 2
let ocm = (v(outp) + v(outn)) / 2
wrdata startup.txt xcm ycm ocm v(xf.xdut.vcm) v(xf.xdut.vbuf) v(xf.xdut.ibias_gm) v(xf.xdut.ibias_core) v(xf.xdut.ibias_buf)
op
show all > operating.txt
.endc
.end
