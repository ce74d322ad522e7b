* Lanvara bias tree: simple mirrors off the 10 uA reference
.subckt bias_tree vdd vss iref ibias_gm ibias_core ibias_buf vcm vbuf

* reference diode and turn to PMOS
XDr iref iref vss vss sg13_lv_nmos w=4u l=2.5u ng=2
XNp pd iref vss vss sg13_lv_nmos w=3.76u l=2.5u ng=2 ; 6% narrow against the output conductance of both mirrors at 1.2 V
XPd pd pd vdd vdd sg13_lv_pmos w=16u l=1u ng=4       ; 1 um for mirror accuracy, 0.6 uA/um for low Vdsat under vcm at ss_cold

* 10 uA to each block's local diode
XPgm ibias_gm pd vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XPcore ibias_core pd vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XPbuf ibias_buf pd vdd vdd sg13_lv_pmos w=16u l=1u ng=4

* input pair gate bias: a pair slice at its own density over the tail's 0.33 V
XPvc vcm pd vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XMvc vcm vcm tvc vss sg13_lv_nmos w=1.37u l=0.3u      ; 7.3 uA/um as in gm_in at 175 uA
XRvc tvc vss vss rppd w=0.5u l=63u                     ; 33 kohm

* buffer gate bias: a follower slice over the mixer's 0.3 V
XPvb vbuf pd vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XMvb vbuf vbuf tvb vss sg13_lv_nmos w=0.63u l=0.13u    ; 16 uA/um as the followers
XRvb tvb vss vss rppd w=0.5u l=47.5u                   ; 25 kohm

* wire load
XWpd pd vss cparasitic c=5f
XWvc vcm vss cparasitic c=3f
XWvb vbuf vss cparasitic c=3f
.ends bias_tree
