* Lanvara gyrator: differential Wu-Ismail active inductor on x, internal node y
.subckt gyrator vdd vss xp xn yp yn ibias itree vg

* Node capacitance and Gm at band 3, vtune at vdd, code 31, wiring budget loaded, from the
* f0 shift for 10 fF added on x and on y (schematic, scratch AC runs on the design committed as
* c8166d1):
*   tt 2.80 GHz, C1 196 fF, C2 231 fF, Gm 3.74 mS
*   ss_hot 2.42 GHz, C1 205 fF, C2 244 fF, Gm 3.39 mS
*   ff_cold 3.21 GHz, C1 187 fF, C2 231 fF, Gm 4.19 mS
* At ss_hot the reference raises the core current 8 percent, but the loads sit at 0.45 V of Vds
* against 0.62 V at tt while their diode XPd stays at its Vsg, so the pairs' current stays flat
* and Gm falls 9 percent.
*
* Power at tt, 1.2 V, code 63, from the operating point (schematic, the design of this file; the
* extracted core draws 3.52 mW in signoff sim power on 662fb39, because its gm reference gives
* it less current):
*   gyrator pairs and senses          1.62 mA   1.94 mW
*   negr at the top code              0.54 mA   0.64 mW
*   gm_in and negx, x loads' share    0.44 mA   0.52 mW
*   out_buffer                        0.30 mA   0.36 mW
*   bias tree, references             0.20 mA   0.24 mW
*   total                             3.11 mA   3.73 mW
* The pairs' own gm/gds of 12 to 17 sets Q0 near 3 (doc/notes/gyrator-q0-drain-conductance.md).

* pair 1, gates coupled from x, drains on y
XM1p yp g1p s1p vss sg13_lv_nmos w=24u l=0.2u ng=12   ; 17 uA/um, gm near 4.1 mS at 400 uA
XM1n yn g1n s1n vss sg13_lv_nmos w=24u l=0.2u ng=12
XRs1 s1p s1n vss rppd w=16u l=0.5u                    ; about 8 ohm, all but a tie: gm Rs/2 of 0.07 cost 7 percent of Gm and bought no linearity worth it
XT1p s1p tail1 vss vss sg13_lv_nmos w=40u l=0.3u ng=8 ; 10 uA/um; wider tails bring back the common-mode oscillation
XT1n s1n tail1 vss vss sg13_lv_nmos w=40u l=0.3u ng=8
XC1p g1p xp cap_cmim w=17.2u l=17.2u                  ; 450 fF, so the gate and its 6 fF of wiring take 10 percent of Gm; gate node on the top plate
XC1n g1n xn cap_cmim w=17.2u l=17.2u
XB1p g1p vg vss rppd w=0.5u l=77u                     ; 40 kohm, corner near 8 MHz
XB1n g1n vg vss rppd w=0.5u l=77u

* pair 2, gates coupled from y, drains crossed onto x
XM2p xn g2p s2p vss sg13_lv_nmos w=24u l=0.2u ng=12
XM2n xp g2n s2n vss sg13_lv_nmos w=24u l=0.2u ng=12
XRs2 s2p s2n vss rppd w=16u l=0.5u
XT2p s2p tail2 vss vss sg13_lv_nmos w=40u l=0.3u ng=8
XT2n s2n tail2 vss vss sg13_lv_nmos w=40u l=0.3u ng=8
XC2p g2p yp cap_cmim w=17.2u l=17.2u
XC2n g2n yn cap_cmim w=17.2u l=17.2u
XB2p g2p vg vss rppd w=0.5u l=77u
XB2n g2n vg vss rppd w=0.5u l=77u

* common-mode senses, each driving the tails of the pair whose drains it holds
* Five 5 uA sinks pull the tap 0.16 V below the common mode, so x and y sit a tail Vgs plus
* 0.16 V up. With 0.2 V the loads were left 80 mV over Vdsat at ss_hot, too soft to pass the
* reference's extra current to the pairs, and with 0.13 V x and y fell to 0.54 V at ff_cold.
XRsy1 yp tail1 vss rppd w=0.5u l=25u                  ; 13 kohm, a sense pole high enough for small feed-forward caps
XRsy2 yn tail1 vss rppd w=0.5u l=25u
XRsx1 xp tail2 vss rppd w=0.5u l=25u
XRsx2 xn tail2 vss rppd w=0.5u l=25u
* The feed-forward caps keep the tails following the common mode above the sense pole. With
* 40 kohm senses, 8 fF left the common-mode impedance at 168 degrees near 330 MHz (tt), and
* with 20 kohm at 177 degrees near 550 MHz (ff_cold).
XFx1 xp tail2 cap_cmim w=2.6u l=2.6u                  ; 10 fF, 83 degrees at most at ff_cold; each fF costs about 0.3 percent of f0
XFx2 xn tail2 cap_cmim w=2.6u l=2.6u
XFy1 yp tail1 cap_cmim w=2.6u l=2.6u
XFy2 yn tail1 cap_cmim w=2.6u l=2.6u
XSy1 tail1 ibias vss vss sg13_lv_nmos w=3u l=3.75u    ; DAC unit, 5 uA
XSy2 tail1 ibias vss vss sg13_lv_nmos w=3u l=3.75u
XSy3 tail1 ibias vss vss sg13_lv_nmos w=3u l=3.75u
XSy4 tail1 ibias vss vss sg13_lv_nmos w=3u l=3.75u
XSy5 tail1 ibias vss vss sg13_lv_nmos w=3u l=3.75u
XSx1 tail2 ibias vss vss sg13_lv_nmos w=3u l=3.75u
XSx2 tail2 ibias vss vss sg13_lv_nmos w=3u l=3.75u
XSx3 tail2 ibias vss vss sg13_lv_nmos w=3u l=3.75u
XSx4 tail2 ibias vss vss sg13_lv_nmos w=3u l=3.75u
XSx5 tail2 ibias vss vss sg13_lv_nmos w=3u l=3.75u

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

