Design review
=============

The plan of the library was reviewed before any cell was drawn. This table keeps each finding with its failing case, its severity, the fix taken into the plan, and the test or run that covers it in this repository. A finding that nothing covers yet says so, and has a row of its own in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A 1 at D discharges X, the pfet gated by X raises Y, and an inverter from Y gave Q = 0, so every stored value and error count was inverted.
     - high
     - The polarities are fixed as X = !D, Y = D, Q = D, with Q driven from the latch's complement node YB through an inverter.
     - signoff's logic check passes on gs_sdff_1 and gs_dsff_1 at tt and ss, which holds Q = D, and the rows dsff_s1_capture and dsff_s2_capture pass at both corners.
   * - R2
     - A min_pulse_width of separation plus the S2 window fails signoff, since the cell still stores through S1 at a clock-high 30% shorter. A clock-high below that sum also disables S2 without warning.
     - high
     - Liberty states the functional min_pulse_width found by bisection, and set_clock_high_ps is a separate figure and cell attribute. A project test shows that a pulse narrower than the separation is lost at 0.9 times that clock-high.
     - In part. dsff_windows reports set_clock_high_ps (758 ps at tt, 1200 ps at ss). The project test dsff-r2-full-clock stores a D seen only by S2 at that clock-high. Its partner dsff-r2-short-clock, written as the fix asks, fails and is a listed miss, because the precharge of gs_dsff_1 waits for CLKD, so S2 goes on sampling after CLK falls and the 1 is still stored at 0.9 times that clock-high. Liberty's min_pulse_width and the cell attribute wait for the characteriser (pending ``todo:review_R2``).
   * - R3
     - A shortened delay chain also shrinks the measured separation, so the SET grid caught it only when a t0 point fell into a narrow band.
     - high
     - dsff_set adds aimed pulses just under tau_max_ps and at 0.95 times the separation, and the short-chain fault is split into one entry against the SET row and one against the separation row.
     - Nothing yet (pending ``todo:review_R3``).
   * - R4
     - About 8,700 transients were planned for CI, well past 60 minutes on two cores.
     - high
     - Every bench states a run count, each grid is simulated once, skew_chain runs at tt only with bisection on charge, and the full grids move to ``make study``.
     - The CI time of each landing is stated in its closing note. No bench of the budget is written yet (pending ``todo:review_R4``).
   * - R5
     - The closing path slows less than the nfet stack from tt to ss, so the S1 window fell short of the S1 hold at ss.
     - high
     - Each closing path is sized from the hold at ss with 15% margin, and the hold, clock-high and study clock period are recomputed at both corners.
     - The rows sdff_window_covers_hold and dsff_window_covers_hold pass at tt and ss. On the extracted netlist the window is 49% and 31% over the hold in gs_sdff_1, and 58% and 74% in gs_dsff_1.
   * - R6
     - With D held at 1, CLKBD and CLKD stay high after CLK falls, so S2 fought the precharge pfet for about 230 ps every cycle.
     - medium
     - S2 and the precharge never conduct together, and dsff_windows prints contention_ps against a binding row.
     - In part. gs_dsff_1 precharges X through series pfets gated by CLK and CLKD, and the row dsff_no_contention passes with 0 ps at both corners. The shortest CLK-low pulse waits for the Liberty characteriser (pending ``todo:review_R6``).
   * - R7
     - The off precharge pfet leaks enough into X to hold it high, so the high-level keeper row passed without the keeper pfet.
     - medium
     - x_high_restored_pct is read 1 ns after a charge-sharing step and a strike on X of half its critical charge, and the keeper fault is split into a pfet and an nfet patch, each against its own row.
     - In part. sdff_no_pfet_keeper, sdff_no_nfet_keeper and dsff_no_pfet_keeper are caught on every sign-off. dsff_no_nfet_keeper is not caught by dsff_x_low, because the series precharge of gs_dsff_1 leaks less into X than the samplers leak out. The same patch is caught by the project's row dsff_x_low_restored as dsff_no_nfet_keeper_strike, and the uncaught entry stays open (pending ``gatedsampling:faults:dsff_no_nfet_keeper`` and ``todo:review_R7``).
   * - R8
     - The coarse grid never reached a pulse ending just before the S2 window closes, and a first 50% crossing of Q read the wrong edge.
     - high
     - dsff_latency bisects on the pulse end time and takes clock-to-Q at Q's last 50% crossing into the stored value, and q_excursion_pct is printed.
     - Nothing yet (pending ``todo:review_R8``).
   * - R9
     - A literal 14 um tap pitch left 13.44 um between taps, too narrow for gs_dsff_1.
     - medium
     - Taps are placed by ``tapcell -distance 14``, and no row cell is wider than 27 um.
     - In part. gs_dsff_1 is 21.12 um wide, and signoff's drc check places every row cell between gs_tap cells and passes. Placement by tapcell waits for the routed block (pending ``todo:review_R9``).

Cases of the second review
--------------------------

These cases were found by reading the plan. Where a case concerns a part that is not built yet, the rule is recorded here and the case stands in ``signoff/pending`` until the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 15

   * - case
     - failing case
     - rule for the part
     - state
   * - C1
     - A falling D that meets the falling-D hold of Liberty, which covers S1 alone, can still arrive within the separation. A short SET at the edge then hides D from S1, S2 samples the new 0, and a pulse well under tau_max_ps is stored while timing analysis is clean.
     - Liberty and the user guide give a SET hold for falling D of at least the separation plus the S2 window, and the block's D paths are checked against it. The functional hold arc is left as it is.
     - Held, and still open. The project test dsff-falling-d-within-separation stores a 0 in gs_dsff_1 at tt when D falls 180 ps after the edge and a 110 ps transient at the edge hides it from S1. The SET hold for falling D waits for Liberty and the routed block (``todo:case_set_hold_falling_d``).
   * - C2
     - At a clock-high of exactly separation plus window2, CLK falls while S2 is still pulling X low late in its window, and the precharge lifts X before the latch has switched, so a 1 is lost at the clock-high that Liberty states.
     - set_clock_high in Liberty is found by bisecting the clock-high with the aimed pulses at each corner, until the stored 1 is lost. The sum stays as the reported figure of the locked row.
     - Already handled by the design. gs_dsff_1 takes the other permitted option, a precharge through series pfets gated by CLK and CLKD, so CLK falling does not lift X. The project test dsff-late-s2-capture stores a 1 with CLK high for exactly set_clock_high_ps and D high only for the S2 hold plus 10 ps before the S2 window closes. Filling the Liberty attribute by bisection waits for Liberty and dsff_set (``todo:case_set_clock_high_bisect``).
   * - C3
     - A pulse that starts just before S1's hold ends one hold after CLKD rises, so S2 needs a window of about twice the hold, more than the 1.15 times the hold that the sizing rule gives. A wider window then lets the latency search find captures later than hold plus separation.
     - The S2 window is sized for S1's hold plus S2's own discharge time, with 15% margin at both corners. dsff_latency searches only pulses up to the separation in width.
     - Fixed for the window. The bench dsff_windows measures the S2 hold, and the project's row dsff_window2_covers_holds holds window 2 to at least 1.15 times the sum of both holds (1.38 at tt, 1.18 at ss). The bounded latency search waits for dsff_latency (``todo:case_s2_window_and_latency``).
