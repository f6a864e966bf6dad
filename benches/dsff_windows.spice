gs_dsff_1 separation, windows, hold, captures and contention

* Supply, clock and data
* CLK crosses half swing at 1.02 ns and falls at 2.56 ns. D starts at drise and stays high until
* dfall, both measured from the CLK edge. dlevel = 0 holds D low.
.param dlevel=0 drise=-600p dfall=400p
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
setplot const
let runs = 0
let separation = 0
let window1 = 0
let window2 = 0
let low = 0
let high = 0
let low_ok = 0
let low_end = 0
let high_end = 0
let hold1_found = 0

* Measure separation and windows with D held low
* The same run is the lower end of both captures and of the S2 hold below, so it must store a 0.
tran 1p 3n
let half = v(vdd)[0] / 2
meas tran q_low find v(q) at=2.9n
meas tran separation_s trig v(clk) val=$&half rise=1 targ v(xdut.clkd) val=$&half rise=1
meas tran window1_s trig v(clk) val=$&half rise=1 targ v(xdut.clkb) val=$&half fall=1
meas tran window2_s trig v(xdut.clkd) val=$&half rise=1 targ v(xdut.clkbd) val=$&half fall=1
meas tran clkd_fall_s trig v(clk) val=$&half fall=1 targ v(xdut.clkd) val=$&half fall=1
let separation_ps = separation_s * 1e12
let clkd_fall_ps = clkd_fall_s * 1e12
let window1_ps = window1_s * 1e12
let window2_ps = window2_s * 1e12
let set_clock_high_ps = separation_ps + window2_ps
echo "separation_ps = $&separation_ps"
echo "window1_ps = $&window1_ps"
echo "window2_ps = $&window2_ps"
echo "set_clock_high_ps = $&set_clock_high_ps"
echo "clkd_fall_ps = $&clkd_fall_ps"
let const.half = half
let const.separation = separation_s
let const.window1 = window1_s
let const.window2 = window2_s
let const.low_ok = q_low lt half
let const.runs = 1
setplot const
if low_ok eq 0
  echo "D held low stored a 1, so no capture or hold below can be trusted"
end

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
* The pulse ends at the close of the S1 window, or 20 ps before CLKD rises if that is sooner.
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

* Store a 1 through S2 alone, with D rising after the S1 window has closed
let s2_rise = window1 + 20e-12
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

* Bisect on the D-high time that S1 alone turns into a 1
* D falls at least 20 ps before CLKD rises, so S2 never sees it high. Both ends are simulated, D
* falling at the edge must store a 0 and D falling at the upper end a 1.
alterparam drise = -600p
alterparam dfall = 0
reset
tran 1p 3n
meas tran q_end find v(q) at=2.9n
let const.low_end = q_end lt v(vdd)[0] / 2
let const.runs = const.runs + 1
setplot const
let high = separation - 20e-12
alterparam dfall = $&high
reset
tran 1p 3n
meas tran q_end find v(q) at=2.9n
let const.high_end = q_end gt v(vdd)[0] / 2
let const.runs = const.runs + 1
setplot const
let bracketed = low_end * high_end
if bracketed
  while high - low > 1e-12
    let middle = (low + high) / 2
    alterparam dfall = $&middle
    reset
    tran 1p 3n
    meas tran q_end find v(q) at=2.9n
    let const.runs = const.runs + 1
    if q_end gt v(vdd)[0] / 2
      let const.high = const.middle
    else
      let const.low = const.middle
    end
    setplot const
  end
  let hold1_found = 1
  let hold_ps = high * 1e12
  let window_minus_hold_ps = window1 * 1e12 - hold_ps
  echo "hold_ps = $&hold_ps"
  echo "window_minus_hold_ps = $&window_minus_hold_ps"
else
  echo "no hold: D falling at the edge stored a 1, or D falling 20 ps before CLKD rose stored a 0"
end

* Bisect on the D-high time that S2 alone turns into a 1
* D rises 20 ps after the S1 window has closed, inside the S2 window, as it does when a pulse
* that hid D from S1 ends. The lower end, D never high, is the first run with D held low.
let hold1 = high
let s2_rise = window1 + 20e-12
let low = 0
let high = separation + window2 - s2_rise
alterparam drise = $&s2_rise
let s2_fall = s2_rise + high
alterparam dfall = $&s2_fall
reset
tran 1p 3n
meas tran q_end find v(q) at=2.9n
let const.high_end = q_end gt v(vdd)[0] / 2
let const.runs = const.runs + 1
setplot const
let bracketed = low_ok * high_end
if bracketed
  while high - low > 1e-12
    let middle = (low + high) / 2
    let s2_fall = s2_rise + middle
    alterparam dfall = $&s2_fall
    reset
    tran 1p 3n
    meas tran q_end find v(q) at=2.9n
    let const.runs = const.runs + 1
    if q_end gt v(vdd)[0] / 2
      let const.high = const.middle
    else
      let const.low = const.middle
    end
    setplot const
  end
  let hold2_ps = high * 1e12
  echo "hold2_ps = $&hold2_ps"

  * Print the ratio only where both holds were measured
  if hold1_found
    let window2_over_holds = window2 / (hold1 + high)
    echo "window2_over_holds = $&window2_over_holds"
  else
    echo "no window2_over_holds: the S1 hold was not measured"
  end
else
  echo "no S2 hold: D held low stored a 1, or D high to the close of the S2 window stored no 1"
end
echo "ngspice runs: $&runs"
.endc
.end
