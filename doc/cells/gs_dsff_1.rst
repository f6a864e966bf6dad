gs_dsff_1
=========

gs_dsff_1 is the dual-sampling flip-flop of Zhang and Shanbhag ("Dual-Sampling Skewed CMOS Design for Soft-Error Tolerance", Section III-A). It samples D twice after each rising edge of CLK, in a window opened by CLK and in a second window opened by CLK delayed through the chain ID2. The two samplers pull the same precharged node X, so a 1 is stored if D is high during either window. A 1-to-0 transient at D that is narrower than the separation between the windows cannot hide D from both, and is filtered.

Operation
---------

X is precharged high through two series pfets, gated by CLK and CLKD, so precharge starts only when both clocks are low. When CLK rises, sampler S1 (an nfet stack gated by CLK, D and CLKB) discharges X if D is high. CLKD rises one separation later and opens sampler S2 (gated by CLKD, D and CLKBD). Each closing signal is the NAND of X and its clock delayed through two inverters, so a window closes when D has stayed low and stays open once X has fallen. The second stage, the latch and the output inverter are those of gs_sdff_1.

==========  ==========
node        level after evaluation
==========  ==========
X           !D
Y           D
YB          !D
Q           D
==========  ==========

S2 never conducts while X precharges. The precharge path needs CLKD low and S2 needs CLKD high, so the two cannot overlap at any clock-high, and S2 keeps sampling after CLK falls until CLKD follows it. The clock therefore has to stay low for at least the separation plus the precharge time before the next edge.

Timing for SET filtering
------------------------

Ordinary capture needs only the S1 hold, since S1 stores the value in the first window. Filtering needs more. A falling D must stay high until S2 has sampled it, because a transient that hides D from S1 is only caught if D is still high in the S2 window. The test dsff-falling-d-within-separation shows the loss: with D falling 180 ps after the edge at tt and a 110 ps transient at the edge, a 0 is stored. Keep the data path's falling-D hold at least the separation plus the S2 hold, and keep CLK high for at least set_clock_high_ps. The precharge starts only when CLKD has fallen, so CLK must stay low for the separation plus the precharge time before the next edge.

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
NP      node between the two precharge pfets
CLKN    CLK after the first S1 closing-path inverter
CLKW    CLK after the second S1 closing-path inverter
CLKB    S1 closing signal, high during the S1 window
DN1     node inside ID2
CLKD    CLK delayed by ID2, opens the S2 window
CLKDN   CLKD after the first S2 closing-path inverter
CLKDW   CLKD after the second S2 closing-path inverter
CLKBD   S2 closing signal, high during the S2 window
N1A     S1 stack node below the CLK device
N1B     S1 stack node below the D device
N2A     S2 stack node below the CLKD device
N2B     S2 stack node below the D device
NB      node of the S1 closing NAND's nfet stack
NBD     node of the S2 closing NAND's nfet stack
NY      node of the second stage's nfet stack
Y       second-stage output, held by the latch
YB      complement of Y, drives the output inverter
======  ====================================================

Devices
-------

All devices are sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8. Only the devices that differ from gs_sdff_1 in size or purpose are listed. The layout takes every size from the schematic, so the two cannot drift apart.

===========  ==============================  =========  =========  =================================================
device       function                        W (um)     L (um)     reason
===========  ==============================  =========  =========  =================================================
XMD1N/P      ID2, first inverter             0.42/0.64  1.0        sets the separation at 232 ps at tt
XMD2N/P      ID2, second inverter            0.42/0.64  0.15       gives CLKD sharp edges, so S2 turns on as fast
                                                                   as S1
XMA2N/P      S1 closing path, second         0.42/0.64  0.55       window 1 covers the S1 hold with 58% margin at
             inverter                                              tt and 74% at ss
XME2N/P      S2 closing path, second         0.42/0.64  1.0        window 2 covers both holds with 15% margin at ss
             inverter
XMPRD,       series precharge pfets          0.96       0.15       the widest pfet of the row, since two in series
XMPRC                                                              must overpower the keeper nfet
XMS2C/D/S    S2 stack, CLKD, D and CLKBD     0.55       0.15       as S1
XMKP, XMKN   keeper pfet and nfet            0.42       1.0        weak enough for the series precharge to lift a
                                                                   low X against the nfet
===========  ==============================  =========  =========  =================================================

The keepers were first drawn at L = 0.5 um as in gs_sdff_1. signoff's logic check then failed at tt after a stored 1, and a patched copy showed X held at 0.75 V at start-up with both precharge pfets on, so the series precharge could not lift X against the keeper nfet. Both keepers were lengthened to 1.0 um.

The S2 window is sized by a rule from the second review of the plan. A pulse as wide as the separation that starts just before the S1 hold has passed hides D from S1 and ends one S1 hold after CLKD rises. S2 then needs its own hold to discharge X, so window 2 must cover the S1 hold plus the S2 hold. The bench measures the S2 hold with D rising 20 ps after the S1 window has closed, and the project's row ``dsff_window2_covers_holds`` holds window 2 to at least 1.15 times the sum at both corners. The S2 hold is longer than the S1 hold, most of all at ss.

Figures
-------

The figures below come from the whole sign-off run of this release (``signoff run signoff/gatedsampling.toml``, ``spec/values.csv``), on the extracted netlist.

