Design review
=============

The plan was reviewed before design by reviewers who had no part in it (R1 to R11), and a
second reading of the plan added C1 to C5. The revision with AC-coupled gyrator gates was
reviewed in the same way (S1 to S5), the first cut's own review gave F1 to F6, and the fixed
negative conductance on x (negx) was reviewed before it was sized (N1 to N6). The gate level's
start-up switch, added to fix F1, was reviewed after its first sizing by a reviewer who read
only the specification, the plan and the netlists (G1 to G15). L1 to L5 come from the first
extraction of the drawn core and were found by reading its netlist and the extracted runs,
not by a reviewer. H1 to H11 come from a reading of the corners-and-mismatch revision and the
drawn core, and T1 to T5 from one fresh reviewer of the plan's third revision, which answers
H1 and H2. V1 records the gate level that rose at 85 C and 1.32 V, and V2 to V6 come from one
fresh reviewer of its first fix, who read only the specification, the plan and the netlists.
D1 comes from reading the kit's MOS model against the merged extracted netlist.
K1 comes from measuring LU.b on each part of the drawn core's N+Activ.
Runs named "scratch" below were
made on copies of the decks and cells and are not part of CI.
Each row gives the failing case, its severity, the fix or the reason for none, and the test
or run that covers it. "signoff" means a bench of
``signoff/lanvara.toml``; the figures themselves are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With PMOS loads that are diodes for the common mode, the gyrator stack needs about
       1.4 V at ss_cold and the tails fall into triode.
     - serious
     - PMOS current-source loads. Each of x and y is held near 0.8 V from below by its own
       tapped resistive sense driving the tails of the pair whose drains sit on it, through a
       0.34 V level shift made by a 15 uA sink in the sense resistors.
     - signoff startup (headroom_mv, xcm_v, ycm_v at every corner). The margin at ss_cold is
       below the 100 mV budget, see the README.
   * - R2
     - With y at 0.45 to 0.5 V an on varactor never inverts at ss_cold.
     - serious
     - y sits near 0.8 V (R1). A unit C-V at every corner was run before the bank was sized.
     - ``make block BLOCK=varactor_cv`` and ``BLOCK=varbank`` at all four corners
       (doc/notes/varactor-unit-cv.md); signoff tune.
   * - R3
     - The tuning range at typical does not cover the corner spread of f0.
     - serious
     - Degenerated gyrator pairs, fixed y capacitance counted from real sizes, ss_hot and
       ff_cold run first. Not closed: the first cut covers 2.44 GHz at typical only.
     - signoff tune (f0_low, f0_high, reach_2402, reach_2480 at every corner).
   * - R4
     - A capacitively cross-coupled pair whose gates hang on the other drain is an RC astable
       below the band once y drops out of its loop.
     - serious
     - Each negr gate is coupled from the opposite y node, not from the other drain. Below
       the band y is held at tens of ohms by the gyrator, so the low-frequency loop cannot
       close. The gate corner is 48 MHz, under f0/10.
     - signoff stab (top code, 300 ns) and stab_decaying (C1).
   * - R5
     - A large negr pair pulls f0 with the Q code.
     - serious
     - Small 1.6 um2 pair off the RF node's capacitance budget. The negr block's own
       capacitance at y moves by about 1 fF over the codes. The pull that remains comes from
       the loss left at y at the lowest code, see doc/notes/f0-pull-low-q0.md.
     - signoff qtune (f0_pull at every corner).
   * - R6
     - Compression from the gyrator's own detuning at -46 dBm.
     - serious
     - Degenerated pairs, gm Rs about 0.5. The degeneration was later cut to an 8 ohm tie to win
       Gm for the band, and the model built since puts P1dB at -47.4 dBm at tt, -49.1 at ss_cold
       and -47.2 at ff_cold (CI run on cb9cc83), with the transistors 0.1 to 0.7 dB short at tt
       and ff_cold (doc/notes/p1db-compression.md).
     - signoff model (p1db), on signoff/pending.
   * - R7
     - Noise figure at ss_hot above 20 dB.
     - serious
     - gm_in sized at ss_hot (about 1.9 mS per device there), PMOS loads at the shortest
       length that keeps the headroom.
     - signoff noise (nf at every corner).
   * - R8
     - The Q spread formula left out Q0's dependence on the loss.
     - serious
     - DAC legs of W L = 10 um2, L = 2.5 um, and the gyrator's load reference mirror the same
       local diode (C4).
     - signoff mc_q20 and mc_q40 (30 samples).
   * - R9
     - The top code is an oscillator by design, so start-up at it either never starts or
       takes microseconds of RF transient.
     - serious
     - Start-up runs at the held typical Q = 20 code; the top code is judged by stab.
     - signoff startup and stab.
   * - R10
     - AC magnitude cannot tell x above 1 from a stable peak, and vtune set before the Q code
       leaves the setting off 2.44 GHz.
     - lesser
     - A code whose fitted pole pair has negative damping is unstable; the code search and
       the vtune retune repeat until the code stays put.
     - tests/test_trim.py (synthetic response with negative damping), signoff qtune, held.
   * - R11
     - Q = 20 under 2 mW conflicts with the noise and compression sizing.
     - lesser
     - None in the first cut; power.p_q20_mw is printed against the claim.
     - signoff power.
   * - C1
     - At the top code the filter oscillates at RF, which saturates the negr pair and can
       hide a relaxation oscillation that starts at a lower code.
     - serious
     - The step is also applied at the highest typical code whose ringing decays
       (best_code), for 1 us, and the swing after 200 ns is held to the stability limit.
     - signoff stab_decaying.
   * - C2
     - One sense for both x and y fixes only their average, so a latched state with x at vdd
       passes start-up.
     - serious
     - Separate senses for x and y, each driving the tails of the pair whose drains it holds.
       Start-up fails unless both common modes end between 0.55 and 0.85 V with positive
       headroom.
     - signoff startup (startup_x_common_mode, startup_y_common_mode, startup_headroom).
   * - C3
     - The mismatch rows can pass at a stale held code.
     - serious
     - The held codes are generated by ``make held-codes`` and checked without mismatch at
       typical: f0 within 5 MHz of 2.44 GHz, the Q = 20 code within half a code step, the
       Q = 40 code the lowest that reaches 40. The first held codes failed this check, see
       doc/notes/trim-retune-moves-q.md.
     - signoff held.
   * - C4
     - The gyrator tails cannot take both the sense and the DAC diode.
     - serious
     - Only the senses drive the tails. The PMOS load current comes from the DAC's local
       diode through a four-unit mirror, so the load current and the DAC track. The spread
       has not been recomputed with that mirror's mismatch. The error budget (lanvara/budget.py)
       carries the 30 samples' spread at tt.
     - signoff mc_q20; ``make budget``.
   * - C5
     - Printing only the extremes of the tuning range hides a gap at 2.402 or 2.480 GHz.
     - serious
     - tune also trims to 2.402 and 2.480 GHz at the Q = 20 code and prints how far it lands.
     - signoff tune (reach_2402, reach_2480 at every corner).
   * - S1
     - The planned Gm puts the top of the range near 2.5 GHz, not the 3.1 GHz the corner
       spread needs.
     - serious
     - Light degeneration (gm Rs/2 near 0.07) and AC-coupled gates that free the pairs' Vds;
       the top of band 3 is 2.62 GHz at tt. Not closed at ss_hot, where the top stays near
       2.17 GHz (doc/notes/gyrator-corner-spread.md).
     - signoff tune (f0_high, reach_2402, reach_2480 at every corner).
   * - S2
     - Degeneration gives no spread credit, because rppd moves with the MOS corner.
     - serious
     - None taken. The band plan was set from measured tune runs at ss_hot and ff_cold.
     - signoff tune at every corner; ``make crossings``.
   * - S3
     - A 0.25 V tail share forces wide tails that bring back the common-mode oscillation.
     - serious
     - Tails keep the first cut's 40 um at 10 uA/um and sit at 0.23 to 0.27 V from the gate
       level replica; x and y sit a tail Vgs plus 0.2 V up. 20 fF feed-forward caps on each
       sense; at 10 fF the common-mode phase passes 90 degrees near 400 MHz.
     - ``make block BLOCK=core_cm`` at every corner; signoff startup (startup_headroom,
       startup_cm_ripple).
   * - S4
     - Gate bias resistors at an f0/50 corner eat the Q0 budget.
     - serious
     - 40 kohm gate bias resistors (corner near 13 MHz) and a per-node loss budget in the
       gyrator's comments. Q0 is 3.2 to 3.8, held by the pairs' own gm/gds, not 5 to 7
       (doc/notes/gyrator-q0-drain-conductance.md).
     - signoff qtune (q_low), mc_q20, mc_q40; ``make spread``.
   * - S5
     - f0 pull is dominated by the gyrator's Gx Gy term.
     - serious
     - The x loss is cancelled by a fixed negative conductance on x (negx, N1 to N6), and the
       negr's gate-coupling lead makes its own capacitance fall with the code
       (doc/notes/f0-pull-low-q0.md).
     - signoff qtune (f0_pull at every corner); ``make block BLOCK=negr_admittance``.
   * - F1
     - x and y common modes swing rail to rail at about 100 MHz during the supply ramp.
     - serious
     - The gate level vg lagged the core's slow bias line, so the tails sat in triode and the
       pairs passed the common mode of their AC-coupled gates at full gm, closing a positive
       x-to-y-to-x common-mode loop. A start-up switch in the gyrator holds vg up until one
       mirror unit carries about a third of its current (G1 to G6 below review it). The
       project's row startup_cm_ripple (the common modes' ripple about their 20 ns running
       mean after the ramp, at most 20 mV) measures it. The margin is smallest at ss_cold,
       where the row reads the bend of the common modes as the loads come up, not a ringing
       (doc/notes/gyrator-common-mode-oscillation.md).
     - signoff startup (startup_cm_ripple at every corner); ``make block BLOCK=core_cm``.
   * - F2
     - The typical Q = 20 code gives Q near 67 at ff_cold, close to oscillation.
     - lesser
     - None needed for the rows, which name their held codes. The start-up and stability
       runs at ff_cold show the held setting there.
     - signoff startup and stab_decaying at ff_cold.
   * - F3
     - The start-up deck saved every node and ran past its 30 minutes at ff_cold.
     - serious
     - The deck saves only the vectors it reads. The slowness came from the varactors' NQS
       charges, which held every step near 20 ps; chgtol 1e-12 removes it
       (doc/notes/startup-run-time.md), and the whole sign-off runs in about 15 minutes.
     - The CI run time.
   * - F4
     - The bench fixture was written twice.
     - lesser
     - The command benches use fixture_filter from benches/fixture.spice with alterparam and
       reset, and lanvara/spice.py reads supply and temperature from benches/corners.
     - signoff held (compares the trim path's codes with the decks' fixture at tt).
   * - F5
     - qtune did not retune vtune when its Q = 40 code stepped down.
     - lesser
     - vtune is retuned at each lower code, and the pull is taken at the final setting.
     - signoff qtune (bench.log names f0 at the final code).
   * - F6
     - The Q spread came from the current references.
     - serious
     - Bias tree and core diode sized for matching (0.2 and 0.3 percent a copy), a load
       reference diode four times larger. The one-group-at-a-time rerun is ``make spread``.
     - signoff mc_q20 (q20_spread), mc_q40; ``make spread`` (doc/spread.md).
   * - N1
     - negx as first drawn (AC-coupled drains) adds 20 to 22 fF on x and costs 7 percent of
       the top of the range, so tt no longer reaches 2.480 GHz.
     - serious
     - negx's drains sit on x directly with its fixed 80 uA carried by the x loads, so no
       coupling capacitor or drain node loads x; by its device sizes about 6 fF remain (not
       measured alone). The top of band 3 at tt is 2.62 GHz.
     - signoff tune at tt (f0_high, reach_2480).
   * - N2
     - negx's pair and wide PMOS loads add 0.4 dB of noise figure at ss_hot.
     - lesser
     - No PMOS loads of its own; the x loads grow by 7 percent.
     - signoff noise at every corner.
   * - N3
     - With the loss cut by negx a 5 uA code step moves x by about 0.026.
     - lesser
     - Not fixed: the DAC unit is 8 uA so that ff at 85 C and 1.32 V reaches Q = 40. At tt one
       code moves x by 0.015 near Q = 20 (held search on the extracted core), and the held-code
       check holds the Q = 20 code within half a step.
     - signoff held (held_q20_step); qtune.
   * - N4
     - Cutting the DAC from ff_cold leaves ss_hot short of x = 1.15.
     - lesser
     - The DAC keeps 63 units of 8 uA (535 uA at tt); power is held at tt by the power row.
     - signoff power, qtune (q_best at ss_hot).
   * - N5
     - negx's tail has little headroom on the negr's replica level.
     - lesser
     - negx runs near the gyrator pairs' density and takes the gyrator's gate level, so its
       tail sits near the gyrator tails' 0.26 to 0.31 V.
     - signoff startup (startup_headroom).
   * - N6
     - A raised Q0 buys no q20_spread margin by itself, because the loss term is unchanged.
     - lesser
     - The spread is held by matching the references (F6), not by Q0.
     - signoff mc_q20; ``make spread``.
   * - G1
     - The start-up switch lets go at 20 to 60 percent of the final bias, and the tails stay
       below Vdsat until about 70 percent, so the common-mode loop could ring after release.
     - serious
     - No change. The start-up runs show no ringing after the switch opens (ripple 3.9 to 19.4
       mV at the four corners, 3.0 to 6.4 mV at the four crossings, read from the waveforms
       too). The trip point still moves with the pull-up's 1 to 3 uA.
     - signoff startup (startup_cm_ripple at every corner); scratch start-up runs at the
       crossings.
   * - G2
     - On a slow supply ramp the detector never acts, and at 0.75 to 1.0 V the tails run out
       of room with no bias lag.
     - serious
     - No change needed. Scratch start-up runs with a 20 us ramp at tt, ss_hot and ff_cold
       show no common-mode ripple above 1 mV anywhere on the ramp.
     - Scratch slow-ramp runs, not in CI.
   * - G3
     - A supply dip can bring the bias back through G1's window without the switch.
     - lesser
     - No change needed. Scratch runs with a 1 us dip to 0.85 V (20 ns edges) at tt, ss_hot
       and ff_cold settle without ringing; the largest ripple, 21 mV, is at the supply edges.
     - Scratch dip runs, not in CI.
   * - G4
     - The turn-off margin is about 2 to 1 (pull-up 1 to 3 uA against a 5 uA unit).
     - lesser
     - Accepted. The operating points show the pull-up at 1.3 uA (ss_cold), 1.7 uA (tt) and
       2.6 uA (ff_cold), under 1 uA at ss_hot, with k at 20 to 50 mV.
     - signoff startup (operating.txt of each corner).
   * - G5
     - XPs leaks into vg at ff and 85 C.
     - lesser
     - Accepted without a run. vg's source impedance is about 30 kohm, so 30 nA moves it 1 mV.
     - Not run.
   * - G6
     - Without hysteresis the trip could chatter while the bias line creeps.
     - lesser
     - No hysteresis added. Every start-up and dip waveform read shows a single k2 edge.
     - signoff startup; scratch dip runs.
   * - G7
     - A common-mode oscillation, once started, might persist after the bias settles.
     - lesser
     - Common-mode kicks at the final bias decay within 50 ns (scratch runs of the earlier
       attempts), and a 200 uA boost of the core's bias line for the first 150 ns, which left
       the previous core latched near vdd, now recovers by about 0.6 us (scratch run at tt).
     - Scratch kick and boost runs, not in CI.
   * - G8
     - Mismatch of the gate level replica moves every tail at once, about 18 mV sigma by hand,
       against 26 mV of room for negx's tail units at ss with fast passives.
     - lesser
     - The first sizing raised q20_spread to 0.105. XPg, its diode and the slice were made
       long (38, 38 and 2.25 um2), which gives 0.060. At the slow corners the same bench gives
       0.049 at ss_hot, and at ss_cold the held code oscillates in every sample, a drift of x
       with temperature rather than mismatch (doc/spread.md, pending q_temperature_drift).
     - signoff mc_q20 (q20_spread); ``signoff sim ... mc_q20`` at ss_hot and ss_cold.
   * - G9
     - XPg's own room at ss_cold and vg's supply sensitivity.
     - lesser
     - XPg keeps 64 mV at ss_cold and 14 mV at ss_hot (doc/notes/startup-headroom.md).
     - signoff startup (startup_headroom at every corner).
   * - G10
     - vg has no decoupling and no wire load.
     - lesser
     - A 3 fF wire load was added. A 1 pF decoupling cap was tried and dropped, because the
       switch then charges vg too slowly during the ramp and the ripple rose to 163 mV
       (ss_cold) and 185 mV (ss_hot) in scratch start-up runs.
     - signoff startup; ``make block BLOCK=core_cm`` at every corner (largest phase 81.2 degrees).
   * - G11
     - Noise and RF coupling from the new nodes.
     - lesser
     - None needed. k and k2 are static once the bias is up, and vg is common mode.
     - signoff noise at every corner.
   * - G12
     - The detector's pull-down sits in triode by design.
     - lesser
     - Accepted, and left out of the headroom row (lanvara/post.py, tests/test_post.py).
     - tests/test_post.py.
   * - G13
     - Several replica and unit devices keep 14 to 46 mV over Vdsat at 1.08 V, under the plan's
       100 mV a device and 150 mV a tail.
     - lesser
     - Recorded as a deviation. The binding check is startup_headroom above zero at every
       corner. Mismatch at the slow corners was run only for Q (doc/spread.md), not for headroom.
     - signoff startup (startup_headroom).
   * - G14
     - Area and current of the new devices.
     - lesser
     - Accepted. About 100 um2, and 1 to 3 uA in the detector. The gate level's legs keep
       their 60 uA.
     - signoff power.
   * - G15
     - Stale comments in negx and the gyrator's start-up block.
     - lesser
     - Reworded.
     - Reading only.
   * - L1
     - The drawn core carries 51 to 93 fF of wiring on each of x and y and 24 to 29 fF on each
       gyrator gate node, against 8 to 13 fF planned on x and y and none on the gates. At the
       held codes f0 falls 795 MHz at tt and Q falls from 20 to about 10.
     - serious
     - Not fixed. The lanes were cut to their joints (kept) and a wider lane and track pitch
       was tried and reverted (doc/notes/extraction-parasitics.md). A compact gyrator with the
       caps beside their pairs, or a plan that carries the wiring, needs a fresh review.
     - signoff tune, qtune, held, func and noise on the extracted core; the extracted rows
       stand on signoff/pending.
   * - L2
     - The rfnmos varactors are extracted and simulated finger by finger, so the rfmode=1
       terms apply to every finger and the bank's capacitance rises over the schematic's.
     - moderate
     - Accepted as the simulation of what is drawn. It is part of the 255 MHz that remains
       with every wiring capacitance removed (scratch run of the held deck).
     - doc/notes/extraction-parasitics.md.
   * - L3
     - The core is 17,596 um2 against the 15,000 um2 aimed at.
     - lesser
     - Not fixed. Channels A and B and the side lanes take about 3,000 um2.
     - signoff/core.toml core_area, on signoff/pending.
   * - L4
     - The headroom row read the extracted devices by their schematic names, so the DAC
       switches, the diode strings and the start-up detector, which sit in triode by design,
       were counted and the row read -320 mV.
     - serious
     - lanvara/post.py finds these devices by their nets in the extracted core.
     - tests/test_post.py; signoff startup.
   * - L5
     - A layout slip that drops the via stack under a feed-forward cap's top-plate landing
       leaves x and y without those caps.
     - moderate
     - Planted as tests/faults/layout_ff_cap_via.patch.
     - signoff/core.toml [[fault]], caught by LVS.
   * - H1
     - The drawn core carried 51 to 93 fF of wiring on each of x and y and 24 to 29 fF on each
       gyrator gate node, so the extracted filter topped at 1.90 GHz at tt and reached the band
       at no corner.
     - serious
     - A wiring budget per net (20 fF on x, 25 fF on y, 6 fF on each gate node) carried on the
       schematic as kit wire loads, and the core redrawn around x and y with each pair's
       coupling caps above the pair. ``make pex`` prints each net's extracted wiring beside its
       budget.
     - signoff tune, func and noise on the extracted core at every corner; ``make pex``.
   * - H2
     - With a fixed bias current the schematic's top of band at ss_hot was 13 percent short.
     - serious
     - cells/gm_ref.spice sets the core current (doc/notes/gm-reference.md). Not closed: the
       PMOS loads' mirror ratio falls at ss_hot and takes most of the reference's gain, so the
       schematic still tops at 2.405 GHz there (doc/notes/band-with-wiring-budget.md).
     - signoff tune at every corner; ``make block BLOCK=gm_ref``; f0_high on signoff/pending.
   * - H3
     - The held codes were searched on the schematic and held on the extracted core.
     - serious
     - ``make held-codes`` builds the extraction and searches on the merged extracted core
       (``--core``), the netlist the sign-off simulates.
     - signoff held at tt; tests/test_spice.py for the core swap.
   * - H4
     - func_typical, met at tt before the core was drawn, stood on the pending list.
     - serious
     - The redrawn core meets it (11.98 dB at tt, extracted, signoff run on 593514a's design),
       and it left the pending list.
     - signoff func at tt.
   * - H5
     - The common-mode feed-forward caps cost 21 fF on each of x and y.
     - lesser
     - Cut to 10 fF, with 13 kohm senses so that the common-mode loop keeps its phase
       (doc/notes/common-mode-feed-forward-caps.md). The senses add about 0.02 of 1/Q0 a node.
     - ``make block BLOCK=core_cm`` at every corner (80 to 82 degrees); signoff startup.
   * - H6
     - The gyrator's coupling caps had the gate node on the Metal5 bottom plate.
     - lesser
     - The gate node is the top plate (PLUS) of every coupling cap in the core.
     - LVS in signoff/core.toml; ``make pex``'s gate-node wiring.
   * - H7
     - The layout script held three sets of helpers in 1,500 lines and printed twelve
       KLayout warnings.
     - lesser
     - One set of placement helpers for every group; the kit's rfnmos PCell prints the warnings,
       so the script mutes output while it makes a PCell. The script is about 1,330 lines, not
       600 (layout_script_size on signoff/pending).
     - ``make layout``.
   * - H8
     - stability_decaying passed at ss_cold on a filter that oscillated steadily at the held
       best code, because the row averages over RF periods.
     - serious
     - stab_decaying is a command bench that finds, at its own corner, the highest code whose
       ringing decays by 1 dB in 20 ns, and prints the plain peak-to-peak of the last 100 ns
       (end_pp_mv, row stability_decaying_end) and its change against the 200 to 300 ns window (swing_change_db).
     - signoff stab_decaying at every corner; tests/test_post.py (a steady 1.64 GHz ring keeps
       its end swing).
   * - H9
     - The gate level's start-up switch rang x and y when it turned on, and took the ripple
       row's margin at ss_hot.
     - lesser
     - A 24 fF cap from vdd to the detector node (XCk) keeps the switch on from the start of the
       ramp, so vg rises with vdd and makes no step (doc/notes/gyrator-common-mode-oscillation.md).
       The gm reference's start-up kick brings the core current up with the tree's, which
       removed a later step of y (doc/notes/gm-reference.md).
     - signoff startup (cm_ripple_mv) at every corner.
   * - H10
     - ``make typical`` measured nothing on a fresh clone, because it did not build the
       extraction it simulates.
     - serious
     - ``make typical``, ``make held-codes`` and ``make crossings`` depend on ``make pex``.
     - The README's commands, run on a fresh clone by .ci/run's ``make pex`` path.
   * - H11
     - The tune search took 7.3 of its 10 minutes at tt alone, so a loaded machine timed it
       out.
     - lesser
     - Each time-out is at least twice the slowest time measured on the extracted core, now the
       slower of the CI runs on 4b3d7ab and cb9cc83 with 12 sign-off runs on 8 cores; tune is at
       36 minutes.
     - CI's run time; the comments beside each [[bench]] in signoff/lanvara.toml.
   * - T1
     - The y budget could not give the C2 span that the band plan needs.
     - serious
     - The fixed capacitance on y came down first: the negr's paths from 63 to 42 fF
       (doc/notes/negr-capacitance.md) and the feed-forward caps from 21 to 11 fF. The bank was
       kept, since the schematic's span (2.13 to 2.80 GHz at tt) already covers ff_cold's
       bottom (2.394 GHz).
     - signoff tune at every corner.
   * - T2
     - The reference's offset moved every gyrator current while the DAC stayed on the tree.
     - serious
     - The reference feeds the core's local diode, so the pairs and the DAC follow it
       together; vg runs from the tree (V1). Its current error is 0.74 percent sigma over 30 samples at tt; it is its own
       group in ``make spread``.
     - benches/blocks/gm_ref_mc.sp; signoff mc_q20 and mc_q40.
   * - T3
     - The reference's largest moves are at the crossings, and pair 2 takes 1.5 times them.
     - serious
     - A ceiling and a floor against the tree's current hold the output within 0.825 to 1.14
       of tt at every corner and crossing. The x loads' share for gm_in and negx comes from a
       tree-fed PMOS (XPt), and negx's tail from the tree, so the reference sets pair 2 alone.
       The negr replica follows the reference; vg runs from the tree (V1). Their resistors
       were trimmed for room at ss_hot.
     - ``make block BLOCK=gm_ref`` at the eight corners; ``make crossings``; signoff startup
       (headroom_mv).
   * - T4
     - The varactor cells' rings would use up y's wiring budget.
     - serious
     - The rings are counted apart, as the bank's own capacitance, by extracting the varactor
       cells alone (``make pex``).
     - ``make pex``'s wiring table.
   * - T5
     - The 0.12 mW left at tt was needed twice, for Gm and for nf at ss_hot.
     - serious
     - Gm over C came from capacitance and from cutting the degeneration to a tie (7 percent
       of Gm) and raising the coupling caps to 450 fF, not from current. The power table sits
       in cells/gyrator.spice. nf at ss_hot got no attempt of its own.
     - signoff power; signoff noise.
   * - V1
     - At 85 C vg rose up to 130 mV, leaving the pairs 6 to 56 mV and Q 6.3 to 26.5.
     - serious
     - vg from the tree's current; DAC unit 8 uA (doc/notes/gate-level-hot-high-supply.md).
     - signoff qtune, the 85 C q_high rows.
   * - V2
     - A first fix let vg fall with temperature; at tt and ff at 85 C the tails left
       saturation and x and y oscillated in common mode near 500 MHz at code 0.
     - serious
     - vg rises 20 to 35 mV from -20 to 85 C, so the tails keep 35 to 130 mV on the extracted
       core at every corner and crossing run.
     - signoff cm (common_mode_phase and its 85 C rows); ``make block BLOCK=core_cm``.
   * - V3
     - On the tree's current the drop follows rppd, so vg falls with fast passives while the
       reference raises the pairs' current there.
     - lesser
     - The drop was cut from 0.27 to 0.18 V. At ss with fast passives the tails keep 34 mV and
       negx's tail 4 mV on the extracted core; not fixed further.
     - ``make crossings``; doc/crossings.md.
   * - V4
     - negx's tail units left saturation at ss with fast passives under the lower vg.
     - lesser
     - vg sits higher in the built fix; the separate negx level of the first fix was dropped.
     - signoff startup (headroom_mv); doc/crossings.md.
   * - V5
     - A 0.6 um2 slice gave vg a 7.8 mV sigma and a tail margin that left saturation in 2 of
       30 samples.
     - lesser
     - The slice is 1.2 um by 2 um (2.4 um2).
     - signoff mc_q20 and mc_q40.
   * - V6
     - The start-up deck's 1 ns step can damp a 500 MHz common-mode oscillation that a 40 ps step
       shows growing.
     - lesser
     - Not changed: the common-mode stability is judged by the AC bench cm, not by the
       start-up run.
     - signoff cm.
   * - D1
     - The documents gave the merged extracted netlist as a speed-up only; merging also counts
       the kit's gate fringe once a device, so Magic's unmerged netlist simulates a lower f0.
     - lesser
     - pex.py, lanvara.toml, README and datasheet say so; merging matches the schematic.
     - doc/notes/extraction-parasitics.md (held at tt on the first drawn core, merged and
       unmerged).
   * - K1
     - The negr's tail switches, at the right end of the gm reference's NMOS row, reached up to
       21.53 um from a substrate tie (e60eac2's drawing) against the 20 um of LU.b; the kit's
       deck, which signoff's drc runs, reads LU.b by whole shape and passed it.
     - serious
     - A 14 um ptap1 under band H3's vss track, below the switches; the farthest part of
       N+Activ now lies 14.50 um from a tie.
     - tests/test_latchup.py (the drawn core, and strips of known reach); ``make latchup``;
       doc/notes/latchup-tie-reach.md.
