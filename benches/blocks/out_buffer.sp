* out_buffer block bench
.include cells/out_buffer.spice
.include benches/fixture.spice

.param ftone=2.44e9

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
* The reference has its own supply, so current_ua counts the followers alone.
Vrs vdd_ref 0 {vdd}
Xref vdd_ref ibias fixture_reference

* vbuf per corner, picked to set the outputs near 0.3 V. The source holds a constant
* in each run and only selects the value from the supply and temperature.
Bvbuf vbuf 0 v={vdd} > 1.25 ? 0.86 : ({vdd} > 1.15 ? 0.885 : (temper > 30 ? 0.93 : 0.97))

* differential drive through the tank impedance
Vdp dp 0 dc 0.8 ac 0.5 sin(0.8 2.5m {ftone})
Vdn dn 0 dc 0.8 ac -0.5 sin(0.8 -2.5m {ftone})
Rsp dp sp 2k
Rsn dn sn 2k
Vsensp sp xp 0
Vsensn sn xn 0

Xbuf vdd vss xp xn outp outn ibias vbuf out_buffer
Xmixp vdd vss outp fixture_mixer
Xmixn vdd vss outn fixture_mixer

.control
set noaskquit

* bias point
op
let vcm = (v(outp) + v(outn)) / 2
let iflw = -i(vdd) * 1e6
let hd_fp = @n.xbuf.xmfp.nsg13_lv_nmos[vds] - @n.xbuf.xmfp.nsg13_lv_nmos[vdss]
let hd_fn = @n.xbuf.xmfn.nsg13_lv_nmos[vds] - @n.xbuf.xmfn.nsg13_lv_nmos[vdss]
let hd_sp = @n.xbuf.xmsp.nsg13_lv_nmos[vds] - @n.xbuf.xmsp.nsg13_lv_nmos[vdss]
let hd_sn = @n.xbuf.xmsn.nsg13_lv_nmos[vds] - @n.xbuf.xmsn.nsg13_lv_nmos[vdss]
let hd = hd_fp
if hd_fn < hd
  let hd = hd_fn
end
if hd_sp < hd
  let hd = hd_sp
end
if hd_sn < hd
  let hd = hd_sn
end
let hd_mv = hd * 1000
let vgate = v(xbuf.gp)
let vdss_follower = @n.xbuf.xmfp.nsg13_lv_nmos[vdss]
let vdss_sink = @n.xbuf.xmsp.nsg13_lv_nmos[vdss]
echo "out_cm_v = $&vcm"
echo "gate_v = $&vgate"
echo "current_ua = $&iflw"
echo "vdss_follower_v = $&vdss_follower"
echo "vdss_sink_v = $&vdss_sink"
echo "headroom_mv = $&hd_mv"

* small signal at the two tones
ac lin 13 2.2e9 2.44e9
let gdiff = (v(outp) - v(outn)) / (v(xp) - v(xn))
let gdb = db(gdiff)
let ginp = real(i(vsensp) / v(xp)) * 1e3
let cinp = imag(i(vsensp) / v(xp)) / (2 * pi * frequency) * 1e15
let ginn = real(i(vsensn) / v(xn)) * 1e3
let cinn = imag(i(vsensn) / v(xn)) / (2 * pi * frequency) * 1e15
let gain_db = gdb[12]
let tilt_db = gdb[12] - gdb[0]
let gin_ms = ginp[12]
if ginn[12] > gin_ms
  let gin_ms = ginn[12]
end
let cin_ff = cinp[12]
if cinn[12] > cin_ff
  let cin_ff = cinn[12]
end
let gate_db = db((v(xbuf.gp) - v(xbuf.gn)) / (v(xp) - v(xn)))
let gate_loss_db = gate_db[12]
echo "gain_db = $&gain_db"
echo "tilt_db = $&tilt_db"
echo "cin_ff = $&cin_ff"
echo "gin_ms = $&gin_ms"
echo "gate_loss_db = $&gate_loss_db"

* compression, 5 mV against 70 mV differential at x
* Fundamentals come from 24 whole periods, after 16 periods of settling. The large drive
* is scaled by the loss from the source to x that the small run finds.
tran 1p 16.393443n 6.557377n 1p
linearize
let wsin = sin(2 * pi * 2.44e9 * time)
let wcos = cos(2 * pi * 2.44e9 * time)
let dx = v(xp) - v(xn)
let dout = v(outp) - v(outn)
let ax_small = 2 * sqrt(mean(dx * wsin)^2 + mean(dx * wcos)^2)
let ao_small = 2 * sqrt(mean(dout * wsin)^2 + mean(dout * wcos)^2)
let gain_small_db = db(ao_small / ax_small)
let drive_large = 35m * 5m / ax_small
set gain_small = "$&gain_small_db"
set drive = "$&drive_large"
alter @vdp[sin] = [ 0.8 $drive 2.44e9 ]
alter @vdn[sin] = [ 0.8 -$drive 2.44e9 ]
tran 1p 16.393443n 6.557377n 1p
linearize
let wsin = sin(2 * pi * 2.44e9 * time)
let wcos = cos(2 * pi * 2.44e9 * time)
let dx = v(xp) - v(xn)
let dout = v(outp) - v(outn)
let ax_large = 2 * sqrt(mean(dx * wsin)^2 + mean(dx * wcos)^2)
let ao_large = 2 * sqrt(mean(dout * wsin)^2 + mean(dout * wcos)^2)
let x_large_mv = ax_large * 1000
let compress_db = $gain_small - db(ao_large / ax_large)
echo "gain_tran_db = $gain_small"
echo "x_large_mv = $&x_large_mv"
echo "compress_db = $&compress_db"
.endc
.end
