gs_sdff_1 sampling window and hold

* Supply, clock and data
* CLK rises at edge, crosses half swing 20 ps later and falls 1.54 ns after edge. D rises 600 ps
* before the edge and falls dfall after it. dlevel = 0 holds D low. With first = 1, a first CLK
* pulse from 100 ps to 800 ps stores the level stored, which D keeps until dset.
.param dlevel=0 dfall=400p edge=1n first=0 stored=0 dset=100p
Vdd vdd 0 {vdd}
Vclk clk 0 pwl(0 0 100p 0 140p {first*vdd} 800p {first*vdd} 840p 0 {edge} 0 {edge+40p} {vdd} {edge+1.54n} {vdd} {edge+1.58n} 0)
Vd d 0 pwl(0 {stored*vdd} {dset} {stored*vdd} {dset+40p} 0 {edge-600p} 0 {edge-560p} {dlevel*vdd} {edge+dfall} {dlevel*vdd} {edge+dfall+40p} 0)

* Flip-flop with an inverter load
Xdut clk d q vdd 0 vdd 0 gs_sdff_1
Xload q qb vdd 0 vdd 0 gs_inv_1

.control
set num_threads=1
setplot const
let runs = 0
let half = 0
let window = 0
let window_zero = 0
let window_one = 0
let window_ok = 0
let window_found_zero = 0
let window_found_one = 0
let low = 0
let high = 0
let low_end = 0
let high_end = 0
let start_ok = 0
let hold_zero = 0
let hold_one = 0
let found_zero = 0
let found_one = 0

* Move the edge under test behind a first edge
* The first edge stores a 0 or a 1. A run below counts only if it reaches 3.7 ns, where the hold
* runs read Q, and Q still holds the stored level at the edge under test. These runs take steps of
* at most 0.99 ps. With 1 ps steps the time points can fall a few ulps short of CLK's falling
* breakpoint, and ngspice then stops with a time step too small.
alterparam first = 1
alterparam edge = 1.8n
alterparam dset = 0.8n

* Measure the window after a first edge that stores each level
* D is low at the edge under test, so X stays high and the window closes. A start counts only if the
* window closes as well. ngspice leaves a failed meas undefined, so the window is set to -1 before
* it is measured.
foreach start 0 1
  alterparam stored = $start
  reset
  tran 1p 3.8n 0 0.99p
  let half = v(vdd)[0] / 2
  let window_s = -1
  meas tran q_start find v(q) at=1.8n
  meas tran window_s trig v(clk) val=$&half rise=1 td=1.8n targ v(xdut.clkb) val=$&half fall=1 td=1.8n
  let const.half = half
  let const.window_ok = time[length(time) - 1] ge 3.7e-9
  let const.window_ok = const.window_ok * ((q_start gt half) eq $start)
  let const.window_ok = const.window_ok * (window_s gt 0)
  let const.window = window_s
  let const.runs = const.runs + 1
  setplot const
  if $start eq 0
    let window_zero = window
    let window_found_zero = window_ok
  else
    let window_one = window
    let window_found_one = window_ok
  end
end

* Print the window from each start and the shorter of the two
let window_found = window_found_zero * window_found_one
if window_found_zero
  let window_from_zero_ps = window_zero * 1e12
  echo "window_from_zero_ps = $&window_from_zero_ps"
else
  echo "no window from a stored 0: the first edge stored no 0, the run stopped early, or the window did not close"
end
if window_found_one
  let window_from_one_ps = window_one * 1e12
  echo "window_from_one_ps = $&window_from_one_ps"
else
  echo "no window from a stored 1: the first edge stored no 1, the run stopped early, or the window did not close"
end
if window_found
  let window = window_zero
  if window_one lt window
    let window = window_one
  end
  let window_ps = window * 1e12
  echo "window_ps = $&window_ps"
else
  echo "no window: the window was not measured from both stored levels"
end

* Bisect the hold from each start
* The pass is Q = 1 after the cycle from either start. From a stored 1 the cell evaluates again: a D
* that falls too early leaves X high, the second stage pulls Y low and Q falls to 0, so Q = 1 shows
* that the D-high time was enough.
alterparam dlevel = 1
foreach start 0 1
  alterparam stored = $start

  * Simulate both ends of the bracket
  * D falling at the edge must store a 0, and D falling 400 ps after it a 1.
  let const.start_ok = 1
  let low = 0
  let high = 400e-12
  alterparam dfall = 0
  reset
  tran 1p 3.8n 0 0.99p
  meas tran q_start find v(q) at=1.8n
  meas tran q_end find v(q) at=3.7n
  let const.start_ok = const.start_ok * (time[length(time) - 1] ge 3.7e-9)
  let const.start_ok = const.start_ok * ((q_start gt const.half) eq $start)
  let const.low_end = q_end lt const.half
  let const.runs = const.runs + 1
  setplot const
  alterparam dfall = $&high
  reset
  tran 1p 3.8n 0 0.99p
  meas tran q_start find v(q) at=1.8n
  meas tran q_end find v(q) at=3.7n
  let const.start_ok = const.start_ok * (time[length(time) - 1] ge 3.7e-9)
  let const.start_ok = const.start_ok * ((q_start gt const.half) eq $start)
  let const.high_end = q_end gt const.half
  let const.runs = const.runs + 1
  setplot const
  let found = low_end * high_end * start_ok

  * Bisect on the time D stays high after the edge
  while (high - low > 1e-12) and found
    let middle = (low + high) / 2
    alterparam dfall = $&middle
    reset
    tran 1p 3.8n 0 0.99p
    meas tran q_start find v(q) at=1.8n
    meas tran q_end find v(q) at=3.7n
    let const.start_ok = const.start_ok * (time[length(time) - 1] ge 3.7e-9)
    let const.start_ok = const.start_ok * ((q_start gt const.half) eq $start)
    let const.runs = const.runs + 1
    if q_end > const.half
      let const.high = const.middle
    else
      let const.low = const.middle
    end
    setplot const
    let found = found * start_ok
  end
  if $start eq 0
    let hold_zero = high
    let found_zero = found
  else
    let hold_one = high
    let found_one = found
  end
end

* Print the hold from each start and the longer of the two
if found_zero
  let hold_from_zero_ps = hold_zero * 1e12
  echo "hold_from_zero_ps = $&hold_from_zero_ps"
else
  echo "no hold from a stored 0: the first edge stored no 0, a run stopped early, D falling at the edge stored a 1, or D falling 400 ps after it stored a 0"
end
if found_one
  let hold_from_one_ps = hold_one * 1e12
  echo "hold_from_one_ps = $&hold_from_one_ps"
else
  echo "no hold from a stored 1: the first edge stored no 1, a run stopped early, D falling at the edge stored a 1, or D falling 400 ps after it stored a 0"
end
if found_zero * found_one
  let hold = hold_zero
  if hold_one gt hold
    let hold = hold_one
  end
  let hold_ps = hold * 1e12
  echo "hold_ps = $&hold_ps"
  if window_found
    let window_minus_hold_ps = (window - hold) * 1e12
    echo "window_minus_hold_ps = $&window_minus_hold_ps"
  else
    echo "no window_minus_hold_ps: the window was not measured from both stored levels"
  end
else
  echo "no hold: the hold was not measured from both stored levels"
end
echo "ngspice runs: $&runs"
.endc
.end
