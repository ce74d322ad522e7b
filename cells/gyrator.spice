* Lanvara gyrator: differential Wu-Ismail active inductor on x, internal node y
.subckt gyrator vdd vss xp xn yp yn ibias vg

* Loss per node at tt, band 3, vtune at vdd, code 0, in 1/Q units (G / omega C at 2.64 GHz,
* C1 180 fF, C2 244 fF), from the operating point:
*   x: pair 2 output 0.087, input pair 0.041, load 0.039, sense 0.008, pair 1 gate bias 0.007,
*      negx gate bias 0.008, buffer bias 0.005, negx -0.114; sum 0.081
*   y: pair 1 output 0.063, negr at code 0 0.043, load 0.019, varactors 0.009, sense 0.006,
*      pair 2 gate bias 0.005; sum 0.145
* The sum, 0.23, is below the measured 1/Q0 of 0.26; the rest is the phase of the pairs and
* couplings. The pairs' own gm/gds of 13 to 16 sets the floor, and longer L does not raise it
* in these models (doc/notes/gyrator-q0-drain-conductance.md).

* pair 1, gates coupled from x, drains on y
XM1p yp g1p s1p vss sg13_lv_nmos w=24u l=0.2u ng=12   ; 17 uA/um, gm near 4.1 mS at 400 uA
XM1n yn g1n s1n vss sg13_lv_nmos w=24u l=0.2u ng=12
XRs1 s1p s1n vss rppd w=8u l=0.8u                     ; about 30 ohm, gm Rs/2 near 0.07, Gm traded for the top of band at ss_hot
XT1p s1p tail1 vss vss sg13_lv_nmos w=40u l=0.3u ng=8 ; 10 uA/um; wider tails bring back the common-mode oscillation
XT1n s1n tail1 vss vss sg13_lv_nmos w=40u l=0.3u ng=8
XC1p xp g1p cap_cmim w=14u l=14u                      ; 300 fF, 14 times the gate
XC1n xn g1n cap_cmim w=14u l=14u
XB1p g1p vg vss rppd w=0.5u l=77u                     ; 40 kohm, corner 13 MHz
XB1n g1n vg vss rppd w=0.5u l=77u

* pair 2, gates coupled from y, drains crossed onto x
XM2p xn g2p s2p vss sg13_lv_nmos w=24u l=0.2u ng=12
XM2n xp g2n s2n vss sg13_lv_nmos w=24u l=0.2u ng=12
XRs2 s2p s2n vss rppd w=8u l=0.8u
XT2p s2p tail2 vss vss sg13_lv_nmos w=40u l=0.3u ng=8
XT2n s2n tail2 vss vss sg13_lv_nmos w=40u l=0.3u ng=8
XC2p yp g2p cap_cmim w=14u l=14u
XC2n yn g2n cap_cmim w=14u l=14u
XB2p g2p vg vss rppd w=0.5u l=77u
XB2n g2n vg vss rppd w=0.5u l=77u

* common-mode senses, each driving the tails of the pair whose drains it holds
* Two 5 uA sinks pull the tap 0.2 V below the common mode, so x and y sit a tail Vgs plus
* 0.2 V up (0.61 to 0.75 V over the corners) and the loads keep 0.1 V of margin at ss_cold.
XRsy1 yp tail1 vss rppd w=0.5u l=77u                  ; 40 kohm, light on the tank
XRsy2 yn tail1 vss rppd w=0.5u l=77u
XRsx1 xp tail2 vss rppd w=0.5u l=77u
XRsx2 xn tail2 vss rppd w=0.5u l=77u
* The feed-forward caps keep the tails following the common mode above the sense pole. At
* 10 fF the common-mode impedance of x and y turns past 90 degrees near 400 MHz.
XFx1 xp tail2 cap_cmim w=3.7u l=3.7u                  ; 20 fF
XFx2 xn tail2 cap_cmim w=3.7u l=3.7u
XFy1 yp tail1 cap_cmim w=3.7u l=3.7u
XFy2 yn tail1 cap_cmim w=3.7u l=3.7u
XSy1 tail1 ibias vss vss sg13_lv_nmos w=3u l=3.75u    ; DAC unit, 5 uA
XSy2 tail1 ibias vss vss sg13_lv_nmos w=3u l=3.75u
XSx1 tail2 ibias vss vss sg13_lv_nmos w=3u l=3.75u
XSx2 tail2 ibias vss vss sg13_lv_nmos w=3u l=3.75u

