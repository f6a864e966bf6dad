gs_dsff_1
=========

gs_dsff_1 is the dual-sampling flip-flop of Zhang and Shanbhag ("Dual-Sampling Skewed CMOS Design for Soft-Error Tolerance", Section III-A). It samples D twice after each rising edge of CLK, in a window opened by CLK and in a second window opened by CLK delayed through the chain ID2. The two samplers pull the same precharged node X, so a 1 is stored if D is high during either window. A 1-to-0 transient at D that is narrower than the separation between the windows cannot hide D from both, and is filtered.

Operation
---------

X is precharged high through two series pfets, gated by CLK and CLKD, so precharge starts only when both clocks are low. When CLK rises, sampler S1 (an nfet stack gated by CLK, CLKB and D) discharges X if D is high. CLKD rises one separation later and opens sampler S2 (gated by CLKD, CLKBD and D). Each sampler is drawn as two parallel stacks. Each closing signal is the NAND of X and its clock delayed through a closing chain, so a window closes when D has stayed low and stays open once X has fallen. The second stage pulls Y high through a pfet gated by X and low through an nfet stack gated by X and CLK. A latch holds Y while CLK is low, and Q is driven from the latch's complement node YB.

==========  ==========
node        level after evaluation
==========  ==========
X           !D
Y           D
YB          !D
Q           D
==========  ==========

S2 never conducts while X precharges. The precharge path needs CLKD low and S2 needs CLKD high, so the two cannot overlap. The keeper nfet of X reaches VGND through an nfet gated by CLKD, so it is off whenever the precharge is on and the two never fight. The latch's feedback nfet reaches VGND through an nfet gated by X, so the latch lets go of a low Y as soon as X falls, and the second stage raises Y without a fight.

The delay chains use long nfets whose gates are tied to VPWR, in series with the pull-down of one inverter each, so that they slow one edge without loading a clock with a long gate. In ID2, the tied nfet delays the rising edge of CLKD by the separation. The falling edge of CLKD is not delayed beyond two inverters, so the precharge starts soon after CLK falls. In the S1 and S2 closing chains, the tied nfets delay the closing edge, while the re-arming edge after CLK falls is fast.

Clock timing
------------

The cell needs CLK low for long enough that X is precharged before the next edge. That time is counted from CLK falling, through the falling delay of CLKD (clkd_fall_ps) and the precharge through both pfets. The closing signals CLKB and CLKBD re-arm faster. The shortest CLK-low is the largest of three bisections of the bench ``flop_compare``: a 0 stored after a 1 (the precharge), and S1 alone and S2 alone each storing a 1 after a 0. At tt the precharge sets it at 394 ps, so the cell runs with a 1 GHz clock of 50% duty, and at ss it is 596 ps.

Ordinary capture needs only the S1 hold, since S1 stores the value in the first window. SET filtering needs more. A falling D must stay high until S2 has sampled it, because a transient that hides D from S1 is caught only if D is still high in the S2 window. The test dsff-falling-d-within-separation shows the loss. Keep the data path's falling-D hold at least the separation plus the S2 hold. Since CLKD falls soon after CLK, S2 stops sampling when CLK falls, so SET filtering also needs CLK high for at least set_clock_high_ps, the separation plus the S2 window.

A rising D is still stored by S2 until its window closes, so two gs_dsff_1 with no logic between them do not shift. Liberty states this hold.

Ports
-----

======  =========  ===================================
port    direction  meaning
======  =========  ===================================
CLK     input      clock, rising edge, li1
D       input      data, li1
Q       output     stored data, li1
VPWR    inout      supply, met1 rail
VGND    inout      ground, met1 rail
VPB     inout      nwell body
VNB     inout      substrate body
======  =========  ===================================

Benches probe the inner nets by these names.

