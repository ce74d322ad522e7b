gm_ref block bench: output current, pair gm at 40 times it, headroom and start-up (transistors)
.include cells/gm_ref.spice
.options method=gear reltol=1e-4 rshunt=1e12

* the tree's path to the block: 10 uA source, turn to PMOS, 2:1 PMOS output as in bias_tree
.subckt bench_tree vdd ibias
Iref vdd iref dc 10u
XDr iref iref 0 0 sg13_lv_nmos w=12u l=15u ng=2
XNp pd iref 0 0 sg13_lv_nmos w=6u l=15u
XPd pd pd vdd vdd sg13_lv_pmos w=13u l=3u
XPgm ibias pd vdd vdd sg13_lv_pmos w=26u l=3u ng=2
.ends bench_tree

* the core's local diode as negr draws it: six strings of three units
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

* first copy: operating point, then the 100 ns supply ramp
Vdd1 vdd1 0 dc {vdd} pwl(0 0 100n {vdd})
XT1 vdd1 tree1 bench_tree
Vtree1 tree1 ibias1 0
Vblock1 vdd1 supply1 0
XG1 supply1 0 ibias1 iout1 gm_ref
Vout1 iout1 load1 0
XL1 load1 bench_local_diode

* second copy: the 10 us supply ramp
Vdd2 vdd2 0 dc {vdd} pwl(0 0 10u {vdd})
XT2 vdd2 ibias2 bench_tree
XG2 vdd2 0 ibias2 iout2 gm_ref
Vout2 iout2 load2 0
XL2 load2 bench_local_diode

* one pair device (24 um by 0.2 um) at Vds 0.3 V with its source 0.3 V up, gate swept
Vpd pd 0 0.3
Vpair pdrain pd 0.3
Vgate pgate 0 0.8
XPair pdrain pgate pd 0 sg13_lv_nmos w=24u l=0.2u ng=12

* rppd of the reference's size at 0.1 V, for its conductance against tt
Vres rtest 0 0.1
XRtest rtest 0 0 rppd w=0.5u l=69.8u

.control
* figures at tt, for the ratios below
set iout_tt_ua = 10.03
set gm_tt_ms = 4.067
set g_tt_us = 28.10

op
let iout = i(vout1)
let iout_ua = 1e6*iout
let iout_ratio = iout_ua/$iout_tt_ua
let tree_ua = 1e6*i(vtree1)
let tree_ratio = iout_ua/tree_ua
let i_own_ua = 1e6*(i(vblock1) - iout)
let g_ratio = -1e6*i(vres)/0.1/$g_tt_us
echo "iout_ua = $&iout_ua"
echo "iout_ratio = $&iout_ratio"
echo "tree_ua = $&tree_ua"
echo "iout_over_tree = $&tree_ratio"
echo "i_own_ua = $&i_own_ua"
echo "rppd_conductance_ratio = $&g_ratio"

* the start-up kick must be off once the loop runs
let kick_idle_na = 1e9*abs(@n.xg1.xnsink.nsg13_lv_nmos[ids])
echo "kick_idle_na = $&kick_idle_na"

* headroom of every device of the block, Vds over Vdsat (PSP gives both positive for PMOS)
let margin = 1
foreach dev xd1 xd2 xn1 xn2a xn2b xn2c xn2d xn2e xn2f xn2g xn2h xnceil xnpush xnfloor xnlevel xnsense
  let m = @n.xg1.{$dev}.nsg13_lv_nmos[vds] - @n.xg1.{$dev}.nsg13_lv_nmos[vdss]
  if m < margin
    let margin = m
    set tightest = $dev
  end
end
foreach dev xp1 xp2 xpout1 xpout2 xpceil xpidle xpfloor xpdiode xppush xpclamp xplevel
  let m = @n.xg1.{$dev}.nsg13_lv_pmos[vds] - @n.xg1.{$dev}.nsg13_lv_pmos[vdss]
  if m < margin
    let margin = m
    set tightest = $dev
  end
end
let headroom_mv = 1e3*margin
echo "headroom_mv = $&headroom_mv"
echo "tightest device: $tightest"

* pair gm at 40 times iout, from a gate sweep of the pair device
set iout_a = "$&iout"
let target = 40*iout
set pair_a = "$&target"
dc vgate 0.6 1.1 1m
let id = -i(vpair)
let g = deriv(id)
meas dc gm_pair find g when id=$pair_a
let gm_pair_ms = 1e3*gm_pair
let gm_ratio = gm_pair_ms/$gm_tt_ms
echo "gm_pair_ms = $&gm_pair_ms"
echo "gm_ratio = $&gm_ratio"

* start-up: both ramps in one run, settling to 2 percent of the final value after each ramp,
* and the largest overshoot of the current and of the local diode's voltage over their final values
save i(vout1) i(vout2) v(iout1) v(iout2)
tran 5n 13u
let final1 = i(vout1)[length(time) - 1]
let final2 = i(vout2)[length(time) - 1]
let error1 = abs(i(vout1)/final1 - 1)
let error2 = abs(i(vout2)/final2 - 1)
let settle1 = 0
let settle2 = 0
meas tran settle1 when error1=0.02 cross=last
meas tran settle2 when error2=0.02 cross=last
let settle_fast_us = 1e6*settle1 - 0.1
let settle_slow_us = 1e6*settle2 - 10
if settle_slow_us < 0
  let settle_slow_us = 0
end
let overshoot_pct = 100*(vecmax(i(vout1))/final1 - 1)
if 100*(vecmax(i(vout2))/final2 - 1) > overshoot_pct
  let overshoot_pct = 100*(vecmax(i(vout2))/final2 - 1)
end
let diode1 = v(iout1)[length(time) - 1]
let diode2 = v(iout2)[length(time) - 1]
let diode_overshoot_mv = 1e3*(vecmax(v(iout1)) - diode1)
if 1e3*(vecmax(v(iout2)) - diode2) > diode_overshoot_mv
  let diode_overshoot_mv = 1e3*(vecmax(v(iout2)) - diode2)
end
let final_fast_ua = 1e6*final1
let final_slow_ua = 1e6*final2
let startup_error_pct = 100*abs(final1/$iout_a - 1)
if 100*abs(final2/$iout_a - 1) > startup_error_pct
  let startup_error_pct = 100*abs(final2/$iout_a - 1)
end
echo "settle_fast_us = $&settle_fast_us"
echo "settle_slow_us = $&settle_slow_us"
echo "final_fast_ua = $&final_fast_ua"
echo "final_slow_ua = $&final_slow_ua"
echo "startup_error_pct = $&startup_error_pct"
echo "overshoot_pct = $&overshoot_pct"
echo "diode_overshoot_mv = $&diode_overshoot_mv"
.endc
.end
