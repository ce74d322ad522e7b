* Lanvara negative resistance: small cross-coupled pair AC-coupled to y, binary tail DAC
.subckt negr vdd vss yp yn q0 q1 q2 q3 q4 q5 ibias

* local diode shared with the gyrator's mirrors, 10 uA in
XD1 ibias ibias vss vss sg13_lv_nmos w=4u l=2.5u   ; DAC unit, W L = 10 um2 for 5 uA matching
XD2 ibias ibias vss vss sg13_lv_nmos w=4u l=2.5u

* cross-coupled pair, gates fed from the opposite y
* Below the band the gyrator holds y at tens of ohms, so this loop cannot close there.
XMp dp gp tail vss sg13_lv_nmos w=12u l=0.13u ng=4     ; 1.6 um2, 13 uA/um at the top code for gm near 1.6 mS
XMn dn gn tail vss sg13_lv_nmos w=12u l=0.13u ng=4
XCkp gp yn cap_cmim w=8.2u l=8.2u                    ; 100 fF against the 10 fF gate
XCkn gn yp cap_cmim w=8.2u l=8.2u
XRbp gp vbn vss rppd w=0.5u l=58u                    ; 30 kohm, gate corner near 48 MHz, under f0/10
XRbn gn vbn vss rppd w=0.5u l=58u

* drains reach y through the coupling caps, so the DAC current never moves y
XCcp yp dp cap_cmim w=18u l=18u                      ; 0.49 pF, 130 ohm at f0 against a few kohm at the drain
XCcn yn dn cap_cmim w=18u l=18u

* drain loads, current sources for the difference and a diode for the common mode
XLp dp lg vdd vdd sg13_lv_pmos w=20u l=0.2u ng=4      ; wide enough to keep the drain up at the top code
XLn dn lg vdd vdd sg13_lv_pmos w=20u l=0.2u ng=4
XRlp dp lg vss rppd w=0.5u l=38u                     ; 20 kohm sense, light against the drain
XRln dn lg vss rppd w=0.5u l=38u

* gate bias replica: vbn = Vgs of a pair slice plus 0.28 V of DAC headroom
XRp1 vbp ibias vss vss sg13_lv_nmos w=4u l=2.5u
XRp2 vbp ibias vss vss sg13_lv_nmos w=4u l=2.5u
XRp3 vbp ibias vss vss sg13_lv_nmos w=4u l=2.5u
XRp4 vbp ibias vss vss sg13_lv_nmos w=4u l=2.5u
XPd vbp vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4                    ; 1.25 uA/um, so the copy below keeps out of triode with vbn 0.2 V under vdd
XPr vbn vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XMr vbn vbn rr vss sg13_lv_nmos w=1u l=0.13u       ; 20 uA/um, a little above the pair's density at the top code
XRr rr vss vss rppd w=0.5u l=27u                     ; 14 kohm, 0.28 V at 20 uA

* tail DAC, one leg a bit, 5 uA units switched in the drain
XU0a l0 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XK0 tail q0 l0 vss sg13_lv_nmos w=1u l=0.13u
XU1a l1 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU1b l1 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XK1 tail q1 l1 vss sg13_lv_nmos w=2u l=0.13u
XU2a l2 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU2b l2 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU2c l2 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU2d l2 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XK2 tail q2 l2 vss sg13_lv_nmos w=4u l=0.13u
XU3_0 l3 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU3_1 l3 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU3_2 l3 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU3_3 l3 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU3_4 l3 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU3_5 l3 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU3_6 l3 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU3_7 l3 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XK3 tail q3 l3 vss sg13_lv_nmos w=8u l=0.13u
XU4_0 l4 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU4_1 l4 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU4_2 l4 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU4_3 l4 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU4_4 l4 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU4_5 l4 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU4_6 l4 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU4_7 l4 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU4_8 l4 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU4_9 l4 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU4_10 l4 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU4_11 l4 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU4_12 l4 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU4_13 l4 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU4_14 l4 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU4_15 l4 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XK4 tail q4 l4 vss sg13_lv_nmos w=16u l=0.13u
XU5_0 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_1 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_2 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_3 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_4 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_5 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_6 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_7 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_8 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_9 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_10 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_11 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_12 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_13 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_14 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_15 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_16 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_17 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_18 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_19 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_20 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_21 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_22 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_23 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_24 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_25 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_26 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_27 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_28 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_29 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_30 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XU5_31 l5 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XK5 tail q5 l5 vss sg13_lv_nmos w=32u l=0.13u
.ends negr
