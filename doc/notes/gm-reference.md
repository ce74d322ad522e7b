# gm reference: copy ratios, a latched clamp and a ringing floor

The gm reference (cells/gm_ref.spice) holds the core's current where a diode's gm matches eight degenerated copies of itself, with a ceiling and a floor set against the tree's current. Its first cuts failed in these ways, each found with `make block BLOCK=gm_ref` at the locked corners and the crossings.

| failure | cause | fix |
|---|---|---|
| PMOS copies off by 20 percent (a 12 um copy of a 24 um device gave 0.60, not 0.50) | the kit's PMOS carries more current per um in narrow fingers | every copy of pgate is built from the same 4 um finger, and ratios are set by finger count |
| a latched state drawing 18 uA at tt with both clamps on | the floor sensed the NMOS diode's current while the ceiling sensed the PMOS side | both clamps compare copies of pgate |
| the NMOS injection devices leaked while idle | the long NMOS has a Vth near 0.2 V and its idle node had to sit high for headroom | a source follower into pgate for the ceiling, a PMOS into the NMOS diode node for the floor |
| the floor's threshold moved about 10 percent over the corners | tree copies 15 to 18 um long scale differently from the 3.75 um unit | the unit's width at 8 um length, with the ratio set by PMOS fingers |
| the floor rang, settling in 1.4 to 1.5 us at the cold corners | an integrating comparator | a proportional, ten-times current copy; the cold corners then settle at 0.82 to 0.89 of the tt current, not at the threshold |
| slow or overshooting start-up | large floor gates released slowly, and a 5 um PMOS mirror was slow | small floor gates, 3.33 um PMOS, eight copies to win the matching back |
| comparator devices near triode while idle | the compare nodes floated toward the rails | the XPidle diode and a tree-fed level |

The block bench then gave iout between 0.825 and 1.14 of its tt value (10.03 uA) at the four locked corners and the four crossings, 0.74 percent sigma over 30 samples at tt (MOS mismatch only, `benches/blocks/gm_ref_mc.sp`), at least 111 mV over Vdsat everywhere (134 mV at the required slow corners), and settling within 0.35 to 0.74 us after a 100 ns ramp. A pair device at 40 times iout moves -6.8 and +7.2 percent in gm at ss_hot and ff_cold, against -10 and +11.8 percent for 1/R of rppd.

Not run on the block alone: a stability check of the clamp loops beyond the start-up ramps, and rppd mismatch in the 30 samples. iout rises 4.7 percent from 1.08 to 1.32 V at tt.
