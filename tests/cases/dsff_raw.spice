gs_dsff_1 second simulation from raw waveforms

* Models and extracted cells
.lib @LIB@ @CORNER@
.temp @TEMP@
.include @EXTRACTED@/gs_dsff_1.spice
.include @EXTRACTED@/gs_inv_1.spice
.param vdd=@VDD@

* Stimulus of the case
.param dlevel=@DLEVEL@ drise=@DRISE@ dfall=@DFALL@ high=@HIGH@ q=@CHARGE@ tau=50p t0=2.8n
Vdd vdd 0 {vdd}
@CLOCK@
@DATA@
Bstrike xdut.x 0 I = (time >= t0) ? 2*q/(tau*sqrt(pi))*sqrt((time-t0)/tau)*exp(-(time-t0)/tau) : 0

* Flip-flop with an inverter load
Xdut clk d q vdd 0 vdd 0 gs_dsff_1
Xload q qb vdd 0 vdd 0 gs_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @TRAN@
wrdata @OUTPUT@ v(clk) v(d) v(q) v(xdut.x) v(xdut.clkb) v(xdut.clkd) v(xdut.clkbd)
.endc
.end
