gs_dsff_1 separation, windows, holds, captures and contention

* Supply, clock and data
* CLK rises at edge, crosses half swing 20 ps later and falls 1.54 ns after edge. D starts at drise
* and stays high until dfall, both measured from the CLK edge. dlevel = 0 holds D low. With first = 1,
* a first CLK pulse from 100 ps to 800 ps stores the level stored, which D keeps until dset.
.param dlevel=0 drise=-600p dfall=400p edge=1n first=0 stored=0 dset=100p
Vdd vdd 0 {vdd}
Vclk clk 0 pwl(0 0 100p 0 140p {first*vdd} 800p {first*vdd} 840p 0 {edge} 0 {edge+40p} {vdd} {edge+1.54n} {vdd} {edge+1.58n} 0)
Vd d 0 pwl(0 {stored*vdd} {dset} {stored*vdd} {dset+40p} 0 {edge+drise} 0 {edge+drise+40p} {dlevel*vdd} {edge+dfall} {dlevel*vdd} {edge+dfall+40p} 0)

* Flip-flop with an inverter load
Xdut clk d q vdd 0 vdd 0 gs_dsff_1
Xload q qb vdd 0 vdd 0 gs_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot const
let runs = 0
let separation = 0
let window1_start_up = 0
let window1 = 0
let window2 = 0
let window1_zero = 0
let window2_zero = 0
let window1_one = 0
let window2_one = 0
let window_ok = 0
let window_found_zero = 0
let window_found_one = 0
let low = 0
let high = 0
let low_ok = 0
let low_end = 0
let high_end = 0
let start_ok = 0
let hold_zero = 0
let hold_one = 0
let hold2_zero = 0
let hold2_one = 0
let found_zero = 0
let found_one = 0
let found2_zero = 0
let found2_one = 0

* Measure separation and windows from the start-up state with D held low
* The same run is the lower end of both captures, so it must store a 0.
tran 1p 3n
let half = v(vdd)[0] / 2
meas tran q_low find v(q) at=2.9n
meas tran separation_s trig v(clk) val=$&half rise=1 targ v(xdut.clkd) val=$&half rise=1
meas tran window1_s trig v(clk) val=$&half rise=1 targ v(xdut.clkb) val=$&half fall=1
meas tran window2_s trig v(xdut.clkd) val=$&half rise=1 targ v(xdut.clkbd) val=$&half fall=1
meas tran clkd_fall_s trig v(clk) val=$&half fall=1 targ v(xdut.clkd) val=$&half fall=1
let separation_ps = separation_s * 1e12
let clkd_fall_ps = clkd_fall_s * 1e12
let window1_from_start_up_ps = window1_s * 1e12
let window2_from_start_up_ps = window2_s * 1e12
echo "separation_ps = $&separation_ps"
echo "window1_from_start_up_ps = $&window1_from_start_up_ps"
echo "window2_from_start_up_ps = $&window2_from_start_up_ps"
echo "clkd_fall_ps = $&clkd_fall_ps"
let const.half = half
let const.separation = separation_s
let const.window1_start_up = window1_s
let const.low_ok = q_low lt half
let const.runs = 1
setplot const
if low_ok eq 0
  echo "D held low stored a 1, so no capture below can be trusted"
end

* Measure both windows after a first edge that stores each level
* D is low at the edge under test, so X stays high and both windows close. A start counts only if
* its run reaches 3.7 ns, Q still holds the stored level at the edge under test and both windows
* close. ngspice leaves a failed meas undefined, so each window is set to -1 before it is measured.
* These runs take steps of at most 0.99 ps, as the holds below do.
alterparam first = 1
alterparam edge = 1.8n
alterparam dset = 0.8n
foreach start 0 1
  alterparam stored = $start
  reset
  tran 1p 3.8n 0 0.99p
  let half = v(vdd)[0] / 2
  let window1_s = -1
  let window2_s = -1
  meas tran q_start find v(q) at=1.8n
  meas tran window1_s trig v(clk) val=$&half rise=1 td=1.8n targ v(xdut.clkb) val=$&half fall=1 td=1.8n
  meas tran window2_s trig v(xdut.clkd) val=$&half rise=1 td=1.8n targ v(xdut.clkbd) val=$&half fall=1 td=1.8n
  let const.window_ok = time[length(time) - 1] ge 3.7e-9
  let const.window_ok = const.window_ok * ((q_start gt half) eq $start)
  let const.window_ok = const.window_ok * (window1_s gt 0) * (window2_s gt 0)
  let const.window1 = window1_s
  let const.window2 = window2_s
  let const.runs = const.runs + 1
  setplot const
  if $start eq 0
    let window1_zero = window1
    let window2_zero = window2
    let window_found_zero = window_ok
  else
    let window1_one = window1
    let window2_one = window2
    let window_found_one = window_ok
  end
