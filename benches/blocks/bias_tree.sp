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

* headroom of every device, Vds over Vdsat (PSP gives both positive for PMOS)
let margin = 1
let m = @n.xb.xdr.nsg13_lv_nmos[vds] - @n.xb.xdr.nsg13_lv_nmos[vdss]
if m < margin
  let margin = m
end
let m = @n.xb.xnp.nsg13_lv_nmos[vds] - @n.xb.xnp.nsg13_lv_nmos[vdss]
if m < margin
  let margin = m
end
let m = @n.xb.xmvc.nsg13_lv_nmos[vds] - @n.xb.xmvc.nsg13_lv_nmos[vdss]
if m < margin
  let margin = m
end
let m = @n.xb.xmvb.nsg13_lv_nmos[vds] - @n.xb.xmvb.nsg13_lv_nmos[vdss]
if m < margin
  let margin = m
end
let m = @n.xb.xpd.nsg13_lv_pmos[vds] - @n.xb.xpd.nsg13_lv_pmos[vdss]
if m < margin
  let margin = m
end
let m = @n.xb.xpgm.nsg13_lv_pmos[vds] - @n.xb.xpgm.nsg13_lv_pmos[vdss]
if m < margin
  let margin = m
end
let m = @n.xb.xpcore.nsg13_lv_pmos[vds] - @n.xb.xpcore.nsg13_lv_pmos[vdss]
if m < margin
  let margin = m
end
let m = @n.xb.xpbuf.nsg13_lv_pmos[vds] - @n.xb.xpbuf.nsg13_lv_pmos[vdss]
if m < margin
  let margin = m
end
let m = @n.xb.xpvc.nsg13_lv_pmos[vds] - @n.xb.xpvc.nsg13_lv_pmos[vdss]
if m < margin
  let margin = m
end
let headroom_mv = 1e3*margin
echo "headroom_mv = $&headroom_mv"

* the vbuf leg on its own, since vbuf sits within 0.16 V of vdd at 1.08 V
let m = @n.xb.xpvb.nsg13_lv_pmos[vds] - @n.xb.xpvb.nsg13_lv_pmos[vdss]
let vbuf_leg_headroom_mv = 1e3*m
echo "vbuf_leg_headroom_mv = $&vbuf_leg_headroom_mv"

* outputs over the whole supply range
dc vdd 1.08 1.32 0.02
let error = abs(i(vsg)*1e5 - 1)
let worst = vecmax(error)
let error = abs(i(vsc)*1e5 - 1)
if vecmax(error) > worst
  let worst = vecmax(error)
end
let error = abs(i(vsb)*1e5 - 1)
if vecmax(error) > worst
  let worst = vecmax(error)
end
let supply_error_pct = 100*worst
echo "supply_error_pct = $&supply_error_pct"
.endc
.end