* gate level: a strongly inverted NMOS over a drop, both on the tree's constant 10 uA
* Fed from the reference, whose current rises 20 to 30 percent from -20 to 85 C and 6 to 14
* percent with supply, vg rose 85 to 130 mV at 85 C and 1.32 V and left the pairs a few mV over
* Vdsat (doc/notes/gate-level-hot-high-supply.md). On the tree it rises only 20 to 35 mV, about
* what the tails' own Vdsat gains, so the tails keep 35 to 130 mV on the extracted core and the
* pairs the rest. The tails must keep it: at the edge of saturation their drain conductance
* closes an x-y common-mode loop that reached 180 degrees near 500 MHz at code 0 when hot.
XSg1 vgb itree vss vss sg13_lv_nmos w=3u l=3.75u      ; tree unit, 5 uA
XSg2 vgb itree vss vss sg13_lv_nmos w=3u l=3.75u
XPgd vgb vgb vdd vdd sg13_lv_pmos w=64u l=1.2u ng=8  ; low overdrive, and 77 um2 for matching
XPg vg vgb vdd vdd sg13_lv_pmos w=64u l=1.2u ng=8    ; 10 uA, wide for the lowest Vdsat under vg at ss_hot
XMg vg vg rg vss sg13_lv_nmos w=1.2u l=2u            ; strong inversion, where its Vgs at a fixed current barely moves with temperature
XRg rg vss vss rppd w=0.5u l=35u                      ; 18 kohm, 0.18 V

* gate level start-up
* The core bias line takes 0.2 to 0.5 us to charge its mirror gates, and a vg that follows it
* leaves the tails in triode, where the x-y common-mode loop through the coupling caps
* oscillates. XPs holds vg high until one unit (XNk) outruns the 1 to 3 uA of XPk.
XPk k vss vdd vdd sg13_lv_pmos w=0.5u l=10u           ; weak pull-up, always on
XNk k ibias vss vss sg13_lv_nmos w=3u l=3.75u         ; one unit, in triode once the bias is up
XPk2 k2 k vdd vdd sg13_lv_pmos w=0.5u l=0.5u
XNk2 k2 k vss vss sg13_lv_nmos w=0.5u l=0.5u
* XCk holds k at vdd through the supply ramp, so the switch is on from the start and vg rises
* with vdd. Without it the switch turned on only near 85 ns at ss_hot, and the step of vg rang x
* and y against each other.
XCk k vdd cap_cmim w=4u l=4u                          ; 24 fF against 1 to 3 uA of XPk and one unit of XNk
XPs vg k2 vdd vdd sg13_lv_pmos w=1u l=0.5u            ; 0.5 um by 2 um let y overshoot during the ramp

* PMOS current-source loads
* x carries pair 2, the input pair's 175 uA and negx's 40 uA a side; y carries pair 1.
XPxp xp vbp vdd vdd sg13_lv_pmos w=39u l=0.3u ng=8    ; pair 2's share, 10 uA/um, Vdsat 0.26 V at tt
XPxn xn vbp vdd vdd sg13_lv_pmos w=39u l=0.3u ng=8
XPyp yp vbp vdd vdd sg13_lv_pmos w=39u l=0.3u ng=8
XPyn yn vbp vdd vdd sg13_lv_pmos w=39u l=0.3u ng=8

* x loads for the input pair and negx, from the tree
* gm_in and negx run from the tree, so their share of x comes from it too and the reference
* sets pair 2's current alone.
XTr1 vbt itree vss vss sg13_lv_nmos w=3u l=3.75u      ; tree unit, 5 uA
XTr2 vbt itree vss vss sg13_lv_nmos w=3u l=3.75u
XTr3 vbt itree vss vss sg13_lv_nmos w=3u l=3.75u
XTr4 vbt itree vss vss sg13_lv_nmos w=3u l=3.75u
XPtd vbt vbt vdd vdd sg13_lv_pmos w=2u l=0.3u         ; 20 uA at the loads' density
XPtp xp vbt vdd vdd sg13_lv_pmos w=21.5u l=0.3u ng=4  ; 215 uA, the input pair's 175 and negx's 40
XPtn xn vbt vdd vdd sg13_lv_pmos w=21.5u l=0.3u ng=4

* gate-node wiring budget
* The kit's wire load is not drawn, so LVS ignores it and the extraction replaces it.
XWg1p g1p vss cparasitic c=6f
XWg1n g1n vss cparasitic c=6f
XWg2p g2p vss cparasitic c=6f
XWg2n g2n vss cparasitic c=6f
.ends gyrator
