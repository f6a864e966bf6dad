gs_sdff_1
=========

gs_sdff_1 is a rising-edge D flip-flop built as the semidynamic flip-flop of Klass et al., with its conditional shut-off. It samples D once, in a short window after the rising edge of CLK, and is the single-sampler baseline against which the dual-sampling flip-flop gs_dsff_1 is measured.

Operation
---------

While CLK is low, node X is precharged high and the closing signal CLKB is high. When CLK rises, the sampler S1, an nfet stack gated by CLK, CLKB and D and drawn as two parallel stacks, discharges X if D is high. CLKB is the NAND of X and CLK delayed through two inverters, so the window closes after that delay when D is low, and stays open once X has fallen, which lets a captured 1 finish discharging X. The second stage pulls Y high through a pfet gated by X and low through an nfet stack gated by X and CLK. A latch holds Y while CLK is low, and Q is driven from the latch's complement node YB. The latch's feedback nfet reaches VGND through an nfet gated by X, so the latch lets go of a low Y as soon as X falls, and the second stage raises Y without a fight.

==========  ==========
node        level after evaluation
==========  ==========
X           !D
Y           D
YB          !D
Q           D
==========  ==========

While Q already holds a 1 and a 1 is sampled again, Y is pulled low through X and CLK for the short time that X takes to fall, so Q may dip after the edge before it settles.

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

======  ===============================================
net     meaning
======  ===============================================
X       precharged dynamic node
XB      inverse of X, drives the keeper
CLKN    CLK after the first closing-path inverter
CLKW    CLK after the second closing-path inverter, closes the window
CLKB    S1 closing signal, high during the S1 window
N1A     first S1 stack, node below the CLK device
N1B     first S1 stack, node below the CLKB device
N1A2    second S1 stack, node below the CLK device
N1B2    second S1 stack, node below the CLKB device
NB      node of the closing NAND's nfet stack
NY      node of the second stage's nfet stack
NF      node between the latch's feedback nfet and its X nfet
Y       second-stage output, held by the latch
YB      complement of Y, drives the output inverter
======  ===============================================

Devices
-------

All devices are sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8. The nfets of one strip share a width, because a narrower gate beside a wider diffusion breaks the poly-to-diffusion spacing.

===========  ============================  =========  =========  ================================================
device       function                      W (um)     L (um)     reason
===========  ============================  =========  =========  ================================================
XMA1N/P      closing path, first inverter  0.42/0.64  0.15
XMA2N/P      closing path, second inverter 0.42/0.64  0.15       the doubled stack shortens the hold, so the
                                                                 window needs no long gate
XMBN1/N2     closing NAND, nfets           0.42       0.15
XMBP1/P2     closing NAND, pfets           0.42       0.15
XMPRE        precharge pfet                0.96       0.15       the widest pfet of the row
XMS1C/S/D    S1 stack, CLK, CLKB and D     0.55       0.15       the widest nfet of the row, and a second
                                                                 stack alike (XMS1C2, XMS1S2, XMS1D2)
XMXBN/P      XB inverter                   0.42       0.15
XMKP         keeper pfet for the high      0.42       1.0        weak, so that S1 overrides it
             level
XMKN         keeper nfet for the low level 0.42       1.0        weak, so that the precharge overrides it
XMYC, XMYN   second stage nfet stack       0.55       0.15
XMYP         second stage pfet             0.96       0.15       raises Y as soon as X falls
XMLFX        latch's X nfet                0.55       0.3        long enough that its pad sits beside the Y
                                                                 gate's pad
XMLFN/P      latch feedback                0.55/0.42  0.3        weak, so that the second stage overrides it
XMLN/P       latch inverter                0.55/0.96  0.15       drives YB and the output inverter fast
XMQN/P       output inverter               0.55/0.96  0.15
===========  ============================  =========  =========  ================================================

The first drawn cell rose about twice as slowly as it fell, because Y rose only 247 ps after X had fallen, against the latch's feedback nfet, and the long feedback gates loaded YB. In trials on extracted netlists with a second stack and a weaker feedback, run with a scratch deck of the bench's definition and not kept, the cell still gave 1.02 times dfxtp_1's CLK-to-Q at tt. The feedback nfet gated by X removes the fight, and with it the cell reaches 0.88 times dfxtp_1 at tt. The review of this change is kept in the design review, section "Review of the re-sized flip-flops".

Figures
-------

