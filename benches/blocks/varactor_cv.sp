* varactor unit C-V at 2.44 GHz
* Gate at 0.7 V with a 1 V AC drive, source and drain on the swept control node, body at 0.
* We use rfmode=1 because only the kit's RF model has the NQS channel and the gate
* resistance. The quasi-static model shows Q of several hundred.

.param vgate=0.7

vsup sup 0 {vdd}
vctl ctl 0 dc 0

* units of about 65 fF on, L from 0.13 to 0.5 um
* Each unit is four instances, so the fixed gate resistance per instance weighs the same
* in every variant. Unit 4 is the bank cell.
X1a ctl g1 ctl 0 sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
X1b ctl g1 ctl 0 sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
X1c ctl g1 ctl 0 sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
X1d ctl g1 ctl 0 sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
X2a ctl g2 ctl 0 sg13_lv_nmos w=6u l=0.2u ng=3 rfmode=1
X2b ctl g2 ctl 0 sg13_lv_nmos w=6u l=0.2u ng=3 rfmode=1
X2c ctl g2 ctl 0 sg13_lv_nmos w=6u l=0.2u ng=3 rfmode=1
X2d ctl g2 ctl 0 sg13_lv_nmos w=6u l=0.2u ng=3 rfmode=1
X3a ctl g3 ctl 0 sg13_lv_nmos w=4u l=0.3u ng=2 rfmode=1
X3b ctl g3 ctl 0 sg13_lv_nmos w=4u l=0.3u ng=2 rfmode=1
X3c ctl g3 ctl 0 sg13_lv_nmos w=4u l=0.3u ng=2 rfmode=1
X3d ctl g3 ctl 0 sg13_lv_nmos w=4u l=0.3u ng=2 rfmode=1
X4a ctl g4 ctl 0 sg13_lv_nmos w=2.4u l=0.4u ng=2 rfmode=1
X4b ctl g4 ctl 0 sg13_lv_nmos w=2.4u l=0.4u ng=2 rfmode=1
X4c ctl g4 ctl 0 sg13_lv_nmos w=2.4u l=0.4u ng=2 rfmode=1
X4d ctl g4 ctl 0 sg13_lv_nmos w=2.4u l=0.4u ng=2 rfmode=1
X5a ctl g5 ctl 0 sg13_lv_nmos w=2u l=0.5u ng=2 rfmode=1
X5b ctl g5 ctl 0 sg13_lv_nmos w=2u l=0.5u ng=2 rfmode=1
X5c ctl g5 ctl 0 sg13_lv_nmos w=2u l=0.5u ng=2 rfmode=1
X5d ctl g5 ctl 0 sg13_lv_nmos w=2u l=0.5u ng=2 rfmode=1
* L = 0.4 um as one and as two instances
X6 ctl g6 ctl 0 sg13_lv_nmos w=12u l=0.4u ng=6 rfmode=1
X7a ctl g7 ctl 0 sg13_lv_nmos w=6u l=0.4u ng=3 rfmode=1
X7b ctl g7 ctl 0 sg13_lv_nmos w=6u l=0.4u ng=3 rfmode=1

vg1 g1 0 dc {vgate} ac 1
vg2 g2 0 dc {vgate} ac 1
vg3 g3 0 dc {vgate} ac 1
vg4 g4 0 dc {vgate} ac 1
vg5 g5 0 dc {vgate} ac 1
vg6 g6 0 dc {vgate} ac 1
vg7 g7 0 dc {vgate} ac 1

.control
set variants = ( 1 2 3 4 5 6 7 )
let npts = 61
let omega = 2*pi*2.44e9

* threshold of each unit with the channel at 0 V
op
let vddv = v(sup)
setplot const
let vddv = op1.vddv
let vth1 = op1.@n.x1a.nsg13_lv_nmos[vth]
let vth2 = op1.@n.x2a.nsg13_lv_nmos[vth]
let vth3 = op1.@n.x3a.nsg13_lv_nmos[vth]
let vth4 = op1.@n.x4a.nsg13_lv_nmos[vth]
let vth5 = op1.@n.x5a.nsg13_lv_nmos[vth]
let vth6 = op1.@n.x6.nsg13_lv_nmos[vth]
let vth7 = op1.@n.x7a.nsg13_lv_nmos[vth]

* control sweep
let vcv = vector(npts)*vddv/(npts-1)
foreach d $variants
  let cap$d = vector(npts)*0
  let qual$d = vector(npts)*0
end
let k = 0
while k < npts
  let vnow = const.vcv[const.k]
  alter vctl dc = $&vnow
  ac lin 1 2.44e9 2.44e9
  let mask = vector(const.npts) eq const.k
  foreach d $variants
    let yin = -i(vg$d)
    let const.cap$d = const.cap$d + mask*imag(yin)/const.omega
    let const.qual$d = const.qual$d + mask*imag(yin)/real(yin)
  end
  setplot const
  let k = k + 1
end

* figures per variant
foreach d $variants
  let cv = cap$d
  let qv = qual$d
  let cmax = cv[0]
  let cmin = cv[npts-1]
  let cmid = (cmax+cmin)/2
  let vmid = -1
  let j = 1
  while j < npts
    if vmid < 0
      if cv[j] <= cmid
        let vmid = vcv[j-1] + (vcv[j]-vcv[j-1])*(cv[j-1]-cmid)/(cv[j-1]-cv[j])
      end
    end
    let j = j + 1
  end
  let cmax_ff = cmax*1e15
  let cmin_ff = cmin*1e15
  let ratio = cmax/cmin
  let qon = qv[0]
  let qoff = qv[npts-1]
  let qmin = vecmin(qv)
  let vth = vth$d
  echo "cmax_ff_unit$d = $&cmax_ff"
  echo "cmin_ff_unit$d = $&cmin_ff"
  echo "ratio_unit$d = $&ratio"
  echo "vmid_v_unit$d = $&vmid"
  echo "q_on_unit$d = $&qon"
  echo "q_off_unit$d = $&qoff"
  echo "q_min_unit$d = $&qmin"
  echo "vth_v_unit$d = $&vth"
end
.endc
.end
