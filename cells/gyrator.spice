* Lanvara gyrator: differential Wu-Ismail active inductor on x, internal node y
.subckt gyrator vdd vss xp xn yp yn ibias

* pair 1, gates on x, drains on y
XM1p yp xp s1p vss sg13_lv_nmos w=20u l=0.2u ng=10   ; L 0.2 keeps Vgs near 0.59 V at ss_cold, 20 uA/um
XM1n yn xn s1n vss sg13_lv_nmos w=20u l=0.2u ng=10
XRs1 s1p s1n vss rppd w=4u l=1.6u                     ; 121 ohm, gm Rs near 0.5, the least degeneration that still halves the drift of Gm
XT1p s1p tail1 vss vss sg13_lv_nmos w=40u l=0.3u ng=8 ; 10 uA/um; wider tails add drain capacitance that the pair's common mode follows into
XT1n s1n tail1 vss vss sg13_lv_nmos w=40u l=0.3u ng=8

* pair 2, gates on y, drains crossed onto x
XM2p xn yp s2p vss sg13_lv_nmos w=20u l=0.2u ng=10
XM2n xp yn s2n vss sg13_lv_nmos w=20u l=0.2u ng=10
XRs2 s2p s2n vss rppd w=4u l=1.6u
XT2p s2p tail2 vss vss sg13_lv_nmos w=40u l=0.3u ng=8
XT2n s2n tail2 vss vss sg13_lv_nmos w=40u l=0.3u ng=8

* common-mode senses, each driving the tails of the pair whose drains it holds
* The 15 uA sink pulls the tap 0.34 V below the common mode, so the tails sit in moderate inversion.
XRsy1 yp tail1 vss rppd w=0.5u l=88u                  ; 46 kohm, light on the tank
XRsy2 yn tail1 vss rppd w=0.5u l=88u
XRsx1 xp tail2 vss rppd w=0.5u l=88u
XRsx2 xn tail2 vss rppd w=0.5u l=88u
* The feed-forward caps keep the tails following the common mode above the sense pole; without
* them x and y oscillate in common mode near 100 MHz (doc/notes/gyrator-common-mode-oscillation.md).
XFx1 xp tail2 cap_cmim w=5.2u l=5.2u                   ; 40 fF, x has room in C1
XFx2 xn tail2 cap_cmim w=5.2u l=5.2u
XFy1 yp tail1 cap_cmim w=4u l=4u                       ; 24 fF, the least that holds at ff_cold
XFy2 yn tail1 cap_cmim w=4u l=4u
XSy1 tail1 ibias vss vss sg13_lv_nmos w=4u l=2.5u      ; DAC unit, 5 uA
XSy2 tail1 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XSy3 tail1 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XSx1 tail2 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XSx2 tail2 ibias vss vss sg13_lv_nmos w=4u l=2.5u
XSx3 tail2 ibias vss vss sg13_lv_nmos w=4u l=2.5u

* load reference, 4 units of the shared diode into the PMOS diode
XRef1 vbp ibias vss vss sg13_lv_nmos w=4u l=2.5u
XRef2 vbp ibias vss vss sg13_lv_nmos w=4u l=2.5u
XRef3 vbp ibias vss vss sg13_lv_nmos w=4u l=2.5u
XRef4 vbp ibias vss vss sg13_lv_nmos w=4u l=2.5u
XPd vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.2u           ; 20 uA, same density as the loads

* PMOS current-source loads
* x carries pair 2 plus the input pair's 175 uA a side; y carries pair 1. Both add 7.5 uA of sense sink.
XPxp xp vbp vdd vdd sg13_lv_pmos w=61u l=0.2u ng=12    ; L 0.2: longer loads put too much drain capacitance on the tank
XPxn xn vbp vdd vdd sg13_lv_pmos w=61u l=0.2u ng=12
XPyp yp vbp vdd vdd sg13_lv_pmos w=43.5u l=0.2u ng=8
XPyn yn vbp vdd vdd sg13_lv_pmos w=43.5u l=0.2u ng=8
.ends gyrator
