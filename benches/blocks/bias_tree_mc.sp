bias_tree mismatch: 30 fixed-seed samples of the output currents at tt
* Run it on its own, not through make block, because the corner header there loads the kit's
* models without mismatch and ngspice keeps the first definition of each device:
*   mkdir -p build/blocks/bias_tree_mc && cp build/.spiceinit build/blocks/bias_tree_mc/
*   cd build/blocks/bias_tree_mc && ngspice -b ../../../benches/blocks/bias_tree_mc.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.include ../../cells/bias_tree.spice

Vdd vdd 0 1.2
Iref vdd iref 10u
XB vdd 0 iref ibg ibc ibb vcm vbuf bias_tree

* each output into a copy of the diode it feeds
Vsg ibg dg 0
XDg dg dg 0 0 sg13_lv_nmos w=6u l=0.5u ng=3
Vsc ibc dc 0
XDc1 dc dc 0 0 sg13_lv_nmos w=4u l=2.5u
XDc2 dc dc 0 0 sg13_lv_nmos w=4u l=2.5u
Vsb ibb db 0
XDb db db 0 0 sg13_lv_nmos w=4u l=0.5u

.control
setseed 7
let samples = 30
let gm = vector(samples)
let core = vector(samples)
let buf = vector(samples)
let cm = vector(samples)
let k = 0
dowhile k < samples
  reset
  op
  let gm[k] = i(vsg)
  let core[k] = i(vsc)
  let buf[k] = i(vsb)
  let cm[k] = v(vcm)
  let k = k + 1
end

* sigma over mean of each output, vcm's sigma in mV
let mean = mean(gm)
let sigma_gm_pct = 100*sqrt(mean((gm - mean)^2)*samples/(samples - 1))/mean
let mean = mean(core)
let sigma_core_pct = 100*sqrt(mean((core - mean)^2)*samples/(samples - 1))/mean
let mean = mean(buf)
let sigma_buf_pct = 100*sqrt(mean((buf - mean)^2)*samples/(samples - 1))/mean
let mean = mean(cm)
let sigma_vcm_mv = 1e3*sqrt(mean((cm - mean)^2)*samples/(samples - 1))
echo "sigma_gm_pct = $&sigma_gm_pct"
echo "sigma_core_pct = $&sigma_core_pct"
echo "sigma_buf_pct = $&sigma_buf_pct"
echo "sigma_vcm_mv = $&sigma_vcm_mv"
.endc
.end
