gm_ref mismatch: 30 fixed-seed samples of the output current at tt (transistors)
* Run it on its own, not through make block, because the corner header there loads the kit's
* models without mismatch and ngspice keeps the first definition of each device:
*   mkdir -p build/blocks/gm_ref_mc && cp build/.spiceinit build/blocks/gm_ref_mc/
*   cd build/blocks/gm_ref_mc && ngspice -b ../../../benches/blocks/gm_ref_mc.sp
* Only MOS mismatch is drawn; rppd's own spread is not in this run.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.include ../../cells/gm_ref.spice
.options method=gear reltol=1e-4 rshunt=1e12

* the tree's path to the block, as in the block bench
.subckt bench_tree vdd ibias
Iref vdd iref dc 10u
XDr iref iref 0 0 sg13_lv_nmos w=12u l=15u ng=2
XNp pd iref 0 0 sg13_lv_nmos w=6u l=15u
XPd pd pd vdd vdd sg13_lv_pmos w=13u l=3u
XPgm ibias pd vdd vdd sg13_lv_pmos w=26u l=3u ng=2
.ends bench_tree

* the core's local diode: six strings of three units
.subckt bench_local_diode d
XA0 d d s0 0 sg13_lv_nmos w=3u l=3.75u
XB0 s0 d t0 0 sg13_lv_nmos w=3u l=3.75u
XC0 t0 d 0 0 sg13_lv_nmos w=3u l=3.75u
XA1 d d s1 0 sg13_lv_nmos w=3u l=3.75u
XB1 s1 d t1 0 sg13_lv_nmos w=3u l=3.75u
XC1 t1 d 0 0 sg13_lv_nmos w=3u l=3.75u
XA2 d d s2 0 sg13_lv_nmos w=3u l=3.75u
XB2 s2 d t2 0 sg13_lv_nmos w=3u l=3.75u
XC2 t2 d 0 0 sg13_lv_nmos w=3u l=3.75u
XA3 d d s3 0 sg13_lv_nmos w=3u l=3.75u
XB3 s3 d t3 0 sg13_lv_nmos w=3u l=3.75u
XC3 t3 d 0 0 sg13_lv_nmos w=3u l=3.75u
XA4 d d s4 0 sg13_lv_nmos w=3u l=3.75u
XB4 s4 d t4 0 sg13_lv_nmos w=3u l=3.75u
XC4 t4 d 0 0 sg13_lv_nmos w=3u l=3.75u
XA5 d d s5 0 sg13_lv_nmos w=3u l=3.75u
XB5 s5 d t5 0 sg13_lv_nmos w=3u l=3.75u
XC5 t5 d 0 0 sg13_lv_nmos w=3u l=3.75u
.ends bench_local_diode

Vdd vdd 0 1.2
XT vdd ibias bench_tree
XG vdd 0 ibias iout gm_ref
Vout iout load 0
XL load bench_local_diode

.control
setseed 7
let samples = 30
let current = vector(samples)
let k = 0
dowhile k < samples
  reset
  op
  let current[k] = i(vout)
  let k = k + 1
end

* sigma over mean, and the extremes
let mean = mean(current)
let sigma_iout_pct = 100*sqrt(mean((current - mean)^2)*samples/(samples - 1))/mean
let mean_iout_ua = 1e6*mean
let min_iout_ua = 1e6*vecmin(current)
let max_iout_ua = 1e6*vecmax(current)
echo "sigma_iout_pct = $&sigma_iout_pct"
echo "mean_iout_ua = $&mean_iout_ua"
echo "min_iout_ua = $&min_iout_ua"
echo "max_iout_ua = $&max_iout_ua"
.endc
.end
