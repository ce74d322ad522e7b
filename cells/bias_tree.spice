* Lanvara bias tree: simple mirrors off the 10 uA reference
.subckt bias_tree vdd vss iref ibias_gm ibias_core ibias_buf vcm vbuf

* reference diode and turn to PMOS, 2:1
XDr iref iref vss vss sg13_lv_nmos w=12u l=15u ng=2 ; two turn units in one device, 10 uA
XNp pd iref vss vss sg13_lv_nmos w=6u l=15u         ; 5 uA at gm/Id near 5, 90 um2 for 0.2 % of mirror error; 6 um wide so the kit's width spread stays under 0.07 %

* PMOS diode, one unit of 5 uA
* The units are 39 um2, not larger, because every PMOS gate hangs on pd and the turn must
* charge it within the start-up time: 8 units take about 0.3 us at 5 uA.
XPd pd pd vdd vdd sg13_lv_pmos w=13u l=3u ; 1.2 uA/sq keeps Vdsat near 0.16 V at ss_cold for the vcm leg

* 10 uA to each block's local diode, two units each
XPgm ibias_gm pd vdd vdd sg13_lv_pmos w=26u l=3u ng=2
XPcore ibias_core pd vdd vdd sg13_lv_pmos w=26u l=3u ng=2
XPbuf ibias_buf pd vdd vdd sg13_lv_pmos w=26u l=3u ng=2

* input pair gate bias: a pair slice over the tail's voltage
XPvc vcm pd vdd vdd sg13_lv_pmos w=26u l=3u ng=2 ; two units, 10 uA, so vcm charges the input coupling caps within the start-up time
XMvc vcm vcm tvc vss sg13_lv_nmos w=5.48u l=0.3u ; a quarter of the pair's 7.3 uA/um, so vcm falls with temperature where the resistor rises with the ss corner
XRvc tvc vss vss rppd w=0.5u l=62u                ; 32 kohm, puts the tail near 0.26 V at ss_hot, the middle of its 30 mV window there

* buffer gate bias: a follower slice over the mixer's 0.3 V
XPvb vbuf pd vdd vdd sg13_lv_pmos w=6.5u l=3u
XMvb vbuf vbuf tvb vss sg13_lv_nmos w=0.63u l=0.13u ; 4 uA/um, a quarter of the followers' density
XRvb tvb vss vss rppd w=0.5u l=192u                  ; 100 kohm: vbuf 70 mV lower leaves XPvb 46 mV over Vdsat at ss_cold (130 kohm left it 23 mV in triode) and the buffer sinks 90 mV

* wire load
XWpd pd vss cparasitic c=5f
XWvc vcm vss cparasitic c=3f
XWvb vbuf vss cparasitic c=3f
.ends bias_tree
