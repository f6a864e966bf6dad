* Window bench models of gs_dsff_1, gs_sdff_1 and gs_inv_1

* Count the time that D is high while CLK is high, up to count_end after CLK rises
* acc and elapsed rise by 1 V every 100 ps and are cleared while CLK is low.
.subckt hold_counter CLK D acc VGND count_end=1
Belapsed VGND elapsed I = v(CLK) > 0.9 ? 10m : -v(elapsed)
Celapsed elapsed VGND 1p
Bacc VGND acc I = v(CLK) > 0.9 ? (v(D) > 0.9 && v(elapsed) < count_end * 1e10 ? 10m : 0) : -v(acc)
Cacc acc VGND 1p
.ends

* Store a 1 when D was high for the hold of the stored level
* The master follows the count while CLK is high and the slave passes it to Q while CLK is low, so Q
* keeps the stored level through the high phase. Before armed the master ignores CLK and keeps the
* level power_up, so an armed time between two edges loses the first.
.subckt hold_latch CLK acc Q VPWR VGND
Bmaster VGND master I = (v(CLK) > 1.2 && time > @ARMED@) ? (v(acc) >= (v(Q) > 0.9 ? @HOLD_ONE@ : @HOLD_ZERO@) * 1e10 ? v(VPWR) : 0) - v(master) : 1e-9 * (@POWER_UP@ * v(VPWR) - v(master))
Cmaster master VGND 1p
Bslave VGND Q I = v(CLK) < 0.6 ? v(master) - v(Q) : 0
Cslave Q VGND 1p
.ends

* Delay CLK through a matched line
.subckt clock_delay CLK out VGND delay=100p
Tline CLK VGND out VGND z0=1k td={delay}
Rend out VGND 1k
.ends

* Model gs_dsff_1 with a 230 ps separation, a 240 ps S1 window and an S2 window closing @S2_CLOSE@
* after the edge
* D counts until @S2_LATE@ after the S2 window closes, so that a rising D may be stored past it.
* While Q is low both windows close @ZERO_SHIFT@ sooner, and a negative shift closes them later.
.subckt gs_dsff_1 CLK D Q VPWR VGND VPB VNB
Xclkd CLK clkd VGND clock_delay delay=230p
Xclkw CLK clkw VGND clock_delay delay=240p
Xclkwz CLK clkwz VGND clock_delay delay={240p-@ZERO_SHIFT@}
Xclkdw CLK clkdw VGND clock_delay delay=@S2_CLOSE@
Xclkdwz CLK clkdwz VGND clock_delay delay={@S2_CLOSE@-@ZERO_SHIFT@}
Bclkb clkb VGND V = v(VPWR) - (v(Q) > 0.9 ? v(clkw) : v(clkwz))
Bclkbd clkbd VGND V = v(VPWR) - (v(Q) > 0.9 ? v(clkdw) : v(clkdwz))
Xcount CLK D acc VGND hold_counter count_end={@S2_CLOSE@+@S2_LATE@}
Xlatch CLK acc Q VPWR VGND hold_latch
.ends

* Model gs_sdff_1 with a 140 ps window, shifted as that of gs_dsff_1 while Q is low
.subckt gs_sdff_1 CLK D Q VPWR VGND VPB VNB
Xclkw CLK clkw VGND clock_delay delay=140p
Xclkwz CLK clkwz VGND clock_delay delay={140p-@ZERO_SHIFT@}
Bclkb clkb VGND V = v(VPWR) - (v(Q) > 0.9 ? v(clkw) : v(clkwz))
Xcount CLK D acc VGND hold_counter
Xlatch CLK acc Q VPWR VGND hold_latch
.ends

* Load Q with a gate
.subckt gs_inv_1 A Y VPWR VGND VPB VNB
Cgate A VGND 2f
Rout Y VGND 1meg
.ends
