startup: supply ramp at the typical Q = 20 code, 3 us, bias nodes and common modes (extracted core)
.include cells/lanvara.spice
.include benches/fixture.spice
.include benches/held_codes.spice
* reltol 5e-5: at 1e-4 the varactor control nodes stopped the run with 'timestep too small' at
* tt and ff_cold, on a core that still oscillated in common mode during the ramp. The
* configuration's chgtol 1e-12 keeps the varactors' NQS charges from holding the step near
* 20 ps, and the 1 ns step limit still resolves a common-mode oscillation of a few hundred MHz.
.options method=gear reltol=5e-5

* the 100 ns ramp is fixed in lanvara/post.py; the dc value serves the operating point after it
Vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
XF vdd 0 0 outp outn fixture_filter code={q20_code} band={q20_band} vtune={q20_vtune}

* only the nodes read below
.save v(xf.xdut.xp) v(xf.xdut.xn) v(xf.xdut.xc.yp) v(xf.xdut.xc.yn) v(outp) v(outn)
.save v(xf.xdut.vcm) v(xf.xdut.vbuf) v(xf.xdut.ibias_gm) v(xf.xdut.ibias_core) v(xf.xdut.ibias_buf)

.control
tran 1n 3u 0 1n
linearize
let xcm = (v(xf.xdut.xp) + v(xf.xdut.xn)) / 2
let ycm = (v(xf.xdut.xc.yp) + v(xf.xdut.xc.yn)) / 2
let ocm = (v(outp) + v(outn)) / 2
wrdata startup.txt xcm ycm ocm v(xf.xdut.vcm) v(xf.xdut.vbuf) v(xf.xdut.ibias_gm) v(xf.xdut.ibias_core) v(xf.xdut.ibias_buf)
op
show all > operating.txt
.endc
.end
