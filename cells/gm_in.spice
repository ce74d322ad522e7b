* gm_in: input transconductor, NMOS pair into the tank node x

.subckt gm_in vdd vss inp inn xp xn ibias vcm

* input coupling and gate bias
XCp gp inp cap_cmim w=40u l=40u $ 2.4 pF, 27 ohm at 2.44 GHz, costs about 2% of gm against the gate cap
XCn gn inn cap_cmim w=40u l=40u $ bottom plate on the source side, which is low impedance
XRp gp vcm vss rppd w=0.5u l=38u $ about 20 kohm, 0.05% of the output noise, 50 ns settling with the coupling cap
XRn gn vcm vss rppd w=0.5u l=38u

* pair
XM1 xp gp tail vss sg13_lv_nmos w=24u l=0.3u ng=12 $ about 2 mS at 175 uA. Longer L buys no RF drain conductance at equal gm (doc/notes/gm_in-drain-conductance.md)
XM2 xn gn tail vss sg13_lv_nmos w=24u l=0.3u ng=12

* tail mirror, 35:1 from the 10 uA reference
XMtail tail ibias vss vss sg13_lv_nmos w=210u l=0.5u ng=105 $ 350 uA at low Vdsat so the tail sits near 0.33 V
XMdiode ibias ibias vss vss sg13_lv_nmos w=6u l=0.5u ng=3 $ same 2 um fingers as the tail

* wire load
XWinp inp vss cparasitic c=3f
XWinn inn vss cparasitic c=3f
XWgp gp vss cparasitic c=2f
XWgn gn vss cparasitic c=2f
XWxp xp vss cparasitic c=3f
XWxn xn vss cparasitic c=3f
XWtail tail vss cparasitic c=1f
XWibias ibias vss cparasitic c=5f
XWvcm vcm vss cparasitic c=5f

.ends gm_in
