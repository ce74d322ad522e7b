Design review
=============

The plan was reviewed before design by reviewers who had no part in it (R1 to R11), and a
second reading of the plan added C1 to C5. Each row gives the failing case, its severity, the
fix or the reason for none, and the test or run that covers it. "signoff" means a bench of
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
     - Degenerated pairs, gm Rs about 0.5. Not verified: the model is not built.
     - p1db row, pending (model not built).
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
       Start-up fails unless both common modes end between 0.65 and 0.9 V with positive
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
       has not been recomputed with that mirror's mismatch; the error budget is not built.
     - signoff mc_q20; error budget pending.
   * - C5
     - Printing only the extremes of the tuning range hides a gap at 2.402 or 2.480 GHz.
     - serious
     - tune also trims to 2.402 and 2.480 GHz at the Q = 20 code and prints how far it lands.
     - signoff tune (reach_2402, reach_2480 at every corner).
