# gm reference: copy ratios, a latched clamp, a ringing floor and a late start-up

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
| in the whole filter at ss_cold, iout came up about 130 ns after the tree and startup_cm_ripple read 32 mV | the floor's 29 uA first had to charge ngate (360 um2), and pgate (about 480 um2) then fell only as fast as the degenerated XN2 could pull it | a start-up kick: a one-finger copy of pgate against a 0.5 uA tree copy switches a tree-fed sink of 27 to 39 uA onto pgate until iout passes about 0.55 of its tt value |

The block bench then gave iout between 0.825 and 1.14 of its tt value (10.03 uA) at the four locked corners and the four crossings, 0.87 percent sigma over 30 samples at tt (MOS mismatch only, `benches/blocks/gm_ref_mc.sp`, seed 7), at least 110 mV over Vdsat everywhere (134 mV at the required slow corners), and settling within 0.05 to 0.55 us after a 100 ns ramp. The block draws 17.0 to 20.9 uA of its own. A pair device at 40 times iout moves -6.8 and +7.2 percent in gm at ss_hot and ff_cold, against -10 and +11.8 percent for 1/R of rppd. The sigma was 0.74 percent before the kick was added. The kick is off in steady state, and its devices only shift the random draws, so the 30-sample figure moves with the seed (0.87 and 0.98 with seeds 8 and 9, against 0.95 and 0.77 before).

## Start-up in the filter

The kick pulls pgate down as soon as the tree's current arrives, so XP1 and the outputs conduct at once instead of waiting for ngate. It releases as soon as iout passes about 0.55 of its tt value. After that, sense sits at vdd and kick at vss, and the only static current is XNsense's 0.4 to 0.5 uA. The sink then leaks at most 20 nA (`kick_idle_na`, ff_hot_low). At the release, ngate is still low, so iout falls back to 0.55 to 0.8 of its final value and takes the rest over about 300 ns. This is deliberate. The gyrator's y common mode jumps when the loads come on, and the jump is steeper when iout is already at full value. A variant that also kicked ngate brought iout to its full value at once, but the y jump at ss_cold then reached 29 to 35 mV. The release gives a short current spike (13 to 17.4 uA in the filter, for about 10 ns), but the local diode's voltage (iloc) does not overshoot its final value at any of the four corners. The block bench, whose only load is the local diode, shows the spike larger (`overshoot_pct` 99 to 213 percent, against 17 to 50 before), and its diode overshoots by 10 to 52 mV (`diode_overshoot_mv`, against 20 to 38 mV before).

The whole filter's start-up bench (`signoff sim signoff/lanvara.toml startup --corner C --schematic`) gave these figures. The times are from scratch copies of its deck, with iout taken from a 0 V source in series with XPout1 and XPout2.

| corner | tree at 95 percent | iout at half, before / after | iloc at half, before / after | startup_cm_ripple, before / after |
|---|---|---|---|---|
| tt | 233 ns | 322 / 185 ns | 375 / 245 ns | 12.1 / 5.1 mV |
| ss_cold | 224 ns | 355 / 212 ns | 407 / 259 ns | 32.1 / 15.9 mV |
| ss_hot | 268 ns | 374 / 206 ns | 444 / 308 ns | 7.5 / 5.5 mV |
| ff_cold | 207 ns | 288 / 165 ns | 329 / 201 ns | 14.6 / 6.5 mV |

At ss_cold, the remaining 15.9 mV is no longer from this block. It is the x common mode at about 135 ns, when the tree's x loads (vbt in the gyrator) come on, and it read 16.1 mV before the change as well. The y part fell from 32.1 to 14.2 mV.

Not run on the block alone: a stability check of the clamp loops beyond the start-up ramps, and rppd mismatch in the 30 samples. iout rises 4.7 percent from 1.08 to 1.32 V at tt.
