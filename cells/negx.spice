* Lanvara fixed negative conductance on x: cross-coupled pair, drains on x, gates from the opposite x
.subckt negx vss xp xn vg ibias

* pair near the gyrator pairs' density, so the gate level vg leaves its tail about 0.27 V
* The drains sit on x directly. Its 80 uA is fixed, so the x loads carry it and the gyrator's
* bias does not move with any code, and the drain node adds no coupling capacitor to C1.
XMp xp gp tail vss sg13_lv_nmos w=2.6u l=0.2u         ; 40 uA, cancels about 0.6 of the x loss. 2.1 um left the tail units in triode at ss with fast passives
XMn xn gn tail vss sg13_lv_nmos w=2.6u l=0.2u
XCkp gp xn cap_cmim w=6u l=6u                         ; 55 fF against a 3 fF gate
XCkn gn xp cap_cmim w=6u l=6u
XRbp gp vg vss rppd w=0.5u l=77u                      ; 40 kohm, corner near 70 MHz where the gyrator holds x at tens of ohms
XRbn gn vg vss rppd w=0.5u l=77u

* fixed tail, 16 units of the shared diode
XU1 tail ibias vss vss sg13_lv_nmos w=3u l=3.75u
XU2 tail ibias vss vss sg13_lv_nmos w=3u l=3.75u
XU3 tail ibias vss vss sg13_lv_nmos w=3u l=3.75u
XU4 tail ibias vss vss sg13_lv_nmos w=3u l=3.75u
XU5 tail ibias vss vss sg13_lv_nmos w=3u l=3.75u
XU6 tail ibias vss vss sg13_lv_nmos w=3u l=3.75u
XU7 tail ibias vss vss sg13_lv_nmos w=3u l=3.75u
XU8 tail ibias vss vss sg13_lv_nmos w=3u l=3.75u
XU9 tail ibias vss vss sg13_lv_nmos w=3u l=3.75u
XU10 tail ibias vss vss sg13_lv_nmos w=3u l=3.75u
XU11 tail ibias vss vss sg13_lv_nmos w=3u l=3.75u
XU12 tail ibias vss vss sg13_lv_nmos w=3u l=3.75u
XU13 tail ibias vss vss sg13_lv_nmos w=3u l=3.75u
XU14 tail ibias vss vss sg13_lv_nmos w=3u l=3.75u
XU15 tail ibias vss vss sg13_lv_nmos w=3u l=3.75u
XU16 tail ibias vss vss sg13_lv_nmos w=3u l=3.75u

.ends negx
