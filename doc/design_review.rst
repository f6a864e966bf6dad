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
     - In part. dsff_set places a pulse of 196 ps and one of 0.95 times the separation at their latest hiding starts, and one of about 0.6 times tau_max_ps at its earliest, each by bisection on the charge and the start. The short-chain patch is the fault dsff_short_chain_separation, which dsff_separation catches, and the fault dsff_short_chain_sweep, which dsff_separation_covers_sweep catches (F3). Against dsff_no_1to0_within_tau_max the same patch cannot be caught, because S2 alone filters pulses wider than tau_max_ps even with ID2 at its shortest (see D1). That case is the project test set-planted-short-chain at tt on the aimed pulse under tau_max_ps, a listed miss, in place of a fault entry that re-ran dsff_set at both corners.
   * - R4
     - About 8,700 transients were planned for CI, well past 60 minutes on two cores.
     - high
     - Every bench states a run count, each grid is simulated once, skew_chain runs at tt only with bisection on charge, and the full grids move to ``make study``.
     - In part. Each phase of ``make test`` prints its ngspice runs, wall time and CPU time (P16), and the CI time of each landing is stated in its closing note. In ``.ci/run`` at 8433d66 on an 8-core machine, the tests took 43.4 CPU-minutes and ``signoff run`` 2,023 runs and 42.4 CPU-minutes, 85.9 CPU-minutes in all, within the plan's 100 but over its shares. dsff_set still takes about 570 runs a corner against the 240 of the budget, and the windows benches and their planted copies have grown (pending ``todo:review_R4``).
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
     - Already handled by the design. gs_dsff_1 takes the other permitted option, a precharge through series pfets gated by CLK and CLKD, so CLK falling does not lift X. The project test dsff-late-s2-capture stores a 1 with CLK high for exactly set_clock_high_ps and D high only for the S2 hold plus 10 ps before the S2 window closes. Filling the Liberty attribute by bisection with the aimed pulses of dsff_set waits for the Liberty characteriser (``todo:case_set_clock_high_bisect``).
   * - C3
     - A pulse that starts just before S1's hold ends one hold after CLKD rises, so S2 needs a window of about twice the hold, more than the 1.15 times the hold that the sizing rule gives. A wider window then lets the latency search find captures later than hold plus separation.
     - The S2 window is sized for S1's hold plus S2's own discharge time, with 15% margin at both corners. dsff_latency searches only pulses up to the separation in width.
     - Fixed for the window. The bench dsff_windows measures the S2 hold, and the project's row dsff_window2_covers_holds holds window 2 to at least 1.15 times the sum of both holds. With every hold taken from a stored 0 as well as a stored 1 (P15), D rising for the S2 hold at the separation plus the S1 hold (F4), the windows taken after each stored level (G3) and the longer S2 closing gates of the windows change, it reads 1.17 at tt and 1.33 at ss, and the row is met. The bounded latency search waits for dsff_latency (``todo:case_s2_window_and_latency``).

Findings of the second review
-----------------------------