end

* Take the shorter of each window
let windows_found = window_found_zero * window_found_one
let window1 = window1_zero
if window1_one lt window1
  let window1 = window1_one
end
let window2 = window2_zero
if window2_one lt window2
  let window2 = window2_one
end

* Print the windows from each stored level and the shorter of each
if window_found_zero
  let window1_from_zero_ps = window1_zero * 1e12
  let window2_from_zero_ps = window2_zero * 1e12
  echo "window1_from_zero_ps = $&window1_from_zero_ps"
  echo "window2_from_zero_ps = $&window2_from_zero_ps"
else
  echo "no windows from a stored 0: the first edge stored no 0, the run stopped early, or a window did not close"
end
if window_found_one
  let window1_from_one_ps = window1_one * 1e12
  let window2_from_one_ps = window2_one * 1e12
  echo "window1_from_one_ps = $&window1_from_one_ps"
  echo "window2_from_one_ps = $&window2_from_one_ps"
else
  echo "no windows from a stored 1: the first edge stored no 1, the run stopped early, or a window did not close"
end
if windows_found
  let window1_ps = window1 * 1e12
  let window2_ps = window2 * 1e12
  let set_clock_high_ps = (separation + window2) * 1e12
  echo "window1_ps = $&window1_ps"
  echo "window2_ps = $&window2_ps"
  echo "set_clock_high_ps = $&set_clock_high_ps"
else
  echo "no window1_ps, window2_ps, set_clock_high_ps or capture: the windows were not measured from both stored levels"
end

* Return to the start-up state
alterparam first = 0
alterparam edge = 1n
alterparam dset = 100p
alterparam stored = 0

* Write a cycle with D held at 1 for the contention script
* The script reads the simulated netlist for every path that pulls X up or down, and integrates the
* time that one of each conducts, judged by their own gates at half swing. It also integrates the
* crowbar charge from VPWR through the pull-up paths (the precharge) and through the pull-down
* paths that pass a transistor gated by CLKD (S2) to VGND, from the channel current of each of
* their transistors. signoff renumbers extracted transistors, so the same script names those
* currents from the netlist that ngspice reads, cells.spice in the run folder, and they are saved
* besides every node.
alterparam dlevel = 1
alterparam dfall = 4n
reset
save all `tclsh $ROOT/benches/contention.tcl saves cells.spice $ROOT/benches/dsff_windows.spice Xdut X XB CLKD`
tran 1p 5.5n
wrdata contention.txt all
let const.runs = const.runs + 1
setplot const

* Store a 1 through S1 alone, with D falling before CLKD rises
* The pulse ends at the close of the shorter S1 window, or 20 ps before CLKD rises if that is sooner.
if windows_found
  let s1_fall = window1
  if s1_fall gt separation - 20e-12
    let s1_fall = separation - 20e-12
  end
  alterparam dfall = $&s1_fall
  reset
  tran 1p 3n
  meas tran q_s1 find v(q) at=2.9n
  let half = v(vdd)[0] / 2
  let s1_stored = q_s1 gt half
  let s1_capture = s1_stored * const.low_ok
  echo "s1_capture = $&s1_capture"
  let const.runs = const.runs + 1
  setplot const
end

