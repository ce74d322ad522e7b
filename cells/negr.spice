* Lanvara negative resistance: small cross-coupled pair AC-coupled to y, binary tail DAC
.subckt negr vdd vss yp yn q0 q1 q2 q3 q4 q5 ibias

* local diode shared with the gyrator's mirrors, 10 uA in
* Each string carries 1.7 uA at the unit's density, so the diode copies 5 uA into every 3 um unit
* while its 203 um2 keep its own error at about 0.3 percent of every copy.
XD0a ibias ibias ds0a vss sg13_lv_nmos w=3u l=3.75u   ; six strings of three units, W/L of two units
XD0b ds0a ibias ds0b vss sg13_lv_nmos w=3u l=3.75u
XD0c ds0b ibias vss vss sg13_lv_nmos w=3u l=3.75u
XD1a ibias ibias ds1a vss sg13_lv_nmos w=3u l=3.75u
XD1b ds1a ibias ds1b vss sg13_lv_nmos w=3u l=3.75u
XD1c ds1b ibias vss vss sg13_lv_nmos w=3u l=3.75u
XD2a ibias ibias ds2a vss sg13_lv_nmos w=3u l=3.75u
XD2b ds2a ibias ds2b vss sg13_lv_nmos w=3u l=3.75u
XD2c ds2b ibias vss vss sg13_lv_nmos w=3u l=3.75u
XD3a ibias ibias ds3a vss sg13_lv_nmos w=3u l=3.75u
XD3b ds3a ibias ds3b vss sg13_lv_nmos w=3u l=3.75u
XD3c ds3b ibias vss vss sg13_lv_nmos w=3u l=3.75u
XD4a ibias ibias ds4a vss sg13_lv_nmos w=3u l=3.75u
XD4b ds4a ibias ds4b vss sg13_lv_nmos w=3u l=3.75u
XD4c ds4b ibias vss vss sg13_lv_nmos w=3u l=3.75u
XD5a ibias ibias ds5a vss sg13_lv_nmos w=3u l=3.75u
XD5b ds5a ibias ds5b vss sg13_lv_nmos w=3u l=3.75u
XD5c ds5b ibias vss vss sg13_lv_nmos w=3u l=3.75u

* cross-coupled pair, gates fed from the opposite y
* Below the band the gyrator holds y at tens of ohms, so this loop cannot close there.
XMp dp gp tail vss sg13_lv_nmos w=14.5u l=0.13u ng=4   ; 18 uA/um at the top code, -1.63 mS at ss_hot in the block bench
XMn dn gn tail vss sg13_lv_nmos w=14.5u l=0.13u ng=4
XCkp gp yn cap_cmim w=10u l=10u                      ; 150 fF against a gate of about 25 fF
XCkn gn yp cap_cmim w=10u l=10u
* The gate corner sits near 185 MHz on purpose. Its lead at f0 cancels the pair's own
* gate charge, which grows with the tail current and would otherwise pull f0 down with the code.
XRbp gp vbn vss rppd w=0.5u l=9.4u                   ; 4.9 kohm, corner near 185 MHz, holds c_pull at ss_hot
XRbn gn vbn vss rppd w=0.5u l=9.4u

* drains reach y through the coupling caps, so the DAC current never moves y
XCcp yp dp cap_cmim w=18.4u l=18.4u                  ; 0.51 pF, 95 percent of the drain current reaches y
XCcn yn dn cap_cmim w=18.4u l=18.4u

* drain loads, current sources for the difference and a diode for the common mode
* The loads set most of the drain node, and y sees that node through the drain caps,
* so they are kept small (14 um) and their Vsg is not allowed to set the pair's room.
XLp dp lg vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4    ; 19 uA/um at the top code
XLn dn lg vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4
XRlp dp lg vss rppd w=0.5u l=60u                     ; 31 kohm sense, light against the drain
XRln dn lg vss rppd w=0.5u l=60u