A second review read the plan, the specification and the first drawn gs_dsff_1 before the SET study, Liberty and the routed block were written. Its findings concern parts that are not built yet, so each names the test or run that will cover it and keeps a pending row until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - S2 still stores a 1 when D rises late in its window, so the widest filtered 1-to-0 pulse is about the separation plus the margin W2 − h1 − h2, not the separation. A short-chain patch that trims ID2 by less than that margin leaves every aimed pulse under tau_max_ps filtered, and the fault is never caught.
     - high
     - The short-chain patch for the SET row shortens ID2 by more than the window margin at both corners. dsff_set prints filter_edge_ps and exposure_0to1_ps, and the study report states the filter edge beside the separation.
     - In part. dsff_set prints filter_edge_ps (448.6 ps at tt, and above 568.4 ps at ss, where no charge up to the search's ceiling loses the 1) and exposure_0to1_ps, and the study report gives the widest pulse of a filtered charge for each flip-flop. The margin beyond the separation is 180 ps at tt. With the tied nfet of ID2 removed the separation is 103.8 ps at tt, yet the aimed pulse just under tau_max_ps is still filtered, so no patch of ID2 alone is caught by the SET row. The project test set-planted-short-chain keeps that case as a listed miss, and the rule that the separation covers the sweep's widest pulse catches the patch (F3).
   * - D2
     - The aimed pulse at 0.95 times the separation is wider than tau_max_ps at both corners, so it never counts as a hidden case under tau_max_ps, and dsff_set_hidden would rest on where grid points fall.
     - medium
     - Two aimed pulses under tau_max_ps hide D from S1 at each corner, one just under tau_max_ps at the latest hiding start and one at about 0.6 times tau_max_ps at the earliest.
     - Fixed. Since S1 took gs_sdff_1's closing path, the row dsff_set_hidden passes with 7 at tt and 3 at ss, each with the two aimed pulses under tau_max_ps (195.7 ps and 119.0 ps at tt, 195.7 ps and 119.8 ps at ss). set-hidden-s2-open-lost-tt and set-hidden-s2-open-lost-ss in ``tests/set.test`` show that each hidden point loses the 1 on a copy whose S2 cannot reach VGND.
   * - D3
     - A pulse up to the filter edge is still stored, and one that ends late in the S2 window gives a later Q than any pulse narrower than the separation.
     - medium, accepted in part
     - worst_case_latency stays defined over pulses narrower than the separation. The latency at the filter edge is printed beside it as edge_latency_ps and stated in the datasheet, bound by no row.
     - dsff_latency and the datasheet of gs_dsff_1, once written (pending ``todo:review_D3``).
   * - D4
     - OpenROAD counts every master that is not CLASS CORE SPACER as design area, so with gs_fill_1 and gs_tap as CLASS CORE a filled block reads about 100% whatever its floorplan, and block_utilisation can never fail.
     - high
     - The fillers become CLASS CORE SPACER and gs_tap CLASS CORE WELLTAP. Utilisation is read from the detailed placement before fillers, and a block floorplanned at 40% must read below 60% in a test.
     - The block bench and its 40% test, with the routed block. The committed LEFs still give both cells CLASS CORE (pending ``todo:review_D4``).
   * - D5
     - The parts list of gs_capture16 had no gs_inv_1, and signoff's routed check needs every row cell in the block.
     - low
     - gs_inv_1 is instantiated by name in the clock and input buffering and kept from optimisation.
     - signoff's routed check on gs_capture16, once the block is built (pending ``todo:review_D5``).

Repairs after a probe of the first benches
------------------------------------------

A probe ran the landed benches, build and tests on copies with faults written into them, and found measurements and steps that passed when they should have failed. Each was mended at its cause, and each case is kept as a test that plants the fault in a copy.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - case
     - what passed
     - repair
     - test
   * - P1
     - contention_ps was formed from CLKD alone, low for the precharge and high for S2, so it was 0 whatever drove the precharge. On the schematic with the precharge pfet gated by CLK, the old bench still read 0 ps at tt, where the new one read 265 ps on the cell of that time (the test dsff-contention-rewired, run against both benches). On the re-sized cell, whose CLKD falls sooner after CLK, the same copy reads 54 ps.
     - ``benches/contention.tcl`` traces the paths from X to both rails in the simulated netlist and integrates the time that both conduct, judged by their own gates.
     - dsff-contention-rewired in ``tests/dsff.test``, and the cases of ``tests/contention.test`` on a small cell
   * - P2
     - Both window benches simulated only the upper end of their bisections, so with Q tied to VPWR every capture read 1 and every hold was a few ps.
     - Both ends of every bracket are simulated, a D held low must store a 0, and a capture or hold whose lower end stored a 1 is not printed.
     - dsff-windows-q-high and sdff-windows-q-high
   * - P3
     - With S1 cut, dsff_windows printed window2_over_holds from the untested bracket end in place of the S1 hold.
     - The ratio is printed only when both holds were measured.
     - dsff-windows-s1-cut
   * - P4
     - Make kept the old GDS and LEF when a cell's layout or schematic was removed.
     - Static pattern rules over the cell list, with every tech file named.
     - build-layout-removed, build-schematic-removed, build-draw-tech-removed and build-lef-tech-removed in ``tests/build.test``
   * - P5
     - Under ``make -j test`` the tests could extract from a GDS that was still being drawn.
     - The tests target depends on the cells.
     - build-tests-wait
   * - P6
     - ``tech/finish_lef.tcl`` wrote a LEF with no END from a truncated one and exited 0.
     - The LEF's blocks, statements and END LIBRARY are checked before anything is written.
     - finish-lef tests in ``tests/finish.test``
   * - P7
     - A test listed in ``tests/misses`` counted as the expected miss whatever made it fail, an ngspice error included.
     - Each miss records the result it is expected to give, and any other outcome counts as a failure.
     - ``tests/runner.test``
   * - P8
     - waveform::peak and waveform::at answered for times outside the waveform, so a transient that stopped early could pass a keeper test.
     - A time or range that the waveform does not cover is an error.
     - waveform tests in ``tests/waveform.test``
   * - P9
     - A layout cut in half built a LEF without its signal pins.
     - The finished LEF's pins are compared with the schematic's ports.
     - build-half-layout in ``tests/build.test`` and the pin tests in ``tests/finish.test``

Repairs after a probe of the SET benches
----------------------------------------

A probe of the SET benches and the comparison bench reproduced the figures of the documents at tt and then looked for measurements that could read short, pass on a missing input or rest on where a grid point lands. Each case was mended at its cause and has a test that fails on the old code and passes on the new.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - case
     - what passed
     - repair
     - test
   * - P10
     - flop_compare found the shortest CLK-low of gs_dsff_1 with CLK high for 1.25 ns and read Q 2.4 ns after the edge. At its figure of 394 ps at tt the 0 after a 1 arrived 1.2 ns after the edge, finished by the keeper, and with CLK high for as long as it was low the 0 was lost.
     - Every CLK-low trial runs on a 50% clock of its own CLK-low, must have stored its first value, and reads Q before the next rising edge. Both ends of each bisection are still simulated. The figure is now 417 ps at tt, set by the precharge, and 660 ps at ss, set by S2 alone.
     - flop-sim-clock-low-stored and flop-sim-clock-low-lost, a deck of their own at tt that stores the 0 at the bench's figure and loses it 4 ps below, and the first-edge cases of ``tests/flop_compare.test``
   * - P11
     - The SET report called a width filtered wherever its point did not err, so a charge that erred near a window and not far from it gave a widest filtered pulse just under the narrowest error.
     - A charge is filtered only where it erred at no strike time of the grid, and the page gives the widest pulse of such a charge. In ``make study`` at ba929c2 that figure moved from 87.6 ps to 0.0 ps for gs_sdff_1 at ss, since every charge that gave a pulse erred at some strike time, and from 137.0 ps to 120.7 ps for sky130_fd_sc_hd__dfxtp_1 at tt. The other rows and the narrowest errors did not move.
     - report-filtered-jitter and the other report-filtered cases in ``tests/study.test``
   * - P12
     - ``benches/contention.tcl`` printed 0 ps and exited 0 when it found no path on X, as with a renamed X or an X split into pieces by an RC extraction.
     - The script fails with no figure when X, XB or a rail is missing, when a piece of X is joined to it by no resistor, or when either path list is empty, and it traces pieces joined by resistors as one net. The crowbar charge of CLKD's fall is printed beside contention_ps as crowbar_fc (from VPWR to VGND at the same time) and crowbar_at_node_fc (at X).
     - contention-no-pullup, contention-no-pulldown, contention-no-node, contention-loose-piece and the crowbar cases in ``tests/contention.test``, and dsff-crowbar-raw, a second simulation of the schematic with 0 V sources in both paths
   * - P13
     - filter_edge_ps struck each trial charge at starts 10 ps apart, so the kept charge lost the 1 at starts between them, and the kept width was read at the last start tried rather than the narrowest.
     - Each trial charge is struck at starts 2 ps apart around the worst start, which follows the losses, and the kept charge is also struck at every coarse start. The figure is the narrowest pulse of the kept charge over all its starts, and the worst start is printed as filter_start_ps (23.2 ps after the edge at tt).
     - errormap-search-filter-between, errormap-search-filter-two-apart and the two errormap-search-filter-narrowest cases in ``tests/errormap.test``, and set-filter-edge-separate-bracket in ``tests/set.test``
   * - P14
     - cases_narrow met its row at tt only because two grid charges landed just under the separation, and a separation under about 226 ps dropped it below the row.
     - dsff_set places pulses of 0.5, 0.75 and 0.95 times the separation at three starts across the S1 window, each narrower than the measured separation, and counts them with the grid.
     - errormap-narrow-count and the other errormap-narrow cases, and errormap-count-aimed-under
   * - P15
     - Both window benches measured their holds from the operating point, which leaves Q at 1. From a stored 0 the S1 hold of gs_dsff_1 is 97.5 ps at tt against 88.4 ps, and its S2 hold 164.5 ps against 131.2 ps.
     - A first clock edge stores a known 0 or 1, each hold is bisected from both, and the longer is printed as hold_ps or hold2_ps. A start that did not store its value prints no hold. window2_over_holds then missed its row at tt until the windows change (C3).
     - ``tests/windows.test``, which runs both benches on model cells whose holds from the two starts differ in both orders, and the raw hold checks of ``tests/dsff.test`` and ``tests/sdff.test``, which now start from a stored 0
   * - P16
     - ``make test`` ran the project's tests before ``signoff run``, and CI took 74.5 CPU-minutes on a loaded machine before Liberty, the block and the skewed chains.
     - The tests run beside ``signoff run`` under ``make -j``, each phase prints its ngspice runs, wall time and CPU time, the planted copies of ``tests/set.test`` run only the points that show their case, and the short-chain case against the tau_max count is a project test at tt in place of a fault entry that re-ran dsff_set at both corners.
     - ``tests/phase.test``, and the CI time stated in each closing note

Review of the re-sized flip-flops
---------------------------------

Both flip-flops were re-sized for speed, clock cost and a short CLK-low, and gs_dsff_1 changed in its circuit. Its nfet keeper now reaches VGND through an nfet gated by CLKD, its delay chains use long nfets with their gates tied to VPWR in place of long gates on the clock, and in both cells the latch's feedback nfet reaches VGND through an nfet gated by X. Before the cells were drawn, the changed schematics went to a reviewer who had no part in the change, with the task of breaking them by worked cases, and the report came back while the cells were being drawn. The reviewer simulated the schematics in ngspice, with and without an estimate of the wiring, and did not run signoff. The schematics reviewed had a single S2 stack, an S1 closing chain of two plain inverters and a second tied pfet in ID2, all of which the drawn cells changed. Each failing case is kept here with its fix and the run or test that covers it on the drawn cells.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - S2, a single stack, discharged X too slowly for its window. On the schematic at tt, D high only around the S2 window stored a 0, and window 2 over both holds was 0.64 to 0.75.
     - high
     - S2 is drawn as two parallel stacks, as S1 is. A tied nfet in the S1 closing chain lengthened the S1 window to about the separation, so that the S2 hold, which the bench then counted from the close of the S1 window, was shorter. The windows change removed that tied nfet again, and window 2 is now held by 0.18 um gates in the second stage of the S2 closing chain (F4).
     - The rows dsff_s2_capture and dsff_window2_covers_holds on the extracted cell at tt and ss.
   * - E2
     - With D falling within about 1 ps of the hold boundary, Q rises to a full 1 and falls back while CLK is still high. X is left near 0.85 V, where the XB inverter reads it as high and the second stage reads it as low. The test sdff-hold-one-transition shows it on the drawn gs_sdff_1 at tt for D falling 82.8 and 83.3 ps after the edge, while gs_dsff_1 passes the same test.
     - medium, accepted
     - Skewing the XB inverter moves its threshold above the second stage's and removed the double transition on the schematic. On the drawn cells, a 0.84 um keeper pfet and XB pfet brought window 2 over both holds of gs_dsff_1 down to 1.13 at tt, under its row, so the skew was not taken. The band lies at the hold boundary, so the hold that Liberty states must cover it.
     - sdff-hold-one-transition and dsff-hold-one-transition, which sweep D's fall in 0.5 ps steps across the hold and fail on a second transition. The first is a listed miss (pending ``todo:review_E2``).
   * - E3
     - On the schematic, the separation and window 2 hardly moved with the length of the tied nfets, since the always-on channel is a large capacitance that the chain node first shares its charge with. The separation then depended on the wiring.
     - medium, accepted
     - The separation and the windows are measured on the extracted cell at both corners on every run. On the drawn cell the tied nfets of ID2 and of the S1 closing chain do set their delays (shortening XMD1T to L = 0.39 um moves the separation from 233 ps to 153 ps, and the short-chain fault, which removes it, to 104 ps). Window 2 still moves little with XME1T, so it was held by the S1 window and is now held by the second stage of the S2 closing chain (E1). ID2's tied nfet is 1.4 um long since the windows change, which gives 268.1 ps at tt.
     - The rows dsff_separation and dsff_window2_covers_holds, and the fault dsff_short_chain_separation.
   * - E4
     - x_high_restored_pct had only 5% margin at ss on the estimated schematic of gs_dsff_1, after S1 was doubled and the keeper pfet lengthened.
     - medium
     - The keeper of gs_dsff_1 is drawn at L = 0.8 um instead of 1.0 um. A 0.84 um keeper pfet gave 93% at ss but broke the window rule (E2), so it was not taken.
     - The rows dsff_x_high and sdff_x_high on the extracted cells at tt and ss.
   * - E5
     - A minimum-length latch feedback pfet fought the second stage, and a 1.9 times stronger one made the write of a 0 fail at ss.
     - low
     - The latch feedback devices are drawn at L = 0.3 um.
     - signoff's logic check on both cells at tt and ss, and the fall delays of flop_compare.
   * - E6
     - The nfet in series with the keeper nfet lowers the charge that a strike must add to a low X: 13.4 fC against 19.2 fC with the keeper nfet straight to VGND, on the estimated schematic at tt.
     - low, accepted
     - The series nfet keeps the width of the keeper nfet, since the nfets of one strip share a width. The row dsff_x_low_restored holds at both corners, and the SET study states the critical charge of a low X.
     - dsff_x_low_restored, and the SET study, whose map of X under a strike that adds charge while a 1 is stored gives 75 fC at tt and 65 fC at ss as the least charge that erred on its 5 fC grid with the clock running, against 20 fC and 15 fC for gs_sdff_1 (``make study``, ``doc/study/set.rst``).
   * - E7
     - Two gs_dsff_1 in series with no logic between them race. On the estimated schematic at tt, a rising D was still stored about 320 ps after the edge, later than the CLK-to-Q.
     - low, known
     - Liberty states the hold of a rising D, which covers the S2 window, and the cell's document gives the figure.
     - The Liberty of gs_dsff_1, once characterised (pending ``todo:review_E7``).

Third review, before the windows change
---------------------------------------

The re-sized gs_dsff_1 filtered 1-to-0 pulses far beyond its separation, because its S1 window was 2.7 times its hold and a partial discharge by S1 was still on X when S2 opened. At ss no pulse under tau_max_ps hid D from S1, and a chain shortened to about 104 ps still filtered 270 ps pulses. The plan was changed so that S1 takes gs_sdff_1's closing path, with its window less hold within 25% of gs_sdff_1's, and so that the separation must exceed the widest 1-to-0 pulse that the sweep puts at D. A reviewer worked the cases below from the recorded run outputs before the change was made. The figures in the last column come from the sign-off run at e518df5 (``signoff run signoff/gatedsampling.toml``), on the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The precharge pfets and the S2 nfets share CLKD. During CLKD's fall after a stored 1 both paths have their gates past the device thresholds for 48 ps at tt and 65 ps at ss, against a 1 ps row, while the crowbar current is small.
     - high, taken in part
     - contention_ps stays at half swing, where only a rewired gate can move it. The bench fails when it finds no path, and the crowbar charge of the shared edge is stated beside the figure.
     - dsff_no_contention (0 ps at tt and ss), with crowbar_fc and crowbar_at_node_fc printed beside it. contention-script-no-path and the other no-path cases of ``tests/contention.test``, dsff-contention-rewired (the copy with the precharge gated by CLK), and dsff-crowbar-raw, a second simulation of the crowbar charges.
   * - F2
     - The short-chain patch leaves a separation of about 104 ps, below tau_max_ps, so dsff_separation catches it too, and a bench that subtracted tau_max_ps in place of the measured pulse would pass the test while passing a cell that the new rule fails.
     - medium
     - A second planted copy puts the separation between tau_max_ps and the widest pulse, which only dsff_separation_covers_sweep can catch.
     - set-planted-chain-under-sweep in ``tests/set.test``, on ``dsff_chain_under_sweep.patch``, which puts ID2's tied nfet back at L = 1.0 um. At tt its separation is 234.6 ps, above tau_max_ps, and its margin -10.1 ps.
   * - F3
     - The short-chain copy filters 270 ps and 454 ps pulses, so a fault entry against the tau_max count can never be caught, and its re-run of dsff_set costs about 1,130 runs a CI.
     - high
     - The fault of the short chain is dsff_short_chain_sweep, against a row whose figure comes from the small bench dsff_sweep. The miss against the tau_max count is kept as a listed project test at tt.
     - The fault dsff_short_chain_sweep, with margins of -142.2 ps at tt and -142.1 ps at ss. set-planted-short-chain stays in ``tests/misses``.
   * - F4
     - With gs_sdff_1's window in S1, the bench's S2 hold, which let D rise 20 ps after the S1 window, would include the wait for CLKD, and window 2 over both holds would fall to about 1.08 at tt. An exact copy of gs_sdff_1's closing path gives S1 a window less hold of 73% of gs_sdff_1's at ss, under the band.
     - medium
     - The S2 hold is measured with D rising at the separation plus the S1 hold. S1's closing path is sized to the band at ss rather than copied.
     - dsff_window2_covers_holds (1.17 at tt and 1.33 at ss) and dsff_window_covers_hold, with hold2_rise_ps printed by dsff_windows. ``tests/windows.test`` checks the rise on model cells, and dsff-hold2-above and dsff-hold2-below repeat the S2 hold in a deck of their own.
   * - F5
     - At 100 fC the pulse at D is 242.3 to 242.6 ps away from the clock edges but 244.8 ps across CLK's falling edge at tt, so a separation of 244 ps would pass with pulses of the sweep wider than it.
     - low
     - widest_pulse_ps is the widest pulse over every strike time of the grid's row at 100 fC, wherever it lies against the clock.
     - dsff_separation_covers_sweep (22.6 ps at tt and 164.3 ps at ss), and the sweep cases of ``tests/errormap.test``, which pick the widest pulse in both orders.

Review of the windows change
----------------------------

The change was drawn on a trial copy and given, with the figures of its first runs, to a reviewer who had no part in it. The reviewer read the plan, the reviews, the specification and both cells, ran about 140 transients on the extracted trial cell and its schematic at tt and ss, and ran signoff's drawn checks on a copy. The trial had XMA1P at 0.64 um, which the drawn cell changed after G1.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - XMA1P at 0.64 um and XMA2P at 0.42 um shared one strip, and signoff's drc check found three poly.4 markers in its pfet row, which abutment repeated.
     - high
     - Both pfets of S1's closing path are 0.42 um wide. The band of window less hold still holds at both corners (see F4).
     - signoff's drc and abutment checks on the drawn cell.
   * - G2
     - The fault patches of gs_dsff_1 no longer applied to the new schematic, so signoff's faults check and the planted tests would fail, and their headers stated the old figures.
     - high
     - Every patch was written again against the new schematic, with its header measured on a drawn copy. The long-window patch lengthens XMA2N and XMA2P to 0.5 um, since the tied nfet it lengthened is gone.
     - signoff's faults check, and the planted tests of ``tests/set.test``, ``tests/dsff.test`` and ``tests/flop_compare.test``, which apply the patches to copies.
   * - G3
     - The windows were measured from the operating point, with no first edge. After a stored 0 they are 13.6 ps and 13.4 ps shorter at tt, and the longer holds come from a stored 0, so window less hold and window 2 over both holds read long.
     - medium
     - Both benches measure the windows after a first edge that stored each level and print the shorter, which the figures built on the windows take. The band of window less hold was checked again on those windows (F4), and the S2 closing gates were kept at 0.18 um, which leaves window 2 over both holds at 1.17 at tt.
     - ``tests/windows.test``, on model cells whose windows close sooner after a stored 0 or a stored 1, and dsff-window1-raw, dsff-window2-raw and sdff-window-raw, which measure the window after a stored 0 in a deck of their own.
   * - G4
     - The committed LEF and the cell document described the old cell.
     - medium
     - The LEF was written again from the new layout, and the document gives the new devices and figures beside the old.
     - signoff's rebuilt check, and ``doc/cells/gs_dsff_1.rst``.
   * - G5
     - ngspice lowercases the control lines of a deck, so dsff_windows run from a folder whose path has capitals cannot start its contention script, and every contention figure reads not measured.
     - low, known
     - Runs are made from folders without capitals. A missing figure fails its row, so the case cannot pass.
     - The row dsff_no_contention, which fails on a missing figure.
   * - G6
     - The 0-to-1 exposure grows with the later close of the S2 window, to about 491 ps at tt and 809 ps at ss against 434.2 ps and 750.5 ps.
     - low
     - The exposure is stated beside the filter edge in the cell document and the SET report.
     - exposure_0to1_ps of dsff_set (490.8 ps at tt and 840.5 ps at ss), and the SET report.
   * - G7
     - The energy row stays open and is a little worse, 2.43 at tt on the trial.
     - low
     - No fix in this change. The drawn cell reads 2.41 at tt and 2.40 at ss, against 2.40 and 2.38 before.
     - The pending row of dsff_clock_energy_vs_sdff.
   * - G8
     - Strikes between the grid's strike times give a pulse of 247.3 ps at tt against 244.8 ps on the grid, and the separation shrinks by a few ps when a pulse ends during CLKD's rise, so the margin is thinner than the sweep reports.
     - low
     - dsff_sweep strikes 8 more times, 12.5 ps apart around the widest pulse of the grid, and takes the widest of all.
     - sweep-fine in ``tests/errormap.test``. dsff_sweep gives 246.1 ps at tt and a margin of 22.6 ps. With the separation shrunk as the reviewer estimated, about 15 ps would remain, and no pulse narrower than the separation lost the 1 in the reviewer's runs or in dsff_set.