* Store a 1 through S2 alone, with D rising after the S1 window has closed
* The run starts from the start-up state, whose S1 window can close after the shorter one, so D
* rises 20 ps after the close of that state's window. D falls at the close of the shorter S2 window.
if windows_found
  let s2_rise = window1_start_up + 20e-12
  let s2_fall = separation + window2
  alterparam drise = $&s2_rise
  alterparam dfall = $&s2_fall
  reset
  tran 1p 3n
  meas tran q_s2 find v(q) at=2.9n
  let half = v(vdd)[0] / 2
  let s2_stored = q_s2 gt half
  let s2_capture = s2_stored * const.low_ok
  echo "s2_capture = $&s2_capture"
  let const.runs = const.runs + 1
  setplot const
end

* Move the edge under test behind a first edge for the holds
* The first edge stores a 0 or a 1. A run below counts only if it reaches the read of Q and Q still
* holds the stored level at the edge under test. The pass is Q = 1 after the cycle from either
* start. From a stored 1 the cell evaluates again: a D that falls too early leaves X high, the
* second stage pulls Y low and Q falls to 0, so Q = 1 shows that the D-high time was enough.
* These runs take steps of at most 0.99 ps. With 1 ps steps the time points can fall a few ulps
* short of CLK's falling breakpoint, and ngspice then stops with a time step too small.
alterparam first = 1
alterparam edge = 1.8n
alterparam dset = 0.8n
foreach start 0 1
  alterparam stored = $start

  * Bisect on the D-high time that S1 alone turns into a 1
  * D falls at least 20 ps before CLKD rises, so S2 never sees it high. Both ends are simulated,
  * D falling at the edge must store a 0 and D falling at the upper end a 1.
  let const.start_ok = 1
  let low = 0
  let high = separation - 20e-12
  alterparam dlevel = 1
  alterparam drise = -600p
  alterparam dfall = 0
  reset
  tran 1p 3.8n 0 0.99p
  meas tran q_start find v(q) at=1.8n
  meas tran q_end find v(q) at=3.7n
  let half = v(vdd)[0] / 2
  let const.start_ok = const.start_ok * (time[length(time) - 1] ge 3.7e-9)
  let const.start_ok = const.start_ok * ((q_start gt half) eq $start)
  let const.low_end = q_end lt half
  let const.runs = const.runs + 1
  setplot const
  alterparam dfall = $&high
  reset
  tran 1p 3.8n 0 0.99p
  meas tran q_start find v(q) at=1.8n
  meas tran q_end find v(q) at=3.7n
  let half = v(vdd)[0] / 2
  let const.start_ok = const.start_ok * (time[length(time) - 1] ge 3.7e-9)
  let const.start_ok = const.start_ok * ((q_start gt half) eq $start)
  let const.high_end = q_end gt half
  let const.runs = const.runs + 1
  setplot const
  let found = low_end * high_end * start_ok
  while (high - low > 1e-12) and found
    let middle = (low + high) / 2
    alterparam dfall = $&middle
    reset
    tran 1p 3.8n 0 0.99p
    meas tran q_start find v(q) at=1.8n
    meas tran q_end find v(q) at=3.7n
    let half = v(vdd)[0] / 2
    let const.start_ok = const.start_ok * (time[length(time) - 1] ge 3.7e-9)
    let const.start_ok = const.start_ok * ((q_start gt half) eq $start)
    let const.runs = const.runs + 1
    if q_end gt half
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

* Take the longer S1 hold
let hold1_found = found_zero * found_one
let hold1 = hold_zero
if hold_one gt hold1
  let hold1 = hold_one
end

