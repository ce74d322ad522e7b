* core_cm block bench: common-mode impedance of x and y in the whole filter
.include cells/gm_ref.spice
.include cells/gyrator.spice
.include cells/negr.spice
.include cells/negx.spice
.include cells/varbank.spice
.include cells/lanvara_core.spice
.include cells/gm_in.spice
.include cells/bias_tree.spice
.include cells/out_buffer.spice
.include cells/lanvara.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4 rshunt=1e12
.param code=0

* Common-mode current into both sides of x (then y); a phase of the impedance past 90 degrees
* is a negative common-mode resistance, which the tank's differential runs cannot see.
Vdd vdd 0 {vdd}
XF vdd 0 0 outp outn fixture_filter code={code} band=2 vtune={vdd/2}
Ixp 0 xf.xdut.xp dc 0 ac 0.5
Ixn 0 xf.xdut.xn dc 0 ac 0.5
Iyp 0 xf.xdut.xc.yp dc 0 ac 0
Iyn 0 xf.xdut.xc.yn dc 0 ac 0

.control
foreach c 0 63
  alterparam code=$c
  reset
  alter ixp ac = 0.5
  alter ixn ac = 0.5
  alter iyp ac = 0
  alter iyn ac = 0
  ac dec 100 1e6 10e9
  let phase = abs(180/pi*ph((v(xf.xdut.xp) + v(xf.xdut.xn))/2))
  meas ac x_phase_deg_{$c} max phase
  destroy all
  alter ixp ac = 0
  alter ixn ac = 0
  alter iyp ac = 0.5
  alter iyn ac = 0.5
  ac dec 100 1e6 10e9
  let phase = abs(180/pi*ph((v(xf.xdut.xc.yp) + v(xf.xdut.xc.yn))/2))
  meas ac y_phase_deg_{$c} max phase
  destroy all
end
.endc
.end
