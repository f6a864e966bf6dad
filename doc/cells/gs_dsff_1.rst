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

S2 never conducts while X precharges. The precharge path needs CLKD low and S2 needs CLKD high, so the two cannot overlap at half swing. Within CLKD's fall both have their gates past threshold for a few tens of ps, but X is then just below ground and S2 feeds it rather than draining it; the bench states the charge (crowbar_fc, under Figures). The keeper nfet of X reaches VGND through an nfet gated by CLKD, so it is off whenever the precharge is on and the two never fight. The latch's feedback nfet reaches VGND through an nfet gated by X, so the latch lets go of a low Y as soon as X falls, and the second stage raises Y without a fight.

S1 is gs_sdff_1's sampler, so that gs_dsff_1 is gs_sdff_1 with S2 added and the two compare point for point. Its closing chain is two plain inverters, as in gs_sdff_1, with pfets of 0.42 um in place of 0.64 um. X is larger here than in gs_sdff_1, so its S1 hold is longer, and the narrower pfets keep the S1 window less its hold within a quarter of gs_sdff_1's at both corners.

ID2 and the S2 closing chain use long nfets whose gates are tied to VPWR, in series with the pull-down of one inverter each, so that they slow one edge without loading a clock with a long gate. In ID2, the tied nfet delays the rising edge of CLKD by the separation, which is longer than the widest 1-to-0 pulse that a strike of 100 fC puts at D. The falling edge of CLKD is not delayed beyond two inverters, so the precharge starts soon after CLK falls. In the S2 closing chain, the tied nfet delays the closing edge, while the re-arming edge after CLK falls is fast.

Clock timing
------------

The cell needs CLK low for long enough that X is precharged before the next edge. That time is counted from CLK falling, through the falling delay of CLKD (clkd_fall_ps) and the precharge through both pfets. The closing signals CLKB and CLKBD re-arm faster. The shortest CLK-low is the largest of three bisections of the bench ``flop_compare``: a 0 stored after a 1 (the precharge), and S1 alone and S2 alone each storing a 1 after a 0. Each trial uses a 50% clock, CLK high for as long as it is low, for the cycle before the edge under test and the cycle after it. A trial passes only if Q holds the old value before that edge and the new one just before the next rising edge, so a clock too short for the first edge fails. In the sign-off run at e518df5, the precharge sets the shortest CLK-low at 414 ps at tt, with S2 alone close behind at 412 ps, so the cell runs with a 1 GHz clock of 50% duty at tt. At ss it is 710 ps, set by S2 alone. With CLK high for no longer than it is low, CLKD rises only a separation (454 ps at ss) after CLK, and S2 samples on only until CLKD falls soon after CLK. The precharge alone needs 578 ps at ss.

Ordinary capture needs only the S1 hold, since S1 stores the value in the first window. SET filtering needs more. A falling D must stay high until S2 has sampled it, because a transient that hides D from S1 is caught only if D is still high in the S2 window. The test dsff-falling-d-within-separation shows the loss. Keep the data path's falling-D hold at least the separation plus the S2 hold. Since CLKD falls soon after CLK, S2 stops sampling when CLK falls, so SET filtering also needs CLK high for at least set_clock_high_ps, the separation plus the S2 window.

A rising D is still stored by S2 until its window closes, so the hold for a rising D is rise_hold_ps, 448.0 ps at tt and 800.6 ps at ss. Two gs_dsff_1 with no logic between them therefore do not shift.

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

All devices are sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8. The layout takes every size from the schematic, so the two cannot drift apart. The devices of one row in a strip share a width, because a narrower gate beside a wider diffusion breaks the poly-to-diffusion spacing, and the two devices of one column share a length.

=============  ===============================  =========  =========  ===========================================
device         function                         W (um)     L (um)     reason
=============  ===============================  =========  =========  ===========================================
XMA1N/P        S1 closing chain, first stage    0.42       0.15       a short gate on CLK
XMA2N/P        S1 closing chain, second stage   0.42       0.15       pfets narrower than gs_sdff_1's 0.64 um, so
                                                                      that the window covers the longer S1 hold
XMD1N/P        ID2, first stage                 0.42/0.96  0.15       the wide pfet lets CLKD fall soon after CLK
XMD1T          its tied nfet                    0.42       1.4        sets the separation above the widest pulse
                                                                      of the sweep at D
XMD2N/P        ID2, second stage                0.42/0.64  0.15       gives CLKD a sharp rising edge
XME1N/P        S2 closing chain, first stage    0.42       0.15
XME1T          its tied nfet                    0.42       1.0        delays the closing of the S2 window
XME2N/P        S2 closing chain, second stage   0.42       0.18       lengthens the S2 window, see below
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

The S2 window is held by a rule from the second review of the plan. A pulse as wide as the separation that starts just before the S1 hold has passed hides D from S1 and ends one S1 hold after CLKD rises. S2 then needs its own hold to discharge X, so window 2 must cover the S1 hold plus the S2 hold. The bench measures the S2 hold with D rising at the separation plus the S1 hold, where the latest such pulse narrower than the separation ends, and the project's row ``dsff_window2_covers_holds`` holds window 2 to at least 1.15 times the sum at both corners. A longer tied nfet in the S2 closing chain hardly lengthens window 2, because its channel first takes the charge of CLKDN. CLKDN therefore falls slowly, and the threshold of the second stage sets the close of the window. In trials on drawn copies, run with ``signoff sim`` of dsff_windows from the start-up state and not kept, gates of 0.18 um in that stage lengthened window 2 by 23 ps at tt and gates of 0.25 um by 79 ps.