The figures below come from the whole sign-off run at e518df5 (``signoff run signoff/gatedsampling.toml``, each bench's log under build/signoff/gatedsampling/spec), on the extracted netlist.

====================================  ========  ========  ===============
figure                                tt        ss        specification
====================================  ========  ========  ===============
window_from_zero_ps                   122.2     197.2
window_from_one_ps                    142.3     238.4
window_ps                             122.2     197.2
hold_from_zero_ps                     82.8      129.7
hold_from_one_ps                      76.6      103.9
hold_ps                               82.8      129.7
window_minus_hold_ps                  39.4      67.5      at least 0
critical charge on X (fC)             17.2      14.1
x_high_restored_pct                   91.7      85.0      at least 80
x_low_max_pct                         0.013     0.016     at most 20
CLK-to-Q rise / fall (ps)             277.1     425.3
                                      / 195.3   / 318.2
sdff_over_dfxtp                       0.883     0.812     at most 1.0, and 0.7
                                                          (stretch)
energy a cycle (fJ)                   63.3      50.6
CLK pin (fF)                          8.50      8.42
sdff_energy_over_dfxtp                1.30      1.31      at most 1.0 (stretch)
====================================  ========  ========  ===============

The last five figures come from the bench ``flop_compare``, which is described with gs_dsff_1. Its conditions are a 400 MHz clock of 50% duty, 40 ps edges (10 to 90%) on CLK and D, and Q loaded by gs_inv_1 and 2 fF. The kit's sky130_fd_sc_hd__dfxtp_1, extracted alike, gives 310.5 / 313.9 ps at tt and 506.8 / 523.4 ps at ss, and 48.7 fJ a cycle at tt.

The bench ``sdff_windows`` measures the window with D low at the edge under test, once after a first edge has stored a 0 and once after it has stored a 1, and window_ps is the shorter of the two, so that window_minus_hold_ps sets the shorter window against the longer hold. It then finds the hold by bisection to under 1 ps on the time that D stays high after the edge. The hold is found twice, once after a first edge has stored a 0 and once after it has stored a 1, and hold_ps is the longer of the two. A run counts only if Q still holds the stored level at the edge under test. From a stored 1 the cell evaluates again, so a D that falls too early lets the second stage pull Y low and Q falls to 0. Q = 1 after the cycle is therefore the pass from either start. Both ends of each bracket are simulated first, D falling at the edge must store a 0 and D falling 400 ps after it a 1, and otherwise that hold is not printed. hold_ps is printed only when both holds were measured. It takes 24 ngspice runs a corner. The bench ``sdff_keeper`` stores a 0 with CLK stopped high, lets D rise after the window has closed so that X shares its charge with the stack nodes, and strikes X 200 ps later with a collected-charge pulse (tau = 50 ps). The critical charge is found by bisection, and X is read 1 ns after a strike of half of it. The bench then stores a 1 and watches X for 10 us with CLK stopped high and D fallen. It takes 12 ngspice runs a corner.

The test ``tests/sdff.test`` repeats one point of each figure at tt in a separate deck, ``tests/cases/sdff_raw.spice``, and measures it from the written waveform. The low level of X is compared at ss, where it moves enough to be told apart. The decks of both use the kit's ngspice start-up file, which selects HSPICE-compatible behaviour. The hold cases start from the stored level that gives the longer hold, with the bench's first edge. The test sdff-windows-q-high runs ``sdff_windows`` on the schematic of a copy whose Q is held at VPWR, and expects only the window from a stored 1 to be printed, since the first edge stores no 0. ``tests/windows.test`` runs the bench with plain ngspice on a model cell whose holds from a stored 0 and a stored 1 are set apart by 30 ps, in both orders, and expects the longer as hold_ps. On a model whose first edge stores nothing, it expects no hold from that start and no hold_ps. The test sdff-hold-one-transition starts from a stored 0 and lets D fall in 0.5 ps steps across the hold, and expects Q to cross half swing at most once while CLK is high. With D falling 82.8 and 83.3 ps after the edge at tt, X stays near 0.8 V for about 1 ns, and Q rises to a full 1 and falls back to 0 while CLK is still high, so the test is a listed miss. The band lies at the hold boundary, so the hold that Liberty states must cover it.

The bench ``sdff_set`` drives D from gs_inv_1 and strikes the driver's nfet drain on the same grid as ``dsff_set`` of gs_dsff_1, with a 1 stored, at tt. Three points with a 1-to-0 pulse at D narrower than tau_max_ps lost the 1 (errors_1to0_tau_max, reported by a stretch row, from ``signoff sim`` of this release). The kit's sky130_fd_sc_hd__dfxtp_1 also loses 3 points in ``dfxtp_set``, while gs_dsff_1 loses none. The SET study in ``doc/study/set.rst`` gives the maps.

Faults
------

Two faults of the specification remove one keeper device each, from the schematic and the layout together. In the fault runs of the sign-off run of this release, ``sdff_no_pfet_keeper`` left X at 67.7% of VDD at tt and 66.5% at ss, and ``sdff_no_nfet_keeper`` let X rise to 36.4% of VDD at ss, while it stayed at 4.2% at tt.

Layout
------

The cell is 32 sites wide (15.36 um) and covers 51.15 um2, against 41.56 um2 for the first drawn cell and 27.17 um2 for the kit's sky130hs dfxtp_1. It grew by the second S1 stack and the latch's X nfet. Devices sit in strips that share their contact columns, with the gates contacted at two levels between the rows. From left to right, the strips are the closing path, the closing NAND, the two S1 stacks (nfets only, sharing X in the middle), the precharge pfet, the D pin, the keeper, the second stage, the latch and the output inverter. CLK runs on the met1 track at y = 2.405 um, X at 0.555 um and D at 0.925 um, and gate contacts reach these tracks through short vertical met1 jumpers. CLKB joins the closing NAND's two ends on the track at 2.775 um, and Y reaches its latch gate on the track at 1.665 um. The pins CLK, D and Q are vertical li1 strips on li1 tracks.