* Raise D for the S2 holds where the latest hiding pulse ends
* A 1-to-0 pulse narrower than the separation that hides D from S1 ends about one S1 hold after
* CLKD rises, so D rises at separation + hold1. D falls by the close of the shorter S2 window, which
* is inside the S2 window from either stored level. The S2 holds are bisected only when that window
* stays open for at least D's 40 ps ramp after D rises, since a shorter high time garbles D's PWL.
let s2_rise = separation + hold1
let s2_room = separation + window2 - s2_rise
let s2_placed = hold1_found * windows_found * (s2_room gt 40e-12)
if s2_placed
  foreach start 0 1
    alterparam stored = $start

    * Bisect on the D-high time that S2 alone turns into a 1
    * D never high must store a 0, and D high to the close of the shorter S2 window a 1.
    let const.start_ok = 1
    let low = 0
    let high = s2_room
    let s2_fall = s2_rise + high
    alterparam dlevel = 0
    alterparam drise = $&s2_rise
    alterparam dfall = $&s2_fall
    reset
    tran 1p 3.8n 0 0.99p
    meas tran q_start find v(q) at=1.8n
    meas tran q_end find v(q) at=3.7n
    let half = v(vdd)[0] / 2
    let const.start_ok = const.start_ok * (time[length(time) - 1] ge 3.7e-9)
    let const.start_ok = const.start_ok * ((q_start gt half) eq $start)
    let const.low_end = q_end lt half
    let const.runs = const.runs + 1
    setplot const
    alterparam dlevel = 1
    reset
    tran 1p 3.8n 0 0.99p
    meas tran q_start find v(q) at=1.8n
    meas tran q_end find v(q) at=3.7n
    let half = v(vdd)[0] / 2
    let const.start_ok = const.start_ok * (time[length(time) - 1] ge 3.7e-9)
    let const.start_ok = const.start_ok * ((q_start gt half) eq $start)
    let const.high_end = q_end gt half
    let const.runs = const.runs + 1
    setplot const
    let found = low_end * high_end * start_ok
    while (high - low > 1e-12) and found
      let middle = (low + high) / 2
      let s2_fall = s2_rise + middle
      alterparam dfall = $&s2_fall
      reset
      tran 1p 3.8n 0 0.99p
      meas tran q_start find v(q) at=1.8n
      meas tran q_end find v(q) at=3.7n
      let half = v(vdd)[0] / 2
      let const.start_ok = const.start_ok * (time[length(time) - 1] ge 3.7e-9)
      let const.start_ok = const.start_ok * ((q_start gt half) eq $start)
      let const.runs = const.runs + 1
      if q_end gt half
        let const.high = const.middle
      else
        let const.low = const.middle
      end
      setplot const
      let found = found * start_ok
    end
    if $start eq 0
      let hold2_zero = high
      let found2_zero = found
    else
      let hold2_one = high
      let found2_one = found
    end
  end
end

* Bisect on the latest rise of D that the edge under test stores
* After a stored 0, D is low at the edge, rises once and stays high. S2 still stores it until its
* window closes, so D rising at the edge must store a 1 and D rising 100 ps after the close of the
* S2 window from a stored 0 a 0. The bracket is run only if that latest rise ends before CLK falls,
* 1.54 ns after the edge.
let rise_high = separation + window2_zero + 100e-12
let rise_placed = window_found_zero * ((rise_high + 40e-12) le 1.54e-9)
let rise_found = 0
let rise_hold = 0
if rise_placed
  alterparam stored = 0
  alterparam dlevel = 1
  alterparam drise = 0
  alterparam dfall = 4n
  let const.start_ok = 1
  let low = 0
  let high = rise_high
  reset
  tran 1p 3.8n 0 0.99p
  meas tran q_start find v(q) at=1.8n
  meas tran q_end find v(q) at=3.7n
  let half = v(vdd)[0] / 2
  let const.start_ok = const.start_ok * (time[length(time) - 1] ge 3.7e-9)
  let const.start_ok = const.start_ok * (q_start lt half)
  let const.low_end = q_end gt half
  let const.runs = const.runs + 1
  setplot const
  alterparam drise = $&high
  reset
  tran 1p 3.8n 0 0.99p
  meas tran q_start find v(q) at=1.8n
  meas tran q_end find v(q) at=3.7n
  let half = v(vdd)[0] / 2
  let const.start_ok = const.start_ok * (time[length(time) - 1] ge 3.7e-9)
  let const.start_ok = const.start_ok * (q_start lt half)
  let const.high_end = q_end lt half
  let const.runs = const.runs + 1
  setplot const
  let found = low_end * high_end * start_ok
  while (high - low > 1e-12) and found
    let middle = (low + high) / 2
    alterparam drise = $&middle
    reset
    tran 1p 3.8n 0 0.99p
    meas tran q_start find v(q) at=1.8n
    meas tran q_end find v(q) at=3.7n
    let half = v(vdd)[0] / 2
    let const.start_ok = const.start_ok * (time[length(time) - 1] ge 3.7e-9)
    let const.start_ok = const.start_ok * (q_start lt half)
    let const.runs = const.runs + 1
    if q_end gt half
      let const.low = const.middle
    else
      let const.high = const.middle
    end
    setplot const
    let found = found * start_ok
  end
  let rise_hold = low
  let rise_found = found
