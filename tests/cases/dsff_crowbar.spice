gs_dsff_1 crowbar charge from the schematic's channel currents and 0 V sources

* Models and the schematics, with 0 V sources at both ends of the precharge and of S2
.lib @LIB@ @CORNER@
.temp @TEMP@
.include @CELLS@/gs_dsff_1.spice
.include @CELLS@/gs_inv_1.spice
.param vdd=@VDD@

* The cycle of dsff_windows with D held at 1
.param dlevel=1 drise=-600p dfall=4n
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 40p 40p 1.5n 5n)
Vd d 0 pwl(0 0 {1.0n+drise} 0 {1.04n+drise} {dlevel*vdd} {1.0n+dfall} {dlevel*vdd} {1.04n+dfall} 0)

* Flip-flop with an inverter load
Xdut clk d q vdd 0 vdd 0 gs_dsff_1
Xload q qb vdd 0 vdd 0 gs_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Save the levels that set each channel current's direction, the four sources and the nine
* channel currents of the precharge and of S2
save v(clk) v(vdd) v(xdut.clkd) v(xdut.vpr) v(xdut.np) v(xdut.xpr) v(xdut.xs2)
save v(xdut.n2a) v(xdut.n2a2) v(xdut.n2b) v(xdut.n2b2) v(xdut.gs2)
save i(v.xdut.vprail) i(v.xdut.vprx) i(v.xdut.vs2x) i(v.xdut.vs2g)
save @m.xdut.xmprd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmprd2.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xmprc.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xms2c.msky130_fd_pr__nfet_01v8[id] @m.xdut.xms2c2.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xms2s.msky130_fd_pr__nfet_01v8[id] @m.xdut.xms2s2.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xms2d.msky130_fd_pr__nfet_01v8[id] @m.xdut.xms2d2.msky130_fd_pr__nfet_01v8[id]
tran 1p 5.5n
wrdata @OUTPUT@ all
.endc
.end
