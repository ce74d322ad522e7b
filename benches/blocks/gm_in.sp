* gm_in block bench
.include cells/gm_in.spice
.include benches/fixture.spice

* supply, reference and gate bias
* vcm per corner from the bias tree: tt 0.705 V, ss_cold 0.812 V, ss_hot 0.754 V, ff_cold 0.651 V (picked by supply and temperature)
Vdd vdd 0 {vdd}
Ib vdd ibias dc 10u
Bvcm vcm 0 v = {vdd} > 1.3 ? 0.651 : ({vdd} < 1.1 ? (temper < 30 ? 0.812 : 0.754) : 0.705)

* balanced drive through the 100 ohm source
Vin drive 0 dc 0 ac 1
Ep emfp 0 drive 0 0.5
En emfn 0 drive 0 -0.5
Xsource emfp emfn inp inn fixture_source

Xdut vdd 0 inp inn xp xn ibias vcm gm_in

* drains held at the tank common mode, an AC short at x
Vxp xp 0 dc 0.6 ac 0
Vxn xn 0 dc 0.6 ac 0

* half the differential drain current as a voltage for .noise
Hp half 0 Vxp -0.5
Hn idiff half Vxn 0.5

.control
op
let vcm_v = v(vcm)
let tail_ua = 1e6*(-i(vxp) - i(vxn))
echo "vcm_v = $&vcm_v"
echo "tail_ua = $&tail_ua"

* headroom with the drains at the low end of the x common mode
alter vxp dc = 0.55
alter vxn dc = 0.55
op
let m1 = @n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss]
let m2 = @n.xdut.xm2.nsg13_lv_nmos[vds] - @n.xdut.xm2.nsg13_lv_nmos[vdss]
let mt = @n.xdut.xmtail.nsg13_lv_nmos[vds] - @n.xdut.xmtail.nsg13_lv_nmos[vdss]
let margin = m1
if m2 < margin
  let margin = m2
end
if mt < margin
  let margin = mt
end
let headroom_mv = 1e3*margin
echo "headroom_mv = $&headroom_mv"
alter vxp dc = 0.6
alter vxn dc = 0.6

* gm per device: idiff = (ip - in)/2 into the drains over the differential emf, times 2
ac lin 1 2.44e9 2.44e9
let idiff_ac = -(i(vxp) - i(vxn))/2
let gm_ms = 2e3*mag(idiff_ac)/mag(v(drive))
echo "gm_ms = $&gm_ms"

* drain admittance per side, differential drive at x with the source emf at zero
alter @vin[acmag] = 0
alter @vxp[acmag] = 0.5
alter @vxn[acmag] = 0.5
alter @vxn[acphase] = 180
ac lin 1 2.44e9 2.44e9
let ydrain = -i(vxp)/v(xp)
let gds_ms = 1e3*real(ydrain)
let cout_ff = 1e15*imag(ydrain)/(2*pi*frequency)
echo "gds_ms = $&gds_ms"
echo "cout_ff = $&cout_ff"
alter @vin[acmag] = 1
alter @vxp[acmag] = 0
alter @vxn[acmag] = 0

* spot noise figure into the short at x, source resistors at 290 K
noise v(idiff) vin lin 1 2.44e9 2.44e9 1
let total = onoise_spectrum^2
let source = onoise_r.xsource.rsp^2 + onoise_r.xsource.rsn^2
let bias = onoise_n.xdut.xrp.nr1^2 + onoise_n.xdut.xrn.nr1^2
let nf_db = 10*log10(total/source)
let rbias_noise_pct = 100*bias/total
echo "nf_db = $&nf_db"
echo "rbias_noise_pct = $&rbias_noise_pct"
.endc
.end
