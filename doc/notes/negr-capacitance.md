# negr: less capacitance on y for the same negative conductance

The negr put 63 fF on each y node at the code giving -0.6 mS (tt), 41 fF of it through the drain path and 22 fF through the gate path. A probe-current split of the two paths showed that the large PMOS drain loads (58 um by 0.2 um) were about 20 fF of the drain node, which y sees through the 0.49 pF drain caps. The loads are now 14 um by 0.13 um, and the negr puts 42 fF on each y node at that code (20 fF drain path, 22 fF gate path), about 53 fF per mS of negative conductance against 80 before.

| failure | cause | fix |
|---|---|---|
| with 20 um loads alone the pair kept 23 mV at ss_cold and g_top fell to -1.229 mS at ss_hot | in common mode the load is a diode, so its Vsg sets the drain level | two units (XLs1, XLs2) pull 10 uA through the senses, so the drains sit about 0.15 V above the load gates |
| DAC units 18 mV into triode at the top code at ss_fast_passives (the crossing) | the replica resistor's 0.24 V moves about 10 percent with the passive corner | a denser replica slice (XMr 1.1 um) lifts the tail about 25 mV; XPr keeps 14 mV at ss_hot, down from 40 |
| g_top, the code step and c_pull trade against each other | the code curve is concave, and the gate bias resistor sets both the loss at code 0 and the lead | about 60 sizes were searched; the kept sizes meet the old figures with thin margins (g_top at tt -1.3694 against -1.3685 mS) |

Figures from `make block BLOCK=negr_admittance` before and after, at code 63 unless stated:

| corner | g_top_ms | step_max_ms | c_pull_ff | headroom_mv |
|---|---|---|---|---|
| tt | -1.3685 to -1.3694 | 0.0290 to 0.0289 | -1.95 to -2.67 | 67 to 93 |
| ss_cold | -1.5211 to -1.5402 | 0.0360 to 0.0360 | -0.28 to -0.77 | 65 to 86 |
| ss_hot | -1.3026 to -1.3068 | 0.0289 to 0.0279 | -1.51 to -1.55 | 18 to 42 |
| ff_cold | -1.3944 to -1.3979 | 0.0301 to 0.0290 | -2.51 to -3.80 | 102 to 128 |
| ss_fast_passives | -1.1965 to -1.2039 | 0.0257 to 0.0253 | -3.57 to -3.99 | -18 to +5 |

`make block BLOCK=negr_lf CORNER=ff_cold` at code 63 gave an early drain swing of 19.6 mV against 21.3 before, and nothing late. The level shift adds 10 uA at every code.