======  ====================================================
net     meaning
======  ====================================================
X       precharged dynamic node
XB      inverse of X, drives the keeper
NP      node between the precharge pfets
KN      node between the keeper nfet and its CLKD nfet
CLKN    CLK after the first S1 closing-chain stage
CLKW    CLK after the second S1 closing-chain stage
AT1     node above the tied nfet of the S1 closing chain
CLKB    S1 closing signal, high during the S1 window
DN1     node inside ID2
DT1     node above the tied nfet of ID2
CLKD    CLK delayed by ID2, opens the S2 window
CLKDN   CLKD after the first S2 closing-chain stage
CLKDW   CLKD after the second S2 closing-chain stage
ET1     node above the tied nfet of the S2 closing chain
CLKBD   S2 closing signal, high during the S2 window
N1A     first S1 stack, node below the CLK device
N1B     first S1 stack, node below the CLKB device
N1A2    second S1 stack, node below the CLK device
N1B2    second S1 stack, node below the CLKB device
N2A     first S2 stack, node below the CLKD device
N2B     first S2 stack, node below the CLKBD device
N2A2    second S2 stack, node below the CLKD device
N2B2    second S2 stack, node below the CLKBD device
NB      node of the S1 closing NAND's nfet stack
NBD     node of the S2 closing NAND's nfet stack
NY      node of the second stage's nfet stack
NF      node between the latch's feedback nfet and its X nfet
Y       second-stage output, held by the latch
YB      complement of Y, drives the output inverter
======  ====================================================

``signoff extract`` cannot tell the two stacks of a sampler apart, so it names the nodes of one stack from the schematic and leaves the other's unnamed.

Devices
-------

All devices are sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8. The layout takes every size from the schematic, so the two cannot drift apart. The nfets of one strip share a width, because a narrower gate beside a wider diffusion breaks the poly-to-diffusion spacing.

=============  ===============================  =========  =========  ===========================================
device         function                         W (um)     L (um)     reason
=============  ===============================  =========  =========  ===========================================
XMA1N/P        S1 closing chain, first stage    0.42       0.15       a short gate on CLK
XMA1T          its tied nfet                    0.42       1.0        lengthens the S1 window to about the
                                                                      separation, see below
XMA2N/P        S1 closing chain, second stage   0.42       0.15
XMD1N/P        ID2, first stage                 0.42/0.96  0.15       the wide pfet lets CLKD fall soon after CLK
XMD1T          its tied nfet                    0.42       1.0        sets the separation at 233 ps at tt
XMD2N/P        ID2, second stage                0.42/0.64  0.15       gives CLKD a sharp rising edge
XME1N/P        S2 closing chain, first stage    0.42       0.15
XME1T          its tied nfet                    0.42       1.0        delays the closing of the S2 window
XME2N/P        S2 closing chain, second stage   0.42       0.15
XMPRC          precharge pfet on CLK            0.96       0.15       the widest pfet of the row
XMPRD, XMPRD2  precharge pfets on CLKD          0.96 each  0.15       in parallel, so that the series precharge
                                                                      finishes within the CLK-low at ss
XMS1C/S/D      first S1 stack, CLK, CLKB and D  0.55       0.15       the widest nfet of the row, and a second
                                                                      stack alike (XMS1C2, XMS1S2, XMS1D2)
XMS2C/S/D      first S2 stack                   0.55       0.15       as S1, with a second stack alike
XMXBN/P        XB inverter                      0.42       0.15
XMKP, XMKN     keeper pfet and nfet             0.42       0.8        weak, so that either sampler overrides the
                                                                      pfet
XMKD           keeper's CLKD nfet               0.42       0.15
XMYC, XMYN     second stage nfet stack          0.55       0.15
XMYP           second stage pfet                0.96       0.15
XMLFX          latch's X nfet                   0.55       0.3        long enough that its pad sits beside the Y
                                                                      gate's pad
XMLFN/P        latch feedback                   0.55/0.42  0.3        weak, so that the second stage overrides it
XMLN/P         latch inverter                   0.55/0.96  0.15       drives YB and the output inverter fast
XMQN/P         output inverter                  0.55/0.96  0.15
=============  ===============================  =========  =========  ===========================================

The S2 window is held by a rule from the second review of the plan. A pulse as wide as the separation that starts just before the S1 hold has passed hides D from S1 and ends one S1 hold after CLKD rises. S2 then needs its own hold to discharge X, so window 2 must cover the S1 hold plus the S2 hold. The bench measures the S2 hold with D rising 20 ps after the S1 window has closed, and the project's row ``dsff_window2_covers_holds`` holds window 2 to at least 1.15 times the sum at both corners. A longer tied nfet in the S2 closing chain hardly lengthens window 2, because its channel first takes the charge of CLKDN. The S1 window was lengthened instead, to about the separation, which shortens the part of the S2 hold that waits for CLKD to rise.

