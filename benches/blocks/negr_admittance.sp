negr_admittance: half-circuit admittance at y over the Q code at 2.44 GHz (transistors)
.include cells/negr.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Ib vdd ibias dc 10u

* y held at 0.6 V and driven in antiphase
Vyp yp 0 dc 0.6 ac 1
Vyn yn 0 dc 0.6 ac 1 180

* code pins through 1 kohm, levels set from the control block
Vq0 ql0 0 dc 0
Vq1 ql1 0 dc 0
Vq2 ql2 0 dc 0
Vq3 ql3 0 dc 0
Vq4 ql4 0 dc 0
Vq5 ql5 0 dc 0
Xp0 ql0 q0 fixture_pin
Xp1 ql1 q1 fixture_pin
Xp2 ql2 q2 fixture_pin
Xp3 ql3 q3 fixture_pin
Xp4 ql4 q4 fixture_pin
Xp5 ql5 q5 fixture_pin

Xdut vdd 0 yp yn q0 q1 q2 q3 q4 q5 ibias negr

.control
op
set vddv = "$&v(vdd)"
set idle = "$&i(vdd)"
setplot const
let omega = 2*pi*2.44e9
let vddv = $vddv
let idle = -$idle
let gvec = vector(64)
let cvec = vector(64)
let ivec = vector(64)
let headroom = vector(64)

* every code, one operating point and one frequency each
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = vddv*(rest - 2*floor(rest/2))
    alter vq$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end

  op
  let supply = -i(vdd)
  let margin = @n.xdut.xmp.nsg13_lv_nmos[vds] - @n.xdut.xmp.nsg13_lv_nmos[vdss]
  let other = @n.xdut.xlp.nsg13_lv_pmos[vds] - @n.xdut.xlp.nsg13_lv_pmos[vdss]
  if other < margin
    let margin = other
  end
  let other = @n.xdut.xu5_0.nsg13_lv_nmos[vds] - @n.xdut.xu5_0.nsg13_lv_nmos[vdss]
  if other < margin
    let margin = other
  end
  set supply = "$&supply"
  set margin = "$&margin"
  set opplot = $curplot
  setplot const
  destroy $opplot
  let ivec[code] = $supply - idle
  let headroom[code] = $margin

  ac lin 1 2.44e9 2.44e9
  let y = -i(vyp)/v(yp)
  let yre = real(y)
  let yim = imag(y)
  set yre = "$&yre"
  set yim = "$&yim"
  set acplot = $curplot
  setplot const
  destroy $acplot
  let gvec[code] = $yre
  let cvec[code] = $yim/omega
  let code = code + 1
end

* table at every eighth code; the lag is the angle of the change of -Y since code 0
foreach code 0 8 16 24 32 40 48 56 63
  let g_ms = 1e3*gvec[$code]
  let c_ff = 1e15*cvec[$code]
  let dg = gvec[0] - gvec[$code]
  let dc = cvec[$code] - cvec[0]
  let lag_deg = 0
  if dg > 0
    let lag_deg = 180/pi*atan(omega*dc/dg)
  end
  echo "g_ms_$code = $&g_ms"
  echo "c_ff_$code = $&c_ff"
  echo "lag_deg_$code = $&lag_deg"
end

* largest code step with either end between -0.3 and -0.6 mS
let step = 0
let code = 0
while code < 63
  let low = gvec[code]
  let high = gvec[code + 1]
  let inside = (low le -0.3m) & (low ge -0.6m) | (high le -0.3m) & (high ge -0.6m)
  if inside & (abs(high - low) > step)
    let step = abs(high - low)
  end
  let code = code + 1
end

* capacitance change from code 0 to g = -0.6 mS, by linear interpolation
let c_pull = 0
let code = 1
while code < 64
  if (gvec[code] < -0.6m) & (gvec[code - 1] ge -0.6m)
    let share = (-0.6m - gvec[code - 1])/(gvec[code] - gvec[code - 1])
    let c_pull = cvec[code - 1] + share*(cvec[code] - cvec[code - 1]) - cvec[0]
  end
  let code = code + 1
end

let g_top_ms = 1e3*gvec[63]
let step_max_ms = 1e3*step
let c_pull_ff = 1e15*c_pull
let i_top_ua = 1e6*ivec[63]
let headroom_mv = 1e3*headroom[63]
echo "g_top_ms = $&g_top_ms"
echo "step_max_ms = $&step_max_ms"
echo "c_pull_ff = $&c_pull_ff"
echo "i_top_ua = $&i_top_ua"
echo "headroom_mv = $&headroom_mv"
.endc
.end
