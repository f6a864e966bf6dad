One SET point measured by ngspice

* Models, corner and extracted cells
.include @HEADER@
.include @DSFF@
.include @INVERTER@

* Supply and clock
* CLK crosses half swing rising at 0.5, 2.5 and 4.5 ns, with 50 ps ramps.
Vdd vdd 0 1.8
Vclk clk 0 pwl(0 0 475p 0 525p 1.8 1475p 1.8 1525p 0 2475p 0 2525p 1.8 3475p 1.8 3525p 0 4475p 0 4525p 1.8)

* D from gs_inv_1
* D holds the opposite value for the first edge and the stored value from 1.5 ns.
Va a 0 pwl(0 @A_FIRST@ 1475p @A_FIRST@ 1525p @A_STORED@)
Xdriver a d vdd 0 vdd 0 gs_inv_1

* Flip-flop with an inverter load
Xdut clk d q vdd 0 vdd 0 gs_dsff_1
Xload q qb vdd 0 vdd 0 gs_inv_1

* Collected charge at D
B1 @FROM@ @TO@ I = (time >= @STRIKE_TIME@) ? 2*@CHARGE@/(50p*sqrt(pi))*sqrt((time-@STRIKE_TIME@)/50p)*exp(-(time-@STRIKE_TIME@)/50p) : 0

.control
set num_threads=1
tran 0.5p 4.5n
meas tran enter when v(d)=0.9 @ENTER@=1 from=@STRIKE_TIME@
meas tran leave when v(d)=0.9 @LEAVE@=1 from=@STRIKE_TIME@
meas tran q_read find v(q) at=4.45n
let width = (leave - enter) * 1e12
echo "point_width = $&width"
echo "point_q = $&q_read"
.endc
.end