The sizes were chosen by extracting drawn copies and running the benches of this section on each. A single S2 stack left S2 unable to store a 1 in its window, and a 0.84 um keeper pfet, which would have raised x_high_restored_pct at ss to 93%, lengthened both holds until window 2 covered them only 1.13 times at tt. The review of these changes is kept in the design review, section "Review of the re-sized flip-flops".

Figures
-------

The figures below come from the whole sign-off run of this release (``signoff run signoff/gatedsampling.toml``, ``spec/values.csv`` and each bench's log), on the extracted netlist. The figures of ``dsff_windows``, from separation_ps to set_clock_high_ps, come from ``signoff sim signoff/gatedsampling.toml dsff_windows`` at each corner, on the extracted netlist, with the holds measured from both stored levels.

====================================  ========  ========  ===============================
figure                                tt        ss        row
====================================  ========  ========  ===============================
separation_ps                         233.4     389.1     at least 200
clkd_fall_ps                          93.4      139.0
window1_ps                            238.9     418.3
hold_from_zero_ps                     97.5      155.0
hold_from_one_ps                      89.2      110.3
hold_ps                               97.5      155.0
window_minus_hold_ps                  141.3     263.3     at least 0
window2_ps                            276.2     485.2
hold2_from_zero_ps                    164.5     251.2
hold2_from_one_ps                     123.4     185.6
hold2_ps                              164.5     251.2
window2_over_holds                    1.05      1.19      at least 1.15 (project row),
                                                          missed at tt
s1_capture, s2_capture                1, 1      1, 1      at least 1
contention_ps                         0         0         at most 1
set_clock_high_ps                     509.5     874.3     reported
x_high_restored_pct                   91.0      84.8      at least 80
x_low_max_pct                         0.03      0.04      at most 20
x_low_restored_pct                    2.26      7.31      at most 20 (project row)
====================================  ========  ========  ===============================

window2_over_holds misses its row at tt, because both holds are longer from a stored 0 than from a stored 1, the S2 hold most of all. After a stored 1 the nodes of both sampler stacks were discharged with X and sit near 0 V. When CLK rises, X shares its charge with the S1 stack and is at about 1.63 V when S2 opens. After a stored 0 the stack nodes sit near 1 V, and X stays at about 1.9 V, lifted above VPWR by the rising CLK. S2 then needs D high for 164.5 ps at tt to discharge X past the point where the second stage raises Y, against 123.4 ps from a stored 1, and window 2 covers the longer holds only 1.05 times.

The bench ``flop_compare`` sets the cell beside gs_sdff_1 and the kit's sky130_fd_sc_hd__dfxtp_1, all three extracted, with a 400 MHz clock of 50% duty, 40 ps edges (10 to 90%) on CLK and D, and each Q loaded by gs_inv_1 and 2 fF. CLK-to-Q runs from CLK to Q at half swing. The energy a cycle is taken with D held at 0, from the cell's own supply plus C·V² of the charge that the CLK pin draws.

====================================  ========  ========  ===============================
figure                                tt        ss        row
====================================  ========  ========  ===============================
CLK-to-Q rise / fall (ps)             310.6     484.4
                                      / 191.6   / 308.7
dsff_over_dfxtp                       0.989     0.925     at most 1.1
dsff_over_sdff                        1.121     1.139     at most 1.1 (stretch)
energy a cycle (fJ)                   151.8     120.7
CLK pin (fF)                          12.0      11.9
dsff_energy_over_sdff                 2.40      2.38      at most 2.0, open
dsff_clock_low_precharge_ps           394       596
dsff_clock_low_s1_ps                  110       144
dsff_clock_low_s2_ps                  88        119
dsff_min_clock_low_ps                 394       596       at most 600 (tt), 800 (ss),
                                                          500 at tt (stretch)
====================================  ========  ========  ===============================

The energy row is open. The cell's supply energy is 113.0 fJ a cycle at tt, against 35.8 fJ for gs_sdff_1, because the delayed clock CLKD, the S2 closing chain and the S2 closing signal switch every cycle as a second clock tree. Re-sizing brought the ratio down from 2.74, which ``flop_compare`` gave at tt on the first drawn cells. In a trial on a drawn copy with narrower ID2 and precharge pfets, run with a scratch deck of the same definition and not kept, the ratio reached 2.33 only by giving up about 100 ps of the CLK-low margin at ss. Reaching 2.0 needs a change of the circuit, such as one closing chain serving both samplers.

The bench ``dsff_windows`` takes 44 ngspice runs at tt and 48 at ss. One run with D low gives the separation, the falling delay of CLKD and both windows, and it must store a 0, since it is the lower end of both captures. The captures are single runs, with D high only up to the close of the S1 window (and 20 ps before CLKD rises, if that is sooner) for S1, and only from 20 ps after the S1 window to the close of the S2 window for S2. A capture counts only when the D-low run stored a 0. Each hold is found twice, once after a first edge has stored a 0 and once after it has stored a 1, and hold_ps and hold2_ps are each the longer of their two. A run counts only if Q still holds the stored level at the edge under test. From a stored 1 the cell evaluates again, so a D that falls too early leaves X high, the second stage pulls Y low and Q falls to 0. Q = 1 after the cycle is therefore the pass from either start. The S1 hold is bisected with D falling before CLKD rises, so that S2 never sees it, and the S2 hold is bisected with D rising after the S1 window. Both ends of each bracket are simulated before the bisection starts. The lower end of the S1 hold is D falling at the edge, and that of the S2 hold is D never high. A hold whose bracket does not hold a 0 at its lower end and a 1 at its upper end is not printed. hold_ps and hold2_ps are printed only when both of their holds were measured, and window2_over_holds only when both were printed.

The contention comes from one cycle with D held at 1. The bench writes every waveform of that cycle, and the script ``benches/contention.tcl`` reads the netlist that was simulated. It traces every transistor path from X to VPWR and from X to VGND, and integrates the time during which at least one path of each kind has all its gates past half swing in the conducting sense. The keeper transistors, gated by XB, are left out because they are sized to lose every fight. Since the paths come from the simulated netlist and not from the net names of the design, a precharge transistor wired to the wrong clock is seen.

The bench ``dsff_keeper`` takes 19 runs a corner. It repeats the gs_sdff_1 keeper bench 1 ns later, after both windows have closed at ss, and adds a strike that adds charge to a low X (as at a pfet drain). Its critical charge is found by bisection, and X is read 1 ns after a strike of half of it.

The bench ``flop_compare`` takes 13 ngspice runs a corner. One run holds the comparison, and each of the others is one step of the three CLK-low bisections at once, on three more copies of the cell. Each bisection runs from 60 ps to 1500 ps of CLK-low to within 2 ps, with both ends simulated, and a bisection whose lower end passes or whose upper end fails prints no figure.

Tests
-----

``tests/dsff.test`` repeats one point of each figure in a separate deck, ``tests/cases/dsff_raw.spice``, and measures it from the written waveform. Each timing figure agrees with the bench within 1 ps, and each hold is bracketed 2 ps either side, after the bench's first edge has stored the level that gives the longer hold. The same file holds two tests of the clock-high. With CLK high for exactly set_clock_high_ps and D high only for the S2 hold plus 10 ps before the S2 window closes, the 1 is stored (dsff-late-s2-capture). With CLK high for 0.9 times set_clock_high_ps, a D seen only by S2 is still stored, because S2 goes on sampling until CLKD falls, so the test dsff-r2-short-clock, which expects the 1 to be lost, is a listed miss.

Three tests plant a bug in the schematic of a copy of the project and run ``dsff_windows`` on that schematic with ``signoff sim --schematic``.

=========================  ======================================  ==================================================
test                       planted bug                             expected result
=========================  ======================================  ==================================================
dsff-contention-rewired    precharge pfets XMPRD and XMPRD2        contention_ps past the row's limit, and within 2 ps
                           gated by CLK                            of the time CLK is low before CLKD falls in a raw
                                                                   run of the same schematic
dsff-windows-q-high        Q held at VPWR                          s1_capture and s2_capture 0, no hold and no ratio
                                                                   printed
dsff-windows-s1-cut        S1's D transistors gated by VGND        s1_capture 0, the S2 hold printed, no S1 hold and
                                                                   no ratio
=========================  ======================================  ==================================================

``tests/windows.test`` runs ``dsff_windows`` with plain ngspice on a model cell whose holds from a stored 0 and a stored 1 are set apart by 30 ps, in both orders, with the operating point at the level of the shorter hold. It expects the longer of each pair as hold_ps and hold2_ps, and window_minus_hold_ps and window2_over_holds taken from them. On a model whose first edge stores nothing, it expects no hold from that start and none of the four figures that need both.

The test dsff-hold-one-transition starts from a stored 0 and lets D fall in 0.5 ps steps across the hold, and expects Q to cross half swing at most once while CLK is high. It passes. ``tests/flop_compare.test`` checks the bench's own arithmetic and its bisections on recorded logs, compares dfxtp_1's CLK-to-Q, CLK pin and energy a cycle with the kit's Liberty at the same slew and load, and runs the bench on two planted copies. With the landed schematics put back, CLK-to-Q and energy fail their rows, while the shortest CLK-low of those schematics without wiring stays at 560 ps, inside its row, so that test is a listed miss. A drawn copy whose CLK precharge pfet is narrowed to 0.42 um and lengthened to 0.3 um needs 940 ps of CLK-low at tt, past its row (flop-compare-weak-precharge).

SET filtering
-------------

The bench ``dsff_set`` drives D from gs_inv_1 and injects the collected-charge current of "Dual-Sampling Skewed CMOS Design for Soft-Error Tolerance" (Section II, equation 1) at the driver's output. A strike at the driver's nfet drain removes charge and gives a 1-to-0 pulse at D while a 1 is stored, and a strike at its pfet drain adds charge and gives a 0-to-1 pulse while a 0 is stored. The time constant tau is 50 ps, the value of the project's first injection runs. With it, 0 to 100 fC gives pulses at D from none to about 240 ps at tt, so the grid covers both sides of tau_max_ps. The pulse at D grows only with the logarithm of the charge once D is driven past the driver's junctions, so the searches below go to charges of several pC to reach wider pulses.

Each point is a transient with a 2 ns clock of 50% duty. The first edge stores the opposite value, D takes the stored value as CLK falls, and the strike falls within one period around the second edge. Q is read 50 ps before the third edge, since after a pulse that hides D from S1, Q can fall and recover late in the high phase. Before the grid, the bench checks with no strike that the cell stores 1, 0 and 1 at this period, and measures the separation and the S1 window for its own counts. The grid is 6 charges (0 to 100 fC) by 16 strike times (every 125 ps from 875 ps before the edge) for each stored value.

Searches add aimed points. The charge of a pulse just under tau_max_ps (196 ps) is found by bisection, the starts of that pulse are scanned in 10 ps steps for those that hide D from S1 (X still above half swing when CLKB falls), and the latest hiding start is bisected to 1 ps. A pulse of about 0.6 times tau_max_ps is placed at its earliest hiding start in the same way. Where no start hides it, the target is widened in 10 ps steps, and at tt the narrowest pulse that hid was 130 ps. A pulse of 0.95 times the separation is placed at its latest hiding start. The filter edge is the widest 1-to-0 pulse that still stores the 1, by bisection on the charge. Each trial charge is struck at starts 10 ps apart, from just before the latest hiding start down to the edge, because near the latest hiding start X is left at about half swing and the keeper nfet completes the discharge once CLKD rises. The worst start lies near the edge, where S1 sees no D at all. The 0-to-1 exposure is the latest start after the edge at which a 100 fC pulse is still stored, by bisection.

===========================  ========  ========  ===========================================
figure                       tt        ss        row
===========================  ========  ========  ===========================================
errors_1to0_narrow           0         0         at most 0
errors_1to0_tau_max          0         0         at most 0
cases_narrow                 9         26        at least 8
cases_hidden                 3         0         at least 2, open at ss
errors_0to1                  14        27        reported
filter_edge_ps               401.4     559.6
exposure_0to1_ps             434.2     750.5
separation_ps (this bench)   234.3     389.1
===========================  ========  ========  ===========================================

These figures come from ``signoff sim signoff/gatedsampling.toml dsff_set sdff_set dfxtp_set`` under ``make`` at each corner, on the extracted netlists of this release. The bench writes every point, grid, aimed and search alike, to ``errormap.csv`` in its run folder. Errors are counted over every point at D, while the case counts take grid and aimed points only.

The filter reaches well past the separation, by 167 ps at tt and 171 ps at ss, because S2 still stores the 1 for a pulse that ends early enough in the S2 window. That margin is wider than window 2 less both holds (14 ps and 79 ps), since the worst pulse starts at the edge, where S1 never sees D, so no S1 hold is spent. At ss the S1 window of 423 ps leaves D high for longer than the S1 hold around any pulse under tau_max_ps, so no such pulse hides D from S1. S1 then filters them alone, cases_hidden is 0, and the row stays open in ``signoff/pending``. Scans at ss found no hiding pulse of 260 ps, while pulses of 290 ps hide. The same grid at tt gives 3 errors under tau_max_ps for gs_sdff_1 (``sdff_set``) and 3 for sky130_fd_sc_hd__dfxtp_1 (``dfxtp_set``). The SET study in ``doc/study/set.rst`` gives the maps.

The bench took 625 runs at tt and 606 at ss, most of them in the searches. It splits them over the machine's cores, one ngspice process in pipe mode and one run folder a worker, each worker running up to 32 grid points or one search.

``tests/errormap.test`` checks the pulse measurement, the counts 1 ps either side of each limit, the map files, and the searches on a model of the cell. ``tests/set.test`` integrates the strike current in ngspice (60 fC within 1%, with its peak at t0 plus tau/2), and repeats one point of each polarity in a separate deck that ngspice's own measures read (the pulse within 2 ps, Q within 50 mV, and the same outcome). It also runs the bench's tasks on three planted copies at tt. With S2 cut off, errors_1to0_narrow is 32 and errors_1to0_tau_max 2. With the tied nfet of ID2 removed, cases_narrow falls to 0. With the tied nfet of the S1 closing chain at L = 2.0 um (``dsff_long_s1_window.patch``), the S1 window grows to 297 ps and cases_hidden falls to 0. A fourth copy, with a separation of 152.7 ps, is expected to lose a 1 and does not, and that test is a listed miss.

Faults
------

============================  ====================================  =============================================
fault                         change                                caught by
============================  ====================================  =============================================
dsff_no_pfet_keeper           keeper pfet removed                   dsff_x_high (61.7% at tt, 63.0% at ss)
dsff_no_nfet_keeper           keeper nfet removed                   not by dsff_x_low, see below
dsff_no_nfet_keeper_strike    the same patch                        dsff_x_low_restored (23.3% at tt, 22.5% at ss)
dsff_s2_cut                   both S2 stacks drain into their own   dsff_s2_capture (0 at both corners)
                              net
dsff_short_chain_separation   ID2's tied nfet removed, XMD2P        dsff_separation (101.3 ps at tt)
                              widened to 0.96 um
dsff_short_chain_set          the same patch                        not by dsff_no_1to0_within_tau_max, see below
============================  ====================================  =============================================

The figures in the last column come from the fault runs of the sign-off run of this release. Without the keeper nfet, X still stays low through the 10 us of ``dsff_x_low`` (2.2% of VDD at ss), because the two off precharge pfets in series leak less into X than the off samplers leak out. That fault stays open in ``signoff/pending``, and the strike row shows what the keeper nfet is for.

Without its tied nfet, ID2 gives a separation of 101.3 ps at tt and 144.0 ps at ss, but the filter edge of that copy is still 270.2 ps and 454.4 ps, so no pulse under tau_max_ps loses the 1 and the SET row cannot catch the patch. These figures come from the fault runs of the sign-off run. A patch with a separation of 152.7 ps at tt (tied nfet at L = 0.39 um) filters up to 316.6 ps in ``signoff sim`` of ``dsff_set`` on a drawn copy. The SET row catches a broken S2 instead, which ``tests/set.test`` shows with S2 cut off.

Layout
------

The cell is 56 sites wide (26.88 um), within the 27 um that fits between two taps of a row, and covers 89.51 um2. The first drawn gs_dsff_1 covered 70.33 um2, gs_sdff_1 covers 51.15 um2 and the kit's sky130hs dfxtp_1 27.17 um2. The cell grew by the second stacks of S1 and S2, the tied nfets of the three delay chains, the series keeper nfet and the latch's X nfet.

From left to right, the strips are the S1 closing chain, the S1 closing NAND, the two S1 stacks (nfets only, sharing X in the middle), the CLK precharge pfet, the D pin, the two S2 stacks with the CLKD precharge pfets above their CLKD gates, the S2 closing NAND, the S2 closing chain, the XB inverter, the keeper, ID2, the second stage, the latch and the output inverter. A tied nfet's gate is joined to VPWR by an li1 strip through the pfet row, where its column has no pfet. CLK runs on the met1 track at y = 2.405 um, X at 0.555 um, D at 0.925 um and CLKD at 1.665 um, and gate contacts reach these tracks through short vertical met1 jumpers. NP joins the two precharge strips on the track at 2.775 um. The D pin is an li1 strip through the nfet row and the gate levels only, so that it fits beside the precharge strip.