====================================  ========  ========  ===============================
figure                                tt        ss        row
====================================  ========  ========  ===============================
separation_ps                         232.0     367.3     at least 200
window1_ps                            280.1     435.8
hold_ps                               177.2     250.3
window_minus_hold_ps                  102.9     185.5     at least 0
window2_ps                            526.3     832.8
hold2_ps                              204.9     456.4
window2_over_holds                    1.38      1.18      at least 1.15 (project row)
s1_capture, s2_capture                1, 1      1, 1      at least 1
contention_ps                         0         0         at most 1
set_clock_high_ps                     758.3     1200.1    reported
x_high_restored_pct                   91.4      84.9      at least 80
x_low_max_pct                         0.03      0.05      at most 20
x_low_restored_pct                    0.31      2.72      at most 20 (project row)
====================================  ========  ========  ===============================

The bench ``dsff_windows`` takes 24 to 26 ngspice runs a corner. One run with D low gives the separation and both windows, and it must store a 0, since it is the lower end of both captures and of the S2 hold. The captures are single runs, with D high only up to the close of the S1 window (and 20 ps before CLKD rises, if that is sooner) for S1, and only from 20 ps after the S1 window to the close of the S2 window for S2. A capture counts only when the D-low run stored a 0. The S1 hold is bisected with D falling before CLKD rises, so that S2 never sees it, and the S2 hold is bisected with D rising after the S1 window. Both ends of each bracket are simulated before the bisection starts, and a hold whose bracket does not hold a 0 at its lower end and a 1 at its upper end is not printed. window2_over_holds is printed only when both holds were measured.

The contention comes from one cycle with D held at 1. The bench writes every waveform of that cycle, and the script ``benches/contention.tcl`` reads the netlist that was simulated. It traces every transistor path from X to VPWR and from X to VGND, and integrates the time during which at least one path of each kind has all its gates past half swing in the conducting sense. The keeper transistors, gated by XB, are left out because they are sized to lose every fight. Since the paths come from the simulated netlist and not from the net names of the design, a precharge transistor wired to the wrong clock is seen.

The bench ``dsff_keeper`` takes 19 runs a corner. It repeats the gs_sdff_1 keeper bench 1 ns later, after both windows have closed at ss, and adds a strike that adds charge to a low X (as at a pfet drain). Its critical charge is found by bisection to 0.4 fC, and X is read 1 ns after a strike of half of it.

Tests
-----

``tests/dsff.test`` repeats one point of each figure in a separate deck, ``tests/cases/dsff_raw.spice``, and measures it from the written waveform. Each timing figure agrees with the bench within 1 ps, and each hold is bracketed 2 ps either side. The same file holds two tests of the clock-high. With CLK high for exactly set_clock_high_ps and D high only for the S2 hold plus 10 ps before the S2 window closes, the 1 is stored (dsff-late-s2-capture). With CLK high for 0.9 times set_clock_high_ps, a D seen only by S2 is still stored, because S2 goes on sampling until CLKD falls, so the test dsff-r2-short-clock, which expects the 1 to be lost, is a listed miss.

Three tests plant a bug in the schematic of a copy of the project and run ``dsff_windows`` on that schematic with ``signoff sim --schematic``.

=========================  ======================================  ==================================================
test                       planted bug                             expected result
=========================  ======================================  ==================================================
dsff-contention-rewired    precharge pfet XMPRD gated by CLK       contention_ps past the row's limit, and within 2 ps of the time CLK is low before CLKD falls in a raw run of the same schematic
dsff-windows-q-high        Q held at VPWR                          s1_capture and s2_capture 0, no hold and no ratio printed
dsff-windows-s1-cut        S1's D transistor gated by VGND         s1_capture 0, the S2 hold printed, no S1 hold and no ratio
=========================  ======================================  ==================================================

Faults
------

============================  =================================  =============================================
fault                         change                             caught by
============================  =================================  =============================================
dsff_no_pfet_keeper           keeper pfet removed                dsff_x_high (72% at tt, 69% at ss)
dsff_no_nfet_keeper           keeper nfet removed                not by dsff_x_low, see below
dsff_no_nfet_keeper_strike    the same patch                     dsff_x_low_restored (24% at tt, 23% at ss)
dsff_s2_cut                   S2 stack drains into its own net   dsff_s2_capture (0 at both corners)
dsff_short_chain_separation   first ID2 inverter at L = 0.7 um   dsff_separation (179.5 ps at tt)
============================  =================================  =============================================

The figures in the last column come from ``signoff sim`` in patched copies while the cell was drawn. Without the keeper nfet, X still stays low through the 10 us of ``dsff_x_low`` (1.7% of VDD at ss), because the two off precharge pfets in series leak less into X than the off samplers leak out. That fault stays open in ``signoff/pending``, and the strike row shows what the keeper nfet is for.

Layout
------

The cell is 44 sites wide (21.12 um), below the 27 um that fits between two taps of a row, and covers 70.33 um2. The kit's sky130hs dfxtp_1 covers 27.17 um2, and gs_sdff_1 covers 41.56 um2. The strips are placed as in gs_sdff_1. S1 and S2 sit on either side of a vertical X strip with the D pin between them, each closing NAND sits next to its sampler, and ID2, the keeper, the second stage, the latch and the output inverter follow to the right. CLK runs on the met1 track at y = 2.405 um and X on the track at y = 0.555 um, and their gate contacts reach these tracks through short vertical met1 jumpers.
