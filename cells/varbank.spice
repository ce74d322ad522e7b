* MOS varactor bank on the gyrator y node
.subckt varbank vss yp yn b0 b1 vtune

* b0 group, 4 cells per side
XMb0p1 cb0 yp cb0 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ L 0.4 um gives a C ratio near 4, 0.8 um fingers keep the bank small against the fixed C on y
XMb0p2 cb0 yp cb0 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMb0p3 cb0 yp cb0 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMb0p4 cb0 yp cb0 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMb0n1 cb0 yn cb0 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMb0n2 cb0 yn cb0 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMb0n3 cb0 yn cb0 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMb0n4 cb0 yn cb0 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell

* b1 group, 8 cells per side
XMb1p1 cb1 yp cb1 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ twice the b0 group
XMb1p2 cb1 yp cb1 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMb1p3 cb1 yp cb1 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMb1p4 cb1 yp cb1 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMb1p5 cb1 yp cb1 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMb1p6 cb1 yp cb1 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMb1p7 cb1 yp cb1 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMb1p8 cb1 yp cb1 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMb1n1 cb1 yn cb1 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMb1n2 cb1 yn cb1 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMb1n3 cb1 yn cb1 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMb1n4 cb1 yn cb1 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMb1n5 cb1 yn cb1 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMb1n6 cb1 yn cb1 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMb1n7 cb1 yn cb1 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMb1n8 cb1 yn cb1 vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell

* tune group, 6 cells per side
XMtunep1 ctune yp ctune vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ 1.5 b0 units so adjacent bands overlap
XMtunep2 ctune yp ctune vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMtunep3 ctune yp ctune vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMtunep4 ctune yp ctune vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMtunep5 ctune yp ctune vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMtunep6 ctune yp ctune vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMtunen1 ctune yn ctune vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMtunen2 ctune yn ctune vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMtunen3 ctune yn ctune vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMtunen4 ctune yn ctune vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMtunen5 ctune yn ctune vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell
XMtunen6 ctune yn ctune vss sg13_lv_nmos w=1.6u l=0.4u ng=2 rfmode=1 $ same cell

* control feeds
* The yp and yn cells of a group share one control node, which is a differential virtual
* ground. The feed resistor only loads common mode, so it is made large and slow.
XRb0 b0 cb0 vss rppd w=0.5u l=77u $ about 40 kohm, little loss from mismatch
XRb1 b1 cb1 vss rppd w=0.5u l=77u $ as XRb0
XRtune vtune ctune vss rppd w=0.5u l=77u $ as XRb0

.ends varbank
