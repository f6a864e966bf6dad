gs_dsff_1 keeper on X at both levels

* Supply, clock and data
* CLK rises at 1 ns and stays high. With high, D is held low through both windows, so a 0 is stored
* and X stays high. D then rises at 2.6 ns, after both windows have closed at ss, which shares X's charge
* with the stack nodes. With low, D is high through the edge and falls at 2.6 ns.
.param high=1 q=0 tau=50p t0=2.8n
Vdd vdd 0 {vdd}
Vclk clk 0 pwl(0 0 1n 0 1.04n {vdd})
Vd d 0 pwl(0 {(1-high)*vdd} 2.6n {(1-high)*vdd} 2.64n {high*vdd})

* Collected charge on X
* An nfet drain strike removes charge from X, so the current leaves the node.
Bstrike xdut.x 0 I = (time >= t0) ? 2*q/(tau*sqrt(pi))*sqrt((time-t0)/tau)*exp(-(time-t0)/tau) : 0

* Flip-flop with an inverter load
Xdut clk d q vdd 0 vdd 0 gs_dsff_1
Xload q qb vdd 0 vdd 0 gs_inv_1

.control
set num_threads=1
setplot const
let runs = 0
let low_charge = 0
let high_charge = 50e-15
let flipped = 0

* Find the critical charge of X by bisection
* A strike flips X when X is still below half swing 1 ns after it.
alterparam q = $&high_charge
reset
tran 1p 3.8n
meas tran x_end find v(xdut.x) at=3.8n
let const.runs = const.runs + 1
let const.flipped = x_end lt v(vdd)[0] / 2
setplot const
if flipped
  while high_charge - low_charge > 0.4e-15
    let middle = (low_charge + high_charge) / 2
    alterparam q = $&middle
    reset
    tran 1p 3.8n
    meas tran x_end find v(xdut.x) at=3.8n
    let const.runs = const.runs + 1
    if x_end < v(vdd)[0] / 2
      let const.high_charge = const.middle
    else
      let const.low_charge = const.middle
    end
    setplot const
  end

  * Strike with half the critical charge and read X 1 ns later
  let half_charge = high_charge / 2
  alterparam q = $&half_charge
  reset
  tran 1p 3.8n
  meas tran x_end find v(xdut.x) at=3.8n
  let const.runs = const.runs + 1
  let x_high_restored_pct = 100 * x_end / v(vdd)[0]
  echo "x_high_restored_pct = $&x_high_restored_pct"
  setplot const
  let critical_fc = high_charge * 1e15
  echo "critical_fc = $&critical_fc"
else
  echo "no critical charge: 50 fC on X did not flip it"
end

* Hold a stored 1 through 10 us with the clock stopped high
alterparam high = 0
alterparam q = 0
reset
tran 100p 10.003u 0 2n
meas tran x_peak max v(xdut.x) from=2.7n to=10.003u
let const.runs = const.runs + 1
let x_low_max_pct = 100 * x_peak / v(vdd)[0]
echo "x_low_max_pct = $&x_low_max_pct"
setplot const

* Find the critical charge added to a low X by bisection
* A pfet drain strike adds charge, so q is negative. It flips X when X is above half swing 1 ns later.
let low_charge = 0
let high_charge = 50e-15
let added = -high_charge
alterparam q = $&added
reset
tran 1p 3.8n
meas tran x_end find v(xdut.x) at=3.8n
let const.runs = const.runs + 1
let const.flipped = x_end gt v(vdd)[0] / 2
setplot const
if flipped
  while high_charge - low_charge > 0.4e-15
    let middle = (low_charge + high_charge) / 2
    let added = -middle
    alterparam q = $&added
    reset
    tran 1p 3.8n
    meas tran x_end find v(xdut.x) at=3.8n
    let const.runs = const.runs + 1
    if x_end gt v(vdd)[0] / 2
      let const.high_charge = const.middle
    else
      let const.low_charge = const.middle
    end
    setplot const
  end

  * Strike with half of it and read X 1 ns later
  let added = -high_charge / 2
  alterparam q = $&added
  reset
  tran 1p 3.8n
  meas tran x_end find v(xdut.x) at=3.8n
  let const.runs = const.runs + 1
  let x_low_restored_pct = 100 * x_end / v(vdd)[0]
  echo "x_low_restored_pct = $&x_low_restored_pct"
  setplot const
  let critical_low_fc = high_charge * 1e15
  echo "critical_low_fc = $&critical_low_fc"
else
  echo "no critical charge: 50 fC added to X did not flip it"
end
echo "ngspice runs: $&runs"
.endc
.end