* sense level shift
* Two 5 uA units pull 10 uA through the senses, so the drains sit about 0.15 V above the
* load gates. The loads stay in saturation and the pair keeps its room at 1.08 V.
XLs1 lg ibias vss vss sg13_lv_nmos w=3u l=3.75u      ; the diode's unit, 5 uA each
XLs2 lg ibias vss vss sg13_lv_nmos w=3u l=3.75u

* gate bias replica: vbn = Vgs of a pair slice plus 0.24 V of DAC headroom
XRp1 vbp ibias vss vss sg13_lv_nmos w=3u l=3.75u
XRp2 vbp ibias vss vss sg13_lv_nmos w=3u l=3.75u
XRp3 vbp ibias vss vss sg13_lv_nmos w=3u l=3.75u
XRp4 vbp ibias vss vss sg13_lv_nmos w=3u l=3.75u
XPd vbp vbp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16  ; 0.3 uA/um for a low Vdsat under vbn
* 0.23 V and the replica's higher density split the room at 1.08 V. In the whole filter's
* start-up run XPr keeps 5 mV over Vdsat at ss_hot, the core's smallest margin, because the
* reference raises this branch's current there. With 8 uA units the block bench gives the DAC
* units 5 mV at the top code at ss_hot, and 30 mV under Vdsat with fast passives, where the
* drop is lowest.
XPr vbn vbp vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16
XMr vbn vbn rr vss sg13_lv_nmos w=1.1u l=0.13u      ; 18 uA/um, the pair's density at the top code
XRr rr vss vss rppd w=0.5u l=22u                     ; 11.5 kohm, 0.23 V at 20 uA; with the reference its drop rises at ss_hot, where 12 kohm left XPr 11 mV in triode

* tail DAC, one leg a bit, 8 uA units switched in the drain
* With 6 uA the top code left x near 0.85 on fast transistors at 85 C and 1.32 V. The units'
* 1130 um2 of gate on ibias also pace the local diode's rise at start-up: with 10 um2 units
* the x and y start-up common-mode ripple reached 27 mV at ss_cold, when the gm reference came up.
XU0_0 l0 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u   ; 1.6 diode units at the diode's L, 18 um2; 8.5 uA each at tt, 535 uA at the top code (block bench)
XK0 tail q0 l0 vss sg13_lv_nmos w=1u l=0.13u             ; 1 um a unit, 5 to 8 mV drop
XU1_0 l1 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU1_1 l1 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XK1 tail q1 l1 vss sg13_lv_nmos w=2u l=0.13u
XU2_0 l2 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU2_1 l2 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU2_2 l2 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU2_3 l2 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XK2 tail q2 l2 vss sg13_lv_nmos w=4u l=0.13u
XU3_0 l3 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU3_1 l3 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU3_2 l3 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU3_3 l3 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU3_4 l3 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU3_5 l3 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU3_6 l3 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU3_7 l3 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XK3 tail q3 l3 vss sg13_lv_nmos w=8u l=0.13u
XU4_0 l4 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU4_1 l4 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU4_2 l4 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU4_3 l4 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU4_4 l4 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU4_5 l4 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU4_6 l4 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU4_7 l4 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU4_8 l4 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU4_9 l4 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU4_10 l4 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU4_11 l4 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU4_12 l4 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU4_13 l4 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU4_14 l4 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU4_15 l4 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XK4 tail q4 l4 vss sg13_lv_nmos w=16u l=0.13u
XU5_0 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_1 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_2 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_3 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_4 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_5 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_6 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_7 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_8 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_9 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_10 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_11 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_12 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_13 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_14 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_15 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_16 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_17 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_18 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_19 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_20 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_21 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_22 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_23 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_24 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_25 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_26 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_27 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_28 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_29 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_30 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XU5_31 l5 ibias vss vss sg13_lv_nmos w=4.8u l=3.75u
XK5 tail q5 l5 vss sg13_lv_nmos w=32u l=0.13u
.ends negr
