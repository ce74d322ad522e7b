cm: common-mode impedance of x and y at codes 0 and 63, whole filter (extracted core)
.include cells/lanvara.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4

* Common-mode current into both sides of x, then of y. A phase past 90 degrees is a negative
* common-mode resistance, which the tank's differential runs cannot see; with the gyrator's
* tails near the edge of saturation it appeared near 500 MHz at code 0.
Vdd vdd 0 {vdd}
.param code=0
XF vdd 0 0 outp outn fixture_filter code={code} band=2 vtune={vdd/2}
Ixp 0 xf.xdut.xp dc 0 ac 0.5
Ixn 0 xf.xdut.xn dc 0 ac 0.5
Iyp 0 xf.xdut.xc.yp dc 0 ac 0
Iyn 0 xf.xdut.xc.yn dc 0 ac 0

.control
set worst = 0
foreach c 0 63
  alterparam code=$c
  reset
  alter ixp ac = 0.5
  alter ixn ac = 0.5
  alter iyp ac = 0
  alter iyn ac = 0
  ac dec 100 1e6 10e9
  let phase = abs(180/pi*ph((v(xf.xdut.xp) + v(xf.xdut.xn))/2))
  meas ac x_phase max phase
  set xs = "$&x_phase"
  destroy all
  alter ixp ac = 0
  alter ixn ac = 0
  alter iyp ac = 0.5
  alter iyn ac = 0.5
  ac dec 100 1e6 10e9
  let phase = abs(180/pi*ph((v(xf.xdut.xc.yp) + v(xf.xdut.xc.yn))/2))
  meas ac y_phase max phase
  let top = y_phase
  if $xs > top
    let top = $xs
  end
  if $worst > top
    let top = $worst
  end
  set worst = "$&top"
  echo "code $c: x $xs y $&y_phase deg"
  destroy all
end
echo "cm_phase_deg = $worst"
.endc
.end
