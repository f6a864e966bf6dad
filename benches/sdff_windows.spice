gs_sdff_1 sampling window and hold

* Supply, clock and data
* CLK crosses half swing at 1.02 ns. D rises well before the edge and falls dfall after it.
.param dlevel=0 dfall=400p
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 40p 40p 1.5n 4n)
Vd d 0 pwl(0 0 0.4n 0 0.44n {dlevel*vdd} {1.0n+dfall} {dlevel*vdd} {1.04n+dfall} 0)

* Flip-flop with an inverter load
Xdut clk d q vdd 0 vdd 0 gs_sdff_1
Xload q qb vdd 0 vdd 0 gs_inv_1

.control
set num_threads=1

* Measure the window with D held low
tran 1p 2.2n
let half = v(vdd)[0] / 2
meas tran window_s trig v(clk) val=$&half rise=1 targ v(xdut.clkb) val=$&half fall=1
setplot const
let half = tran1.half
let window_ps = tran1.window_s * 1e12
echo "window_ps = $&window_ps"

* Simulate both ends of the bracket
* D falling at the edge must store a 0, and D falling 400 ps after it a 1.
let low = 0
let high = 400e-12
let runs = 3
let low_end = 0
let high_end = 0
alterparam dlevel = 1
alterparam dfall = 0
reset
tran 1p 3n
meas tran q_end find v(q) at=2.9n
let const.low_end = q_end lt const.half
setplot const
alterparam dfall = $&high
reset
tran 1p 3n
meas tran q_end find v(q) at=2.9n
let const.high_end = q_end gt const.half
setplot const
let bracketed = low_end * high_end

* Bisect on the time D stays high after the edge
if bracketed
  while high - low > 1e-12
    let middle = (low + high) / 2
    alterparam dfall = $&middle
    reset
    tran 1p 3n
    meas tran q_end find v(q) at=2.9n
    let const.runs = const.runs + 1
    if q_end > const.half
      let const.high = const.middle
    else
      let const.low = const.middle
    end
    setplot const
  end
  let hold_ps = high * 1e12
  let window_minus_hold_ps = window_ps - hold_ps
  echo "hold_ps = $&hold_ps"
  echo "window_minus_hold_ps = $&window_minus_hold_ps"
else
  echo "no hold: D falling at the edge stored a 1, or D falling 400 ps after it stored a 0"
end
echo "ngspice runs: $&runs"
.endc
.end
