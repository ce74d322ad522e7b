bias_tree block bench: output currents into block diodes, vcm and vbuf
.include cells/bias_tree.spice
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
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
op
let i_gm = i(vsg)*1e6
let i_core = i(vsc)*1e6
let i_buf = i(vsb)*1e6
let i_total = -i(vdd)*1e6
echo "i_gm_ua = $&i_gm"
echo "i_core_ua = $&i_core"
echo "i_buf_ua = $&i_buf"
echo "i_total_ua = $&i_total"
echo "vcm_v = $&v(vcm)"
echo "vbuf_v = $&v(vbuf)"
.endc
.end
