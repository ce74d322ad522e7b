core_op: operating point of the filter at the typical Q = 20 code, the core's x and y common modes (extracted core)
.include cells/lanvara.spice
* the blocks around the core, as schematics
.include cells/gm_in.spice
.include cells/bias_tree.spice
.include cells/out_buffer.spice
.include benches/fixture.spice
.include benches/held_codes.spice
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
XF vdd 0 0 outp outn fixture_filter code={q20_code} band={q20_band} vtune={q20_vtune}

.control
op
let xcm_v = (v(xf.xdut.xp) + v(xf.xdut.xn)) / 2
let ycm_v = (v(xf.xdut.xc.yp) + v(xf.xdut.xc.yn)) / 2
print xcm_v ycm_v
.endc
.end