* load reference, 8 units of the shared diode
XRef1 vbp ibias vss vss sg13_lv_nmos w=3u l=3.75u
XRef2 vbp ibias vss vss sg13_lv_nmos w=3u l=3.75u
XRef3 vbp ibias vss vss sg13_lv_nmos w=3u l=3.75u
XRef4 vbp ibias vss vss sg13_lv_nmos w=3u l=3.75u
XRef5 vbp ibias vss vss sg13_lv_nmos w=3u l=3.75u
XRef6 vbp ibias vss vss sg13_lv_nmos w=3u l=3.75u
XRef7 vbp ibias vss vss sg13_lv_nmos w=3u l=3.75u
XRef8 vbp ibias vss vss sg13_lv_nmos w=3u l=3.75u
XPd vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.3u          ; 40 uA at the loads' density, 4 times the first cut's area for matching

* gate level: a pair slice over 0.3 V, so the tails keep 0.26 to 0.31 V
* XPg runs from its own low-density diode, because as a mirror of XPd it sat in triode under vg
* at 1.08 V. Every device here is long, since vg sets all the tails at once and its error was
* the largest term of the Q spread.
XSg1 vgb ibias vss vss sg13_lv_nmos w=3u l=3.75u      ; DAC unit, 5 uA
XSg2 vgb ibias vss vss sg13_lv_nmos w=3u l=3.75u
XPgd vgb vgb vdd vdd sg13_lv_pmos w=32u l=1.2u ng=4  ; low overdrive, and 38 um2 for matching
XPg vg vgb vdd vdd sg13_lv_pmos w=32u l=1.2u ng=4    ; 10 uA
XMg vg vg rg vss sg13_lv_nmos w=1.5u l=1.5u          ; pair slice, long for matching
XRg rg vss vss rppd w=0.5u l=57u                      ; 30 kohm, the long slice sits about 0.05 V under a 0.2 um one

* gate level start-up
* The core bias line takes 0.2 to 0.5 us to charge its mirror gates, and a vg that follows it
* leaves the tails in triode, where the x-y common-mode loop through the coupling caps
* oscillates. XPs holds vg high until one unit (XNk) outruns the 1 to 3 uA of XPk.
XPk k vss vdd vdd sg13_lv_pmos w=0.5u l=10u           ; weak pull-up, always on
XNk k ibias vss vss sg13_lv_nmos w=3u l=3.75u         ; one unit, in triode once the bias is up
XPk2 k2 k vdd vdd sg13_lv_pmos w=0.5u l=0.5u
XNk2 k2 k vss vss sg13_lv_nmos w=0.5u l=0.5u
XPs vg k2 vdd vdd sg13_lv_pmos w=1u l=0.5u            ; 0.5 um by 2 um let y overshoot during the ramp

* PMOS current-source loads
* x carries pair 2, the input pair's 160 uA and negx's 40 uA a side; y carries pair 1.
XPxp xp vbp vdd vdd sg13_lv_pmos w=60u l=0.3u ng=12   ; 10 uA/um, Vdsat 0.26 V at tt
XPxn xn vbp vdd vdd sg13_lv_pmos w=60u l=0.3u ng=12
XPyp yp vbp vdd vdd sg13_lv_pmos w=39u l=0.3u ng=8
XPyn yn vbp vdd vdd sg13_lv_pmos w=39u l=0.3u ng=8
.ends gyrator