end

* Print the S1 hold from each start and the longer of the two
if found_zero
  let hold_from_zero_ps = hold_zero * 1e12
  echo "hold_from_zero_ps = $&hold_from_zero_ps"
else
  echo "no S1 hold from a stored 0: the first edge stored no 0, a run stopped early, D falling at the edge stored a 1, or D falling at the upper end stored a 0"
end
if found_one
  let hold_from_one_ps = hold_one * 1e12
  echo "hold_from_one_ps = $&hold_from_one_ps"
else
  echo "no S1 hold from a stored 1: the first edge stored no 1, a run stopped early, D falling at the edge stored a 1, or D falling at the upper end stored a 0"
end
if hold1_found
  let hold_ps = hold1 * 1e12
  echo "hold_ps = $&hold_ps"
  if windows_found
    let window_minus_hold_ps = window1 * 1e12 - hold_ps
    echo "window_minus_hold_ps = $&window_minus_hold_ps"
  else
    echo "no window_minus_hold_ps: the S1 window was not measured from both stored levels"
  end
else
  echo "no hold: the S1 hold was not measured from both stored levels"
end

* Print D's rise, the S2 hold from each start and the longer of the two
if hold1_found eq 0
  echo "no S2 hold: without the S1 hold from both stored levels, D has no rise time for the S2 holds"
else
  let hold2_rise_ps = s2_rise * 1e12
  echo "hold2_rise_ps = $&hold2_rise_ps"
  if windows_found eq 0
    echo "no S2 hold: the S2 window was not measured from both stored levels"
  end
  if windows_found * (s2_placed eq 0)
    echo "no S2 hold: the shorter S2 window closes less than 40 ps after D rises"
  end
  if s2_placed
    if found2_zero
      let hold2_from_zero_ps = hold2_zero * 1e12
      echo "hold2_from_zero_ps = $&hold2_from_zero_ps"
    else
      echo "no S2 hold from a stored 0: the first edge stored no 0, a run stopped early, D never high stored a 1, or D high to the close of the S2 window stored a 0"
    end
    if found2_one
      let hold2_from_one_ps = hold2_one * 1e12
      echo "hold2_from_one_ps = $&hold2_from_one_ps"
    else
      echo "no S2 hold from a stored 1: the first edge stored no 1, a run stopped early, D never high stored a 1, or D high to the close of the S2 window stored a 0"
    end
    if found2_zero * found2_one
      let hold2 = hold2_zero
      if hold2_one gt hold2
        let hold2 = hold2_one
      end
      let hold2_ps = hold2 * 1e12
      echo "hold2_ps = $&hold2_ps"
    else
      echo "no S2 hold: the S2 hold was not measured from both stored levels"
    end
  end
end

* Print the ratio only where both holds were measured
let hold2_found = found2_zero * found2_one
if hold1_found * hold2_found
  let window2_over_holds = window2 / (hold1 + hold2)
  echo "window2_over_holds = $&window2_over_holds"
else
  echo "no window2_over_holds: the S1 or the S2 hold was not measured"
end

* Print the latest rise of D that is stored
if window_found_zero eq 0
  echo "no rise hold: the S2 window was not measured from a stored 0"
end
if window_found_zero * (rise_placed eq 0)
  echo "no rise hold: D rising 100 ps after the S2 window closes would not reach its high level before CLK falls"
end
if rise_placed
  if rise_found
    let rise_hold_ps = rise_hold * 1e12
    echo "rise_hold_ps = $&rise_hold_ps"
  else
    echo "no rise hold: the first edge stored no 0, a run stopped early, D rising at the edge stored a 0, or D rising 100 ps after the S2 window closed stored a 1"
  end
end
echo "ngspice runs: $&runs"
.endc
.end
