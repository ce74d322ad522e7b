* Lanvara output buffer, differential NMOS source followers into the mixer ports

.subckt out_buffer vdd vss xp xn outp outn ibias vbuf

* input coupling and gate bias
XCp xp gp cap_cmim w=6u l=6u       ; 54 fF, keeps about 75 % of x at the gate with under 16 fF seen at x
XCn xn gn cap_cmim w=6u l=6u       ; top plate on x, so the bottom plate parasitic stays off the tank
XRp vbuf gp vss rppd w=0.5u l=100u ; 52 kohm, far above the tank and only 40 MHz high pass
XRn vbuf gn vss rppd w=0.5u l=100u ; same

* followers
XMfp vdd gp outp vss sg13_lv_nmos w=12u l=0.13u ng=6 ; 16 uA/um for gm/Id near 10.5 at the shortest L, Cgg held to the x budget
XMfn vdd gn outn vss sg13_lv_nmos w=12u l=0.13u ng=6 ; same

* current sinks, 16 to 1 off the local diode
XMd ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1     ; 2.5 uA/um keeps Vdsat near 0.12 V at ss_cold
XMsp outp ibias vss vss sg13_lv_nmos w=60u l=0.5u ng=15  ; 15 diode fingers for 150 uA, L long enough for the mirror to hold; 160 uA put the power row at its limit
XMsn outn ibias vss vss sg13_lv_nmos w=60u l=0.5u ng=15  ; same

* wiring
XWxp xp vss cparasitic c=2f
XWxn xn vss cparasitic c=2f
XWgp gp vss cparasitic c=1f
XWgn gn vss cparasitic c=1f
XWop outp vss cparasitic c=3f
XWon outn vss cparasitic c=3f
XWib ibias vss cparasitic c=2f
XWvb vbuf vss cparasitic c=2f
.ends out_buffer
