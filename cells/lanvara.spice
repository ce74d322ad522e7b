* Lanvara top level
.subckt lanvara vdd vss inp inn outp outn iref q0 q1 q2 q3 q4 q5 b0 b1 vtune

XB vdd vss iref ibias_gm ibias_core ibias_buf vcm vbuf bias_tree
XI vdd vss inp inn xp xn ibias_gm vcm gm_in
XC vdd vss xp xn q0 q1 q2 q3 q4 q5 b0 b1 vtune ibias_core lanvara_core
XO vdd vss xp xn outp outn ibias_buf vbuf out_buffer

* estimated wire loads between blocks
XWxp xp vss cparasitic c=6f
XWxn xn vss cparasitic c=6f
XWig ibias_gm vss cparasitic c=5f
XWic ibias_core vss cparasitic c=5f
XWib ibias_buf vss cparasitic c=5f
XWvc vcm vss cparasitic c=5f
XWvb vbuf vss cparasitic c=5f
XWb0 b0 vss cparasitic c=10f
XWb1 b1 vss cparasitic c=10f
XWvt vtune vss cparasitic c=10f
.ends lanvara
