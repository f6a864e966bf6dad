gs_sdff_1
=========

gs_sdff_1 is a rising-edge D flip-flop built as the semidynamic flip-flop of Klass et al., with its conditional shut-off. It samples D once, in a short window after the rising edge of CLK, and is the single-sampler baseline against which the dual-sampling flip-flop gs_dsff_1 is measured.

Operation
---------

While CLK is low, node X is precharged high and the closing signal CLKB is high. When CLK rises, the sampler S1, an nfet stack gated by CLK, D and CLKB, discharges X if D is high. CLKB is the NAND of X and CLK delayed through two inverters, so the window closes after that delay when D is low, and stays open once X has fallen, which lets a captured 1 finish discharging X. The second stage pulls Y high through a pfet gated by X and low through an nfet stack gated by X and CLK. A static latch holds Y while CLK is low, and Q is driven from the latch's complement node YB.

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
N1A     S1 stack node below the CLK device
N1B     S1 stack node below the D device
NB      node of the closing NAND's nfet stack
NY      node of the second stage's nfet stack
Y       second-stage output, held by the latch
YB      complement of Y, drives the output inverter
======  ===============================================

Devices
-------

All devices are sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8.

===========  ============================  =========  =========  ================================================
device       function                      W (um)     L (um)     reason
===========  ============================  =========  =========  ================================================
XMA1N/P      closing path, first inverter  0.42/0.64  0.15
XMA2N/P      closing path, second inverter 0.42/0.64  0.40       long gate sets the window at 1.15 times the hold
                                                                 at ss or more (see below)
XMBN1/N2     closing NAND, nfets           0.42       0.15
XMBP1/P2     closing NAND, pfets           0.42       0.15
XMPRE        precharge pfet                0.84       0.15
XMS1C/D/S    S1 stack, CLK, D and CLKB     0.55       0.15       the widest nfet that the template's row holds
XMXBN/P      XB inverter                   0.42       0.15
XMKP         keeper pfet for the high      0.42       0.50       weak, so that S1 overrides it
             level
XMKN         keeper nfet for the low level 0.42       0.50       weak, so that the precharge overrides it
XMYC, XMYN   second stage nfet stack       0.42       0.15
XMYP         second stage pfet             0.64       0.15
XMLFN/P      latch feedback inverter      0.42       0.60       weak, so that the second stage overrides it
                                                                 at ss
XMLN/P       latch inverter                0.42       0.15
XMQN/P       output inverter               0.55/0.96  0.15
===========  ============================  =========  =========  ================================================

Node X carries 3.3 fF of wiring capacitance in the netlist that ``signoff extract`` writes, on top of its device capacitance. The S1 stack is held to 0.55 um because nfet diffusion must end 0.17 um of li1 spacing below the lower gate-contact level of the template.

The window was first sized on the schematic, where the second closing-path inverter at L = 0.3 um gave a window of 1.48 times the hold at tt and 1.32 times at ss. The extracted netlist adds junction and wiring capacitance to X, which slowed the hold more than the window, and the margin at ss fell to 11%. The second inverter was lengthened to 0.4 um, which restores the margin to 31% at ss and 49% at tt. On the schematic, a latch feedback at L = 0.3 um held Y at 0.72 V against the second stage at ss, so the feedback devices were lengthened to 0.6 um.

Figures
-------

The figures below come from ``signoff sim signoff/gatedsampling.toml sdff_windows`` and ``sdff_keeper`` at each corner, on the extracted netlist of this release.

====================================  ========  ========  ===============
figure                                tt        ss        specification
====================================  ========  ========  ===============
window_ps                             239.2     374.5
hold_ps                               160.9     285.2
window_minus_hold_ps                  78.3      89.4      at least 0
critical charge on X (fC)             13.9      11.7
x_high_restored_pct                   99.5      97.9      at least 80
x_low_max_pct                         0.004     0.71      at most 20
====================================  ========  ========  ===============

The bench ``sdff_windows`` measures the window with D held low, then finds the hold by bisection to under 1 ps on the time that D stays high after the edge. Both ends of the bracket are simulated first, D falling at the edge must store a 0 and D falling 400 ps after it a 1, and otherwise no hold is printed. It takes 12 ngspice runs a corner. The bench ``sdff_keeper`` stores a 0 with CLK stopped high, lets D rise after the window has closed so that X shares its charge with the stack nodes, and strikes X 200 ps later with a collected-charge pulse (tau = 50 ps). The critical charge is found by bisection, and X is read 1 ns after a strike of half of it. The bench then stores a 1 and watches X for 10 us with CLK stopped high and D fallen. It takes 12 ngspice runs a corner.

The test ``tests/sdff.test`` repeats one point of each figure at tt in a separate deck, ``tests/cases/sdff_raw.spice``, and measures it from the written waveform. The low level of X is compared at ss, where it moves enough to be told apart. The decks of both use the kit's ngspice start-up file, which selects HSPICE-compatible behaviour. The test sdff-windows-q-high runs ``sdff_windows`` on the schematic of a copy whose Q is held at VPWR, and expects the window but no hold to be printed.

Faults
------

Two faults of the specification remove one keeper device each, from the schematic and the layout together. In patched copies run with ``signoff sim`` while the cell was drawn, ``sdff_no_pfet_keeper`` left X at 71% of VDD at tt and 73% at ss, and ``sdff_no_nfet_keeper`` let X rise to 104% of VDD at ss, while it stayed at 9% at tt. signoff plants both on every run.

Layout
------

The cell is 26 sites wide (12.48 um) and covers 41.56 um2, against 27.17 um2 for the kit's sky130hs dfxtp_1. Devices sit in strips that share their contact columns, with the gates contacted at two levels between the rows. Vertical li1 strips in the breaks between strips join nfet and pfet contacts, and the long nets CLK, X, D and CLKB run on met1 tracks at y = 1.665, 1.295 and 2.775 um. The pins CLK, D and Q are vertical li1 strips on li1 tracks.
