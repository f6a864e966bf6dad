gs_dsff_1 storing a 0 after a 1 with a 50% clock, a second simulation of the shortest CLK-low

* Models and extracted cells
.include @HEADER@
.include @CELLS@
.param vdd=1.8

* A 50% clock of period 2*@LOW@ ps, each edge a 50 ps linear ramp, rising through half swing at
* 1 ns and every period after it. The pulse is @WIDTH@ ps wide at the top, so CLK is @LOW@ ps above
* half swing and @LOW@ ps below it.
Vclk clk 0 pulse(0 {vdd} 975p 50p 50p @WIDTH@p @PERIOD@p)

* D is high for the first edge and falls in the middle of the CLK-low before the second.
Vd d 0 pwl(0 0 375p 0 425p {vdd} @DSTART@p {vdd} @DEND@p 0)

* Flip-flop with the bench's load, gs_inv_1 and 2 fF
Vdd vdd 0 {vdd}
Xdut clk d q vdd 0 vdd 0 gs_dsff_1
Xload q qb vdd 0 vdd 0 gs_inv_1
Cload q 0 2f

* Read Q 5 ps before the rising ramps of the second and third edges start
.control
set num_threads=1
tran 1p @STOP@p
meas tran before find v(q) at=@BEFORE@p
meas tran after find v(q) at=@AFTER@p
.endc
.end
