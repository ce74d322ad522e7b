* Lanvara bench fixture: source, mixer load, reference and code pins

* 100 ohm differential source with 50 fF across the pair; emf pins take the bench's drive
* The noise bench passes offset = 16.85 C minus the run's temperature, so the resistors sit
* at 290 K. ngspice takes an instance temp= on a resistor as an offset, so we use dtemp.
.subckt fixture_source emfp emfn inp inn offset=0
Rsp emfp inp r=50 dtemp={offset}
Rsn emfn inn r=50 dtemp={offset}
Cpar inp inn 50f
.ends fixture_source

* one passive-mixer port: I and Q switches held on, each into its 1 pF baseband capacitor
.subckt fixture_mixer vdd vss out
XMi out vdd bbi vss sg13_lv_nmos w=4u l=0.13u
XMq out vdd bbq vss sg13_lv_nmos w=4u l=0.13u
XCi bbi vss cap_cmim w=25.82u l=25.82u
XCq bbq vss cap_cmim w=25.82u l=25.82u
.ends fixture_mixer

* 10 uA reference into iref, with the compliance of a real source
.subckt fixture_reference vdd iref
Iref vdd iref dc 10u
.ends fixture_reference

* code pin through 1 kohm
.subckt fixture_pin level pin
Rpin level pin r=1k
.ends fixture_pin

* whole filter in its fixture, codes as parameters (band is b1 b0; a low pin switches units on)
.subckt fixture_filter vdd emfp emfn outp outn code=0 band=0 vtune=0 offset=0
XS emfp emfn inp inn fixture_source offset={offset}
XR vdd iref fixture_reference
XDUT vdd 0 inp inn outp outn iref q0 q1 q2 q3 q4 q5 b0 b1 vt lanvara
XMp vdd 0 outp fixture_mixer
XMn vdd 0 outn fixture_mixer
Bq0 ql0 0 v = {v(vdd) * (floor(code/1) - 2*floor(code/2))}
Bq1 ql1 0 v = {v(vdd) * (floor(code/2) - 2*floor(code/4))}
Bq2 ql2 0 v = {v(vdd) * (floor(code/4) - 2*floor(code/8))}
Bq3 ql3 0 v = {v(vdd) * (floor(code/8) - 2*floor(code/16))}
Bq4 ql4 0 v = {v(vdd) * (floor(code/16) - 2*floor(code/32))}
Bq5 ql5 0 v = {v(vdd) * (floor(code/32) - 2*floor(code/64))}
Bb0 bl0 0 v = {v(vdd) * (floor(band/1) - 2*floor(band/2))}
Bb1 bl1 0 v = {v(vdd) * (floor(band/2) - 2*floor(band/4))}
Vvt vtl 0 dc {vtune}
Xp0 ql0 q0 fixture_pin
Xp1 ql1 q1 fixture_pin
Xp2 ql2 q2 fixture_pin
Xp3 ql3 q3 fixture_pin
Xp4 ql4 q4 fixture_pin
Xp5 ql5 q5 fixture_pin
Xpb0 bl0 b0 fixture_pin
Xpb1 bl1 b1 fixture_pin
Xpvt vtl vt fixture_pin
.ends fixture_filter