The sizes were chosen by extracting drawn copies and running the benches of this section on each. A single S2 stack left S2 unable to store a 1 in its window, and a 0.84 um keeper pfet, which would have raised x_high_restored_pct at ss to 93%, lengthened both holds until window 2 covered them only 1.13 times at tt. The reviews of these changes are kept in the design review, sections "Review of the re-sized flip-flops" and "Review of the windows change".

Figures
-------

The figures below come from the whole sign-off run at e518df5 (``signoff run signoff/gatedsampling.toml``, each bench's log under build/signoff/gatedsampling/spec), on the extracted netlist. The cell's circuit is that of 8e85bc8.

====================================  ========  ========  ===============================
figure                                tt        ss        row
====================================  ========  ========  ===============================
separation_ps                         268.1     454.2     at least 200
clkd_fall_ps                          94.0      139.9
window1_from_zero_ps                  138.2     224.0
window1_from_one_ps                   152.8     254.6
window1_ps                            138.2     224.0
hold_from_zero_ps                     97.9      155.2
hold_from_one_ps                      89.2      111.9
hold_ps                               97.9      155.2
window_minus_hold_ps                  40.3      68.8      at least 0
window2_from_zero_ps                  287.3     506.5
window2_from_one_ps                   301.7     531.6
window2_ps                            287.3     506.5
hold2_rise_ps                         366.0     609.3
hold2_from_zero_ps                    147.3     225.7
hold2_from_one_ps                     105.8     162.6
hold2_ps                              147.3     225.7
window2_over_holds                    1.17      1.33      at least 1.15 (project row)
rise_hold_ps                          448.0     800.6     reported
s1_capture, s2_capture                1, 1      1, 1      at least 1
contention_ps                         0         0         at most 1
crowbar_fc (fC)                       1.8e-6    2.3e-5    reported, see below
crowbar_at_node_fc (fC)               0.203     0.156     reported, see below
set_clock_high_ps                     555.4     960.6     reported
x_high_restored_pct                   90.8      84.7      at least 80
x_low_max_pct                         0.03      0.04      at most 20
x_low_restored_pct                    2.27      7.32      at most 20 (project row)
====================================  ========  ========  ===============================

S1's window less its hold is 40.3 ps at tt and 68.8 ps at ss, against 39.4 ps and 67.5 ps for gs_sdff_1 in the same run, so S1 samples as gs_sdff_1 does. Both windows are shorter after a stored 0 than after a stored 1, by 14.6 ps and 14.4 ps at tt, and both holds are longer after a stored 0. After a stored 1 the nodes of both sampler stacks were discharged with X and sit near 0 V, and X shares its charge with them when CLK rises. After a stored 0 the stack nodes sit near 1 V, and X stays near VPWR, so S2 needs D high for 147.3 ps at tt to discharge X past the point where the second stage raises Y, against 105.8 ps from a stored 1.

rise_hold_ps is the latest time after the edge at which D, low at the edge after a stored 0, may rise and stay high and still be stored at that edge, found by bisection between the edge and 100 ps after the S2 window closes.

The bench ``flop_compare`` sets the cell beside gs_sdff_1 and the kit's sky130_fd_sc_hd__dfxtp_1, all three extracted, with a 400 MHz clock of 50% duty, 40 ps edges (10 to 90%) on CLK and D, and each Q loaded by gs_inv_1 and 2 fF. CLK-to-Q runs from CLK to Q at half swing. The energy a cycle is taken with D held at 0, from the cell's own supply plus C·V² of the charge that the CLK pin draws. The table's figures come from the sign-off run at e518df5.

====================================  ========  ========  ===============================
figure                                tt        ss        row
====================================  ========  ========  ===============================
CLK-to-Q rise / fall (ps)             309.7     482.5
                                      / 191.1   / 307.4
dsff_over_dfxtp                       0.986     0.922     at most 1.1
dsff_over_sdff                        1.117     1.134     at most 1.1 (stretch)
energy a cycle (fJ)                   152.4     121.4
CLK pin (fF)                          12.0      11.8
dsff_energy_over_sdff                 2.41      2.40      at most 2.0, open
dsff_clock_low_precharge_ps           414       578
dsff_clock_low_s1_ps                  212       332
dsff_clock_low_s2_ps                  412       710
dsff_min_clock_low_ps                 414       710       at most 600 (tt), 800 (ss),
                                                          500 at tt (stretch)
====================================  ========  ========  ===============================

The energy row is open. The cell's supply energy is 113.7 fJ a cycle at tt, against 35.8 fJ for gs_sdff_1, because the delayed clock CLKD, the S2 closing chain and the S2 closing signal switch every cycle as a second clock tree. Re-sizing brought the ratio down from 2.74, which ``flop_compare`` gave at tt on the first drawn cells. In a trial on a drawn copy with narrower ID2 and precharge pfets, run with a scratch deck of the same definition and not kept, the ratio reached 2.33 only by giving up about 100 ps of the CLK-low margin at ss. The windows change added 0.6 fJ a cycle at tt. Reaching 2.0 needs a change of the circuit, such as one closing chain serving both samplers.

The bench ``dsff_windows`` takes 58 ngspice runs at tt and 63 at ss. One run with D low from the start-up state gives the separation and the falling delay of CLKD, and it must store a 0, since it is the lower end of both captures. Both windows are measured with D low at the edge under test, once after a first edge has stored a 0 and once after it has stored a 1, and window1_ps and window2_ps are the shorter of each pair, so that window_minus_hold_ps, window2_over_holds and set_clock_high_ps set the shorter windows against the longer holds. The captures are single runs from the start-up state, with D high only up to the close of the shorter S1 window (and 20 ps before CLKD rises, if that is sooner) for S1, and only from 20 ps after the start-up state's S1 window to the close of the shorter S2 window for S2. A capture counts only when the D-low run stored a 0. Each hold is found twice, once after a first edge has stored a 0 and once after it has stored a 1, and hold_ps and hold2_ps are each the longer of their two. A run counts only if Q still holds the stored level at the edge under test. From a stored 1 the cell evaluates again, so a D that falls too early leaves X high, the second stage pulls Y low and Q falls to 0. Q = 1 after the cycle is therefore the pass from either start. The S1 hold is bisected with D falling before CLKD rises, so that S2 never sees it. Both S1 holds are found first, and the S2 hold is then bisected with D rising at hold2_rise_ps, the separation plus hold_ps. Both ends of each bracket are simulated before the bisection starts. The lower end of the S1 hold is D falling at the edge, and that of the S2 hold is D never high. A hold whose bracket does not hold a 0 at its lower end and a 1 at its upper end is not printed. hold_ps and hold2_ps are printed only when both of their holds were measured, and window2_over_holds only when both were printed. Without hold_ps the S2 holds are not run, and they are also not run when the S2 window closes less than 40 ps, the ramp of D, after hold2_rise_ps. rise_hold_ps takes 12 runs at each corner, the two ends of its bracket and 10 steps. It is run only when D rising 100 ps after the S2 window closes ends its ramp before CLK falls.

The contention comes from one cycle with D held at 1. The bench writes every waveform of that cycle, and the script ``benches/contention.tcl`` reads the netlist that was simulated. It traces every transistor path from X to VPWR and from X to VGND, and integrates the time during which at least one path of each kind has all its gates past half swing in the conducting sense. The keeper transistors, gated by XB, are left out because they are sized to lose every fight. Since the paths come from the simulated netlist and not from the net names of the design, a precharge transistor wired to the wrong clock is seen. Nets joined by resistors are one net, so the pieces that an RC extraction makes of X (``x__*``) and of the rails are traced as X and the rails. The script fails, and prints no figure, when X, XB or a rail is no net of the cell, when a net named ``x__*`` is joined to X by no resistor, when a path would pass more than six transistors, or when it finds no pull-up or no pull-down path on X, since each of these would otherwise read 0 ps and pass the row. Where no pull-down path on X passes a transistor gated by CLKD, as in a copy with S2 cut off, the script prints contention_ps alone, since no crowbar charge can pass through S2. It cannot tell a net that was renamed to X from X itself. With ``parasitics = "rc"`` (not the project's setting), in a trial run of the bench at tt from a scratch copy of the configuration that was not kept, the script found the same 2 pull-up and 4 pull-down paths and read contention_ps = 1.000 ps, at the row's limit: the wires delay the pieces of CLK so that XMPRC's gate is still below half swing for 1 ps while those of XMS1C and XMS1C2 are past it.

Half swing does not see two transistors on one gate net conducting together within that net's edge. The precharge pfets XMPRD and XMPRD2 and the S2 nfets XMS2C and XMS2C2 share CLKD, and during CLKD's fall after a stored 1 CLKD lies between 0.5 V and VDD less 0.5 V, where both could conduct, for 46 ps at tt and 65 ps at ss in the runs named above. The row keeps half swing (design review, third review, F1), and the bench states the crowbar charge beside it:

- crowbar_fc is the integral over the D-high cycle of the smaller of two currents: the current that the pull-up paths of X (the precharge) carry from VPWR into X, and the current that the pull-down paths through a transistor gated by CLKD (S2) carry from X to VGND. A group of paths carries through, at each moment, the smallest of the currents of its cuts, or 0 if that flows the other way. A cut is the set of the group's transistors at one place along its paths, counted from X or from the rail: XMPRC, then XMPRD with XMPRD2 for the precharge, and the CLKD, the CLKBD and the D nfets of both stacks for S2. So charge that NP gives to X, or that X gives to the inner nodes of S2, does not count.
- crowbar_at_node_fc is the same integral with each group's current taken only at its cut next to X, XMPRC against XMS2C with XMS2C2.

Each current is the channel current id of one transistor. ngspice gives its size, and its direction is from the higher of the transistor's channel terminals to the lower. signoff renumbers extracted transistors, so the deck asks the script for their names in the netlist of the run folder and saves those currents with every node.

crowbar_fc is 1.6e-6 fC at tt and 2.2e-5 fC at ss. While CLKD lies between those levels, X is 29 to 85 mV below ground at tt (30 to 71 mV at ss), pulled there when CLK fell, so S2 feeds X instead of draining it, and by the time X is back above ground CLKD is under 0.3 V. The charge at X is 0.207 fC at tt (at most 7.8 uA) and 0.160 fC at ss. Of it, 0.177 fC at tt and 0.134 fC at ss flow after CLK has fallen while CLKD is still above VDD less 0.3 V, before the CLKD pfets conduct: it is charge of NP, shared into X through XMPRC, that S2 drains while X is a few mV above ground. That is the quantity of the review's probe run (about 0.24 fC and 7 uA), and it is not drawn from VPWR at the time. Either charge is under 0.3 fC a cycle, under 0.5 fJ against the cell's 113 fJ a cycle. On the planted copy whose precharge pfets XMPRD and XMPRD2 are gated by CLK (dsff-contention-rewired), the precharge fights S2 for 54 ps, and crowbar_fc reads 0.48 fC and crowbar_at_node_fc 1.65 fC.

The bench ``dsff_keeper`` takes 19 runs a corner. It repeats the gs_sdff_1 keeper bench 1 ns later, after both windows have closed at ss, and adds a strike that adds charge to a low X (as at a pfet drain). Its critical charge is found by bisection, and X is read 1 ns after a strike of half of it.

The bench ``flop_compare`` takes 13 ngspice runs a corner. One run holds the comparison, and each of the others is one step of the three CLK-low bisections at once, on three more copies of the cell. Each bisection runs from 60 ps to 1500 ps of CLK-low to within 2 ps, with both ends simulated, and a bisection whose lower end passes or whose upper end fails prints no figure. Each trial clock has a 50% duty cycle, and Q is read 5 ps before the rising ramp of the edge under test starts and 5 ps before that of the next edge starts.

Tests
-----

``tests/dsff.test`` repeats one point of each figure in a separate deck, ``tests/cases/dsff_raw.spice``, and measures it from the written waveform. Each timing figure agrees with the bench within 1 ps, and each hold is bracketed 2 ps either side, with D rising for the S2 hold at separation_ps plus hold_ps, after the bench's first edge has stored the level that gives the longer hold. D rising once 2 ps before rise_hold_ps after a stored 0 is stored, and 2 ps after it is not. The same file holds two tests of the clock-high. With CLK high for exactly set_clock_high_ps and D high only for the S2 hold plus 10 ps before the S2 window closes, the 1 is stored (dsff-late-s2-capture). With CLK high for 0.9 times set_clock_high_ps, a D seen only by S2 is still stored, because S2 goes on sampling until CLKD falls, so the test dsff-r2-short-clock, which expects the 1 to be lost, is a listed miss.

The test dsff-crowbar-raw repeats the crowbar charges at tt in a deck of its own, ``tests/cases/dsff_crowbar.spice``, on the schematic with 0 V sources at both ends of the precharge and of S2, saving the channel currents of their nine transistors by their schematic names. Over the cycle, which starts and ends with X precharged, each end's channel current, with the direction that the nodes' levels give it, carries the charge of its source within 0.2% (0.819 fC against 0.818 fC from X into S2, where the size alone would give 2.594 fC). Formed again from those currents, the charge at X is 0.2051 fC with its largest current between CLK's fall and the end of CLKD's fall, and ``dsff_windows`` run on the same schematic gives 0.2051 fC (within 10% is required); the charge from rail to rail is 2.8e-7 fC in both, under 1% of the charge at X. On the schematic about half of the charge at X flows while CLK is high, as NP, pushed above VDD by CLK's rise, leaks into X through the off XMPRC while S2 holds X low, so the schematic's 0.2051 fC and the extracted 0.207 fC agree by chance; the test compares each simulation with the bench on the same netlist. The test adds a run of the bench on the schematic at tt (22 transient runs in one ngspice) and the deck's one run, about 50 s of CPU.

``tests/contention.test`` runs the script on small cells of ``tests/cases/contention`` with written waveforms. Besides the half-swing cases, a cell whose pull-up or pull-down does not reach X, a node or keeper gate that the cell lacks, a piece of X that no resistor joins to X and a path longer than the search depth each fail, and the script then exits non-zero and prints no figure; a cell whose X and VGND are split into pieces joined by resistors is traced as one net. The crowbar cases, on a cell with a precharge and a sampler that share a gate net, put X 0.1 mV either side of the sampler's inner node and NP 0.1 mV either side of VPWR, each of which turns a current round, make either group the smaller, starve one end of a path, and feed a missing or garbled current, a sampler gate that gates no pull-down or that the cell lacks, and a transistor shared with a pull-down outside the sampler.

Three tests plant a bug in the schematic of a copy of the project and run ``dsff_windows`` on that schematic with ``signoff sim --schematic``.

=========================  ======================================  ==================================================
test                       planted bug                             expected result
=========================  ======================================  ==================================================
dsff-contention-rewired    precharge pfets XMPRD and XMPRD2        contention_ps past the row's limit, and within 2 ps
                           gated by CLK                            of the time CLK is low before CLKD falls in a raw
                                                                   run of the same schematic
dsff-windows-q-high        Q held at VPWR                          s1_capture and s2_capture 0, no hold and no ratio
                                                                   printed
dsff-windows-s1-cut        S1's D transistors gated by VGND        s1_capture 0, no hold and no ratio printed
=========================  ======================================  ==================================================

``tests/windows.test`` runs ``dsff_windows`` with plain ngspice on a model cell whose holds from a stored 0 and a stored 1 are set apart by 30 ps, in both orders, with the operating point at the level of the shorter hold. It expects the longer of each pair as hold_ps and hold2_ps, hold2_rise_ps within 2 ps of separation_ps plus hold_ps, and window_minus_hold_ps and window2_over_holds taken from them. An S2 hold 6 ps shorter than the S2 window left after hold2_rise_ps is found. One 6 ps longer, from either stored level, is not, since D high to the close of the window then stores a 0. On a model whose first edge stores nothing, and on one whose S1 hold from a stored 0 is 5 ps past its bracket, it expects no S1 hold from that start and no figure of the S2 holds. A model whose S2 window closes 35 ps after hold2_rise_ps prints hold2_rise_ps and no S2 hold. The model counts a rising D only until the S2 window closes, and rise_hold_ps is expected within 2 ps of that close less the hold from a stored 0. No rise_hold_ps is printed where the latest stored rise is 5 ps before the edge or 105 ps after the close, where D rising 100 ps after the close would end its ramp 5 ps after CLK falls, or where the first edge stores nothing. On a model whose windows close 15 ps sooner after a stored 0, or after a stored 1, the bench prints the shorter window of each pair and takes window_minus_hold_ps, window2_over_holds and set_clock_high_ps from it. No window is printed where a first edge stored nothing or a window never closed, and an S2 hold that fits the longer S2 window but not the shorter one is not found.

The test dsff-hold-one-transition starts from a stored 0 and lets D fall in 0.5 ps steps across the hold, and expects Q to cross half swing at most once while CLK is high. It passes. ``tests/flop_compare.test`` checks the bench's own arithmetic and its bisections on recorded logs, compares dfxtp_1's CLK-to-Q, CLK pin and energy a cycle with the kit's Liberty at the same slew and load, and runs the bench on two planted copies. With the landed schematics put back, CLK-to-Q and energy fail their rows, while the shortest CLK-low of those schematics without wiring stays at 566 ps, inside its row, so that test is a listed miss. A drawn copy whose CLK precharge pfet is narrowed to 0.42 um and lengthened to 0.3 um needs 954 ps of CLK-low at tt, past its row (flop-compare-weak-precharge). The tests flop-sim-clock-low-stored and flop-sim-clock-low-lost repeat the shortest CLK-low at tt in a deck of their own, ``tests/cases/flop_compare/clock_low.spice``, with a 50% clock built from a pulse source and 1 ps steps. The 0 after a 1 is stored at the bench's dsff_min_clock_low_ps and lost 4 ps below it, which covers the bisection's 2 ps and the 1 ps by which this deck has found the edge below the bench's.

SET filtering
-------------

The bench ``dsff_set`` drives D from gs_inv_1 and injects the collected-charge current of "Dual-Sampling Skewed CMOS Design for Soft-Error Tolerance" (Section II, equation 1) at the driver's output. A strike at the driver's nfet drain removes charge and gives a 1-to-0 pulse at D while a 1 is stored, and a strike at its pfet drain adds charge and gives a 0-to-1 pulse while a 0 is stored. The time constant tau is 50 ps, the value of the project's first injection runs. With it, 0 to 100 fC gives pulses at D from none to about 246 ps at tt, so the grid covers both sides of tau_max_ps. The pulse at D grows only with the logarithm of the charge once D is driven past the driver's junctions, so the searches below go to charges of several pC to reach wider pulses.

Each point is a transient with a 2 ns clock of 50% duty. The first edge stores the opposite value, D takes the stored value as CLK falls, and the strike falls within one period around the second edge. Q is read 50 ps before the third edge, since after a pulse that hides D from S1, Q can fall and recover late in the high phase. Before the grid, the bench checks with no strike that the cell stores 1, 0 and 1 at this period, and measures the separation and the S1 window for its own counts. The grid is 6 charges (0 to 100 fC) by 16 strike times (every 125 ps from 875 ps before the edge) for each stored value.

Searches add aimed points. The charge of a pulse just under tau_max_ps (196 ps) is found by bisection, the starts of that pulse are scanned in 10 ps steps for those that hide D from S1 (X still above half swing when CLKB falls), and the latest hiding start is bisected to 1 ps. A pulse of about 0.6 times tau_max_ps is placed at its earliest hiding start in the same way. Where no start hides it, the target is widened in 10 ps steps. At both corners a pulse of about 120 ps hides D from S1 without widening. A pulse of 0.95 times the separation is placed at its latest hiding start. The 0-to-1 exposure is the latest start after the edge at which a 100 fC pulse is still stored, by bisection.

Pulses of 0.5, 0.75 and 0.95 times the separation are placed across the S1 window. Each starts 10 ps before the edge, in the middle of the window, and 20 ps before the window closes, so that every one overlaps the window. The charge of each fraction is found once by bisection on the width with the strike 50 ps before the edge, since the width changes by only a few ps with the start. A placed pulse that comes out as wide as the separation is sized again at its own start, and the bench fails if a placed pulse is still not narrower than the separation or misses the window. At tt the nine pulses are 134.6 to 254.1 ps wide, and at ss 225.6 to 429.8 ps. They count in cases_narrow with the grid and the other aimed points, so that the row no longer rests on where the grid lands.

The filter edge is the widest 1-to-0 pulse that still stores the 1. Near the latest hiding start, S1 has pulled X part of the way down before the pulse, and the keeper nfet completes the discharge once CLKD rises, so the 1 is stored at any width. An earlier start ends the pulse sooner in the S2 window. The worst start lies between the two, 26.5 ps after the edge at tt. On the landed cell the loss was not monotonic in the start, so the start is scanned rather than bisected.

The search strikes coarse starts 10 ps apart, from 5 ps before the latest hiding start down to the edge, and raises the charge 4 times a step until one of them loses the 1. The bracket is halved until the coarse starts that lose are neighbours. A bisection on the charge then strikes each trial charge at five starts 2 ps apart around the worst start, and the worst start moves to the middle of the starts that lost, so that the window follows the loss as it narrows. Finally the kept charge is struck at every coarse start too, and a loss there would move the window and resume the bisection. filter_edge_ps is the narrowest pulse of the kept charge over all the starts at which it was struck, and filter_start_ps is the start at which the lost charge, within 0.5% of the kept one, lost the 1. The 1 is therefore stored from every coarse start and from every start within 4 ps of the worst start, 2 ps apart. A loss confined to less than 2 ps of start, or one more than 4 ps from the worst start that falls between two coarse starts, would not be seen.

===========================  ========  ========  ===========================================
figure                       tt        ss        row
===========================  ========  ========  ===========================================
errors_1to0_narrow           0         0         at most 0
errors_1to0_tau_max          0         0         at most 0
cases_narrow                 25        29        at least 8
cases_hidden                 7         3         at least 2
errors_0to1                  11        20        reported
filter_edge_ps               448.6     above
                                       568.4
filter_start_ps              26.5
exposure_0to1_ps             490.8     840.5
separation_ps (this bench)   268.7     453.2
===========================  ========  ========  ===========================================

These figures come from the sign-off run at e518df5. The bench writes every point, grid, aimed and search alike, to ``errormap.csv`` in its run folder. Errors are counted over every point at D, while the case counts take grid and aimed points only. At tt, cases_hidden holds two grid points of 40 fC, the two pulses of the tau_max_ps search and three of the narrow pulses. At ss it holds one grid point of 20 fC, whose pulse of 56 ps hides D from S1, and the two pulses of the tau_max_ps search. S2 stores the 1 at every one of them.

The filter reaches past the separation by 180 ps at tt, because S2 still stores the 1 for a pulse that ends early enough in the S2 window. At ss no charge up to the search's ceiling of 25.6 pC loses the 1, so the bench prints filter_edge_above_ps, the narrowest pulse of the largest charge struck (16.3 pC), as a lower bound. Charges of this size drive D far below ground (about -25 V at 13.4 pC in a scratch run of the landed cell), so the filter edge at ss is set by the swing of D rather than by S2. The same grid at tt gives 3 errors under tau_max_ps for gs_sdff_1 (``sdff_set``) and 3 for sky130_fd_sc_hd__dfxtp_1 (``dfxtp_set``) in the same run, while gs_dsff_1 gives none. The SET study in ``doc/study/set.rst`` gives the maps.

The bench took 579 runs at tt and 567 at ss. The grid takes 198 of them and the check one. The search of the pulse under tau_max_ps took 122 at tt and 132 at ss, the pulse of 0.95 times the separation 56 and 72, the narrow pulses 41 and 44, the filter edge 147 and 106, and the exposure 14 at both. The bench splits the runs over the cores that it may use, one ngspice process in pipe mode and one run folder a worker, each worker running up to 32 grid points or one search. It takes as many workers as ``nproc`` counts, so ``taskset`` limits them.

The bench ``dsff_sweep`` runs the same engine on one row of that grid, a stored 1 struck at the driver's nfet drain with the grid's largest charge, 100 fC, at each of the 16 strike times. It then strikes 8 more times, 12.5 ps apart within 50 ps of the strike that gave the widest pulse, since the grid's steps miss the peak by a few ps. It prints widest_pulse_ps, the widest 1-to-0 pulse at D over all these points wherever it lies against the clock, separation_ps from its own check, and separation_margin_ps, the separation less the widest pulse, which the row ``dsff_separation_covers_sweep`` holds at 0 or more. It fails rather than print a figure where no point gives a pulse, a pulse does not end, or the check measures no separation. It takes 30 runs a corner and writes ``errormap.csv`` like ``dsff_set``. In the sign-off run at e518df5 the widest pulse is 246.1 ps at tt and 288.9 ps at ss, against separations of 268.7 ps and 453.2 ps, so the margins are 22.6 ps and 164.3 ps. At both corners the widest pulse lies across CLK's falling edge, struck 775 ps after the edge at tt and 737.5 ps after it at ss. On the landed cell, with the grid's 16 strikes alone, the margin was -10.5 ps at tt.

``tests/errormap.test`` checks the pulse measurement, the counts 1 ps either side of each limit, the map files, and the searches on a model of the cell. On the model, a loss that lies between two coarse starts that keep the 1 is found, a charge that keeps the 1 at a start 2 ps between two that lose it is taken as lost, and filter_edge_ps is the narrowest pulse of the kept charge with pulses widening and narrowing with the start. The narrow pulses are placed narrower than the separation and across the S1 window, a placed pulse as wide as the separation is sized again, and a fraction of 1 or a garbled separation fails. A grid with 3 narrow cases reaches 12 with the aimed points. A filter edge beyond the charge ceiling gives the narrowest pulse of the largest charge struck as a bound, and a loss just inside the last charge step is still bisected. The sweep's widest pulse is picked in both orders, its margin is checked 0.1 ps either side of 0, and a missing or garbled separation or row, a pulse that did not end, and a row with no pulse each fail.

``tests/set.test`` integrates the strike current in ngspice (60 fC within 1%, with its peak at t0 plus tau/2), and repeats one point of each polarity in a separate deck that ngspice's own measures read (the pulse within 2 ps, Q within 50 mV, and the same outcome). It strikes the filter edge of the tt run, 3629.864 fC kept and 3639.706 fC lost, both 25.7 ps after the edge, in the same separate deck. That deck steps by 0.5 ps, and it loses the 1 with both charges, so the test is a listed miss. The bench steps by 10 ps, which moves the edge up in charge. With 2% less than the kept charge the separate deck stores the 1 (a pulse of 448.2 ps), and with 2% more than the lost charge it loses it (450.5 ps).

The same file runs the bench's tasks on planted copies at tt, each on the fewest points that show its case.

===========================  ======================================  ==================================================
test                         planted copy                            result at tt
===========================  ======================================  ==================================================
set-planted-s2-cut           S2 cut off from X                       a 40 fC pulse struck at the edge hides D from S1
                                                                     and loses the 1
set-planted-short-chain-     ID2's tied nfet removed                 separation 103.8 ps, and no narrow case among the
cases                                                                grid points within 125 ps of the edge, which are
                                                                     the only ones that could hold one
set-planted-long-window      XMA2N and XMA2P at L = 0.5 um           S1 window 309.7 ps, and no pulse under tau_max_ps
                                                                     hides D from S1 on the grid points within 250 ps
                                                                     of the edge or in the search under tau_max_ps
set-planted-short-chain      ID2's tied nfet removed                 expected to lose a 1 under the latest hiding pulse
                                                                     under tau_max_ps, and keeps it (listed miss)
set-planted-mild-chain       XMD1T at L = 0.39 um                    separation 174.1 ps, expected to lose a 1 under
                                                                     that pulse, and keeps it (listed miss)
set-planted-chain-under-     XMD1T at L = 1.0 um, as before the      separation 234.6 ps, above tau_max_ps, and a
sweep                        windows change                          margin of -10.1 ps against the widest pulse of
                                                                     244.7 ps on the 16 grid strikes
===========================  ======================================  ==================================================

The hidden points of the sign-off run are kept in ``tests/cases/set/hidden_points.txt``, written by ``tests/cases/set/hidden_points.tcl`` from the error maps of ``signoff sim`` of dsff_set at 8e85bc8. set.test strikes each of them at its corner, on the cell and on two copies without S2. On the cell each still hides D from S1 and keeps the 1, which shows that the fixture is the cell's. On a copy whose S2 stacks are open at VGND (``dsff_s2_open.patch``), which leaves the load on X as it is, every point loses the 1 at both corners. At tt the earliest hiding point no longer counts as hidden on that copy, so that test is a listed miss, while the test of the losses alone passes. On the S2-cut copy, which also drops S2's drains and wire from X, S1 stores the 1 alone at the earliest hiding point at tt and at all three points at ss, and those tests are listed misses. A hiding point found by bisection lies at the edge of the hiding range, so a lighter X moves it out of that range.

Before and after the windows change
-----------------------------------

Before this release, a tied nfet in S1's closing chain held the S1 window near the separation, and the separation was 233 ps at tt. S1 then filtered wide pulses on its own, no pulse under tau_max_ps hid D from S1 at ss, and the separation was shorter than the widest pulse that the sweep puts at D at tt. The change gave S1 gs_sdff_1's closing path, lengthened ID2's tied nfet from 1.0 um to 1.4 um, and lengthened the gates of the S2 closing chain's second stage from 0.15 um to 0.18 um. The table sets the two cells side by side, measured by the same benches.

====================================  ==============  ==============  ==============  ==============
figure                                before, tt      before, ss      after, tt       after, ss
====================================  ==============  ==============  ==============  ==============
separation_ps                         233.4           389.1           268.1           454.2
widest pulse at 100 fC (ps)           244.8           288.9           246.1           288.9
window1_ps                            230.2           405.5           138.2           224.0
hold_ps                               97.5            155.0           97.9            155.2
window_minus_hold_ps                  132.7           250.5           40.3            68.8
window2_ps                            260.6           462.8           287.3           506.5
hold2_ps                              145.2           222.5           147.3           225.7
window2_over_holds                    1.07            1.23            1.17            1.33
filter_edge_ps                        399.8           559.2           448.6           above 568.4
exposure_0to1_ps                      434.2           750.5           490.8           840.5
set_clock_high_ps                     494.0           852.0           555.4           960.6
rise_hold_ps                          386.9           691.7           448.0           800.6
latency sum (ps)                      641.5           1028.6          675.6           1091.8
cases_hidden                          4               0               7               3
0-to-1 errors at D, study grid        125             248             105             187
dsff_min_clock_low_ps                 417             660             414             710
====================================  ==============  ==============  ==============  ==============

The latency sum is hold_ps plus separation_ps plus the slower CLK-to-Q edge of ``flop_compare``, the sum of "Dual-Sampling Skewed CMOS Design for Soft-Error Tolerance", Table I, against which the worst-case latency is to be set. The after columns come from the sign-off run at e518df5, and the study's 0-to-1 errors from ``make study STUDY_NODES="D x"`` at 00bad69 (``doc/study/set.rst``). The before columns for the windows, holds, set_clock_high_ps, rise_hold_ps, the latency sum and dsff_min_clock_low_ps come from ``signoff sim signoff/gatedsampling.toml dsff_windows flop_compare`` at e518df5 on a copy with the schematic and layout of cbec38f put back, so that both cells are measured by the same benches. The other before figures come from the sign-off run and ``make study`` of the landed release, at cbec38f and ba929c2, with the widest pulse from the 16 grid strikes alone.

The shorter S1 window is what lets pulses under tau_max_ps hide D from S1 at ss, so that S2 is exercised at both corners. The longer separation and window 2 move the close of the S2 window later, and with it the filter edge, the 0-to-1 exposure, the clock-high that SET filtering needs and the rising-D hold. The 0-to-1 errors at D on the study grid still fall, by 16% at tt and 25% at ss. The shortest CLK-low at ss grew from 660 ps to 710 ps, still set by S2 alone, since a 50% trial clock must stay high for the longer separation before S2 can store. It stays within its row of 800 ps, and at tt it fell from 417 ps to 414 ps. The energy a cycle grew by 0.6 fJ at tt and 0.7 fJ at ss, and the keeper figures moved by less than 0.3% of VDD.

Faults
------

============================  ====================================  =============================================
fault                         change                                caught by
============================  ====================================  =============================================
dsff_no_pfet_keeper           keeper pfet removed                   dsff_x_high (61.5% at tt, 62.7% at ss)
dsff_no_nfet_keeper           keeper nfet removed                   not by dsff_x_low, see below
dsff_no_nfet_keeper_strike    the same patch                        dsff_x_low_restored (23.3% at tt, 22.5% at ss)
dsff_s2_cut                   both S2 stacks drain into their own   dsff_s2_capture (0 at both corners)
                              net
dsff_short_chain_separation   ID2's tied nfet removed, XMD2P        dsff_separation (101.3 ps at tt, 143.9 ps
                              widened to 0.96 um                    at ss)
dsff_short_chain_sweep        the same patch                        dsff_separation_covers_sweep (-142.2 ps at tt,
                                                                    -142.1 ps at ss)
============================  ====================================  =============================================

The figures in the last column come from the fault runs of the sign-off run at e518df5. Without the keeper nfet, X still stays low through the 10 us of ``dsff_x_low`` (2.5% of VDD at ss), because the two off precharge pfets in series leak less into X than the off samplers leak out. That fault stays open in ``signoff/pending``, and the strike row shows what the keeper nfet is for.

Without its tied nfet, ID2 gives a separation of about 104 ps, far under the widest pulse of the sweep, so dsff_short_chain_sweep is caught at both corners. S2 still filters far wider pulses on that copy, so no pulse under tau_max_ps loses the 1 and the SET row cannot catch the patch. That case is kept as the project test set-planted-short-chain at tt, a listed miss. The planted copy whose separation lies between tau_max_ps and the widest pulse (set-planted-chain-under-sweep) passes dsff_separation and fails only the sweep's margin.

Layout
------

The cell is 54 sites wide (25.92 um), within the 27 um that fits between two taps of a row, and covers 86.31 um2. Before the windows change it was 56 sites wide and covered 89.51 um2. The first drawn gs_dsff_1 covered 70.33 um2, gs_sdff_1 covers 51.15 um2 and the kit's sky130hs dfxtp_1 27.17 um2. The cell is larger than gs_sdff_1 by S2 with its closing chain and NAND, ID2, the series precharge and the series keeper nfet.

From left to right, the strips are the S1 closing chain, the S1 closing NAND, the two S1 stacks (nfets only, sharing X in the middle), the CLK precharge pfet, the D pin, the two S2 stacks with the CLKD precharge pfets above their CLKD gates, the S2 closing NAND, the S2 closing chain, the XB inverter, the keeper, ID2, the second stage, the latch and the output inverter. A tied nfet's gate is joined to VPWR by an li1 strip through the pfet row, where its column has no pfet. CLK runs on the met1 track at y = 2.405 um, X at 0.555 um, D at 0.925 um and CLKD at 1.665 um, and gate contacts reach these tracks through short vertical met1 jumpers. NP joins the two precharge strips on the track at 2.775 um. The D pin is an li1 strip through the nfet row and the gate levels only, so that it fits beside the precharge strip.
