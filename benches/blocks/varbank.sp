* varbank: per-side capacitance and Q at 2.44 GHz over band codes and vtune
.include cells/varbank.spice
.include benches/fixture.spice

.param vycm=0.7

vsup sup 0 {vdd}

* y bias through 20 kohm and differential drive through 2 pF
vcm cm 0 dc {vycm}
XRbp cm ydp 0 rppd w=0.5u l=38u
XRbn cm ydn 0 rppd w=0.5u l=38u
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac 0.5 180
XCcp acp ydp cap_cmim w=36u l=36u
XCcn acn ydn cap_cmim w=36u l=36u

* ammeters at the block pins
vmp ydp yp dc 0
vmn ydn yn dc 0

* code pins and vtune, each through 1 kohm
vb0 b0level 0 dc 0
vb1 b1level 0 dc 0
vtn tunelevel 0 dc 0
Xpin0 b0level b0 fixture_pin
Xpin1 b1level b1 fixture_pin
Xpintune tunelevel vtune fixture_pin

Xdut 0 yp yn b0 b1 vtune varbank

.control
let npts = 41
let omega = 2*pi*2.44e9

* bias check with every group on
op
let vddv = v(sup)
let vov = @n.xdut.xmb0p1.nsg13_lv_nmos[vgs] - @n.xdut.xmb0p1.nsg13_lv_nmos[vth]
let ileak = abs(i(vcm))*1e9
let ypin = v(yp)
echo "vy_dc_v = $&ypin"
echo "vov_on_v = $&vov"
echo "i_leak_na = $&ileak"
setplot const
let vddv = op1.vddv
let vtv = vector(npts)*vddv/(npts-1)

* sweep vtune for each band code (code = 2*b1 + b0, pins at 0 turn groups on)
compose b0table values 0 1 0 1
compose b1table values 0 0 1 1
foreach code 0 1 2 3
  let cap$code = vector(npts)*0
  let qual$code = vector(npts)*0
  let idx = $code
  let b0v = vddv*b0table[idx]
  let b1v = vddv*b1table[idx]
  alter vb0 dc = $&b0v
  alter vb1 dc = $&b1v
  let k = 0
  while k < npts
    let vnow = const.vtv[const.k]
    alter vtn dc = $&vnow
    ac lin 1 2.44e9 2.44e9
    let yside = (i(vmp) - i(vmn))/(v(yp) - v(yn))
    let mask = vector(const.npts) eq const.k
    let const.cap$code = const.cap$code + mask*imag(yside)/const.omega
    let const.qual$code = const.qual$code + mask*imag(yside)/real(yside)
    setplot const
    let k = k + 1
  end
end

* band ends
let chi = vector(4)
let clo = vector(4)
let qall = vector(4)
foreach code 0 1 2 3
  let cv = cap$code
  let qv = qual$code
  let sel = vector(4) eq $code
  let chi = chi*(1-sel) + sel*cv[0]
  let clo = clo*(1-sel) + sel*cv[npts-1]
  let qall = qall*(1-sel) + sel*vecmin(qv)
  let chiff = cv[0]*1e15
  let cloff = cv[npts-1]*1e15
  echo "c_vt0_ff_code$code = $&chiff"
  echo "c_vtvdd_ff_code$code = $&cloff"
end

let c_max_ff = vecmax(chi)*1e15
let c_min_ff = vecmin(clo)*1e15
let c_ratio = c_max_ff/c_min_ff

* overlap of code k with code k+1, which has one unit fewer
let ov = vector(3)
let ov[0] = chi[1] - clo[0]
let ov[1] = chi[2] - clo[1]
let ov[2] = chi[3] - clo[2]
let band_overlap_min_ff = vecmin(ov)*1e15

* vtune group mid-C, from the code with the other groups off
let cv = cap3
let cmid = (cv[0] + cv[npts-1])/2
let vtune_mid_v = -1
let j = 1
while j < npts
  if vtune_mid_v < 0
    if cv[j] <= cmid
      let vtune_mid_v = vtv[j-1] + (vtv[j]-vtv[j-1])*(cv[j-1]-cmid)/(cv[j-1]-cv[j])
    end
  end
  let j = j + 1
end
let q_min = vecmin(qall)
let q_all_on = qual0[0]
let q_all_off = qual3[npts-1]

echo "c_max_ff = $&c_max_ff"
echo "c_min_ff = $&c_min_ff"
echo "c_ratio = $&c_ratio"
echo "band_overlap_min_ff = $&band_overlap_min_ff"
echo "vtune_mid_v = $&vtune_mid_v"
echo "q_min = $&q_min"
echo "q_all_on = $&q_all_on"
echo "q_all_off = $&q_all_off"
.endc
.end
