gs_sdff_1, gs_dsff_1 and sky130_fd_sc_hd__dfxtp_1 compared, and the shortest CLK low of gs_dsff_1

* Run selection and trial timing
* With trial = 0 the comparison runs and the trial clocks and data are held low, with trial = 1 the
* reverse. low_KIND is the CLK-low time of a trial, which is also its CLK-high time, and s1_fall,
* s2_rise and s2_fall place D after its second edge, all in whole ps.
.param trial=0 low_precharge=1500 low_s1=1500 low_s2=1500 s1_fall=200 s2_rise=300 s2_fall=750

* Comparison clocks
* 400 MHz and 50% duty, each 40 ps edge a 50 ps linear ramp, first crossing half swing at 1 ns.
Vclk_sdff clk_sdff 0 pulse(0 {vdd*(1-trial)} 975p 50p 50p 1200p 2500p)
Vclk_dsff clk_dsff 0 pulse(0 {vdd*(1-trial)} 975p 50p 50p 1200p 2500p)
Vclk_dfxtp clk_dfxtp 0 pulse(0 {vdd*(1-trial)} 975p 50p 50p 1200p 2500p)

* Comparison data
* D is high for the fourth edge at 8.5 ns only, moving in the middle of CLK low.
Vd d 0 pwl(0 0 7850p 0 7900p {vdd*(1-trial)} 10350p {vdd*(1-trial)} 10400p 0)

* Supplies of each compared flip-flop, the trials and the loads
Vsupply_sdff vdd_sdff 0 {vdd}
Vsupply_dsff vdd_dsff 0 {vdd}
Vsupply_dfxtp vdd_dfxtp 0 {vdd}
Vtrial vdd_trial 0 {vdd}
Vload vload 0 {vdd}

* Compared flip-flops, each Q loaded by gs_inv_1 and 2 fF
Xsdff clk_sdff d q_sdff vdd_sdff 0 vdd_sdff 0 gs_sdff_1
Xload_sdff q_sdff qb_sdff vload 0 vload 0 gs_inv_1
Cload_sdff q_sdff 0 2f
Xdsff clk_dsff d q_dsff vdd_dsff 0 vdd_dsff 0 gs_dsff_1
Xload_dsff q_dsff qb_dsff vload 0 vload 0 gs_inv_1
Cload_dsff q_dsff 0 2f
Xdfxtp clk_dfxtp d 0 0 vdd_dfxtp vdd_dfxtp q_dfxtp sky130_fd_sc_hd__dfxtp_1
Xload_dfxtp q_dfxtp qb_dfxtp vload 0 vload 0 gs_inv_1
Cload_dfxtp q_dfxtp 0 2f

* Trial clocks
* Each trial clock is a 50% clock of period 2*low_KIND, so that a trial qualifies the clock whose
* CLK-low it gives, CLK high for as long as it is low. CLK first crosses half swing rising at 1 ns,
* falls low_KIND later, rises at the second edge, the edge under test, 2*low_KIND after the first,
* and falls low_KIND after that. The run reads Q before the next edge and ends before it, so the
* clock stays low after its second fall. Each edge is a 50 ps linear ramp, so low_KIND must be at
* least 50 ps.
Vclk_precharge clk_precharge 0 pwl(0 0 975p 0 1025p {vdd*trial}
+ {(975+low_precharge)*1e-12} {vdd*trial} {(1025+low_precharge)*1e-12} 0
+ {(975+2*low_precharge)*1e-12} 0 {(1025+2*low_precharge)*1e-12} {vdd*trial}
+ {(975+3*low_precharge)*1e-12} {vdd*trial} {(1025+3*low_precharge)*1e-12} 0)
Vclk_s1 clk_s1 0 pwl(0 0 975p 0 1025p {vdd*trial}
+ {(975+low_s1)*1e-12} {vdd*trial} {(1025+low_s1)*1e-12} 0
+ {(975+2*low_s1)*1e-12} 0 {(1025+2*low_s1)*1e-12} {vdd*trial}
+ {(975+3*low_s1)*1e-12} {vdd*trial} {(1025+3*low_s1)*1e-12} 0)
Vclk_s2 clk_s2 0 pwl(0 0 975p 0 1025p {vdd*trial}
+ {(975+low_s2)*1e-12} {vdd*trial} {(1025+low_s2)*1e-12} 0
+ {(975+2*low_s2)*1e-12} 0 {(1025+2*low_s2)*1e-12} {vdd*trial}
+ {(975+3*low_s2)*1e-12} {vdd*trial} {(1025+3*low_s2)*1e-12} 0)

* Trial data
* The precharge trial stores a 1 at the first edge, and D falls in the middle of the CLK-low before
* the second edge. The S1 trial stores a 0 at the first edge and has D high from the middle of that
* CLK-low to s1_fall after the second edge. While CLK is low, S1 is off through its CLK nfet and S2
* through its CLKD nfet, so D moving there is seen by neither sampler of the first edge. s1_fall
* ends the pulse 20 ps before CLKD rises at the latest, so S2 never sees it; a CLK high shorter than
* s1_fall closes S1 sooner, through the same CLK nfet.
* The S2 trial stores a 0 at the first edge and has D high from s2_rise to s2_fall after the second
* edge, placed from the windows of the comparison run as in dsff_windows, so that the S1 window has
* closed before D rises. At the CLK-high times that decide this trial, CLK falls while S2 is still
* pulling X down, so the trial relies on S2 going on sampling after CLK falls: S2 is gated by CLKD
* and CLKBD, not by CLK, and the series precharge of X waits for CLKD as well as CLK, so S2 samples
* until CLKD falls, clkd_fall after CLK, and nothing fights it. Y must have risen far enough by then
* for the latch to hold it while the precharge lifts X again. A CLK high too short for that loses
* the 1, so at a 50% clock this trial's time is set by its CLK-high as much as by its CLK-low.
Vd_precharge d_precharge 0 pwl(0 0 375p 0 425p {vdd*trial}
+ {(975+1.5*low_precharge)*1e-12} {vdd*trial} {(1025+1.5*low_precharge)*1e-12} 0)
Vd_s1 d_s1 0 pwl(0 0 {(975+1.5*low_s1)*1e-12} 0 {(1025+1.5*low_s1)*1e-12} {vdd*trial}
+ {(975+2*low_s1+s1_fall)*1e-12} {vdd*trial} {(1025+2*low_s1+s1_fall)*1e-12} 0)
Vd_s2 d_s2 0 pwl(0 0 {(975+2*low_s2+s2_rise)*1e-12} 0 {(1025+2*low_s2+s2_rise)*1e-12} {vdd*trial}
+ {(975+2*low_s2+s2_fall)*1e-12} {vdd*trial} {(1025+2*low_s2+s2_fall)*1e-12} 0)

* Trial flip-flops with the same loads
Xprecharge clk_precharge d_precharge q_precharge vdd_trial 0 vdd_trial 0 gs_dsff_1
Xload_precharge q_precharge qb_precharge vload 0 vload 0 gs_inv_1
Cload_precharge q_precharge 0 2f
Xs1 clk_s1 d_s1 q_s1 vdd_trial 0 vdd_trial 0 gs_dsff_1
Xload_s1 q_s1 qb_s1 vload 0 vload 0 gs_inv_1
Cload_s1 q_s1 0 2f
Xs2 clk_s2 d_s2 q_s2 vdd_trial 0 vdd_trial 0 gs_dsff_1
Xload_s2 q_s2 qb_s2 vload 0 vload 0 gs_inv_1
Cload_s2 q_s2 0 2f

.control
set num_threads=1
setplot const
let runs = 0
let half = 0
let s1_fall = 0
let s2_rise = 0
let s2_fall = 0
let q_precharge = 0
let q_s1 = 0
let q_s2 = 0
let before_precharge = 0
let before_s1 = 0
let before_s2 = 0

* Run the comparison
* Edge 2 at 3.5 ns is the steady cycle with D held at 0, edge 4 at 8.5 ns stores the 1 and edge 5
* at 11 ns the 0. Each stored value is read 300 ps before the next edge, and the run stops soon
* after the last read. A largest step of 10 ps moves no figure by more than 0.3% from a run at 1 ps.
tran 10p 13.25n
let const.runs = const.runs + 1
let const.half = v(vload)[0] / 2

* Measure the stored values and the charges of the steady cycle
* Every measure prints "name = value", which would stand as a figure of the bench, so its line
* goes to /dev/null and the value is echoed as a line without "=".
* The CLK charge is taken from 25 ps before the rise to 25 ps before the fall. A window that starts
* on the corner of the ramp takes in part of the first step or not, which moved the charge by up to
* 1.4% at a 10 ps step.
meas tran sdff_before find v(q_sdff) at=8.2n > /dev/null
meas tran sdff_one find v(q_sdff) at=10.7n > /dev/null
meas tran sdff_zero find v(q_sdff) at=13.2n > /dev/null
meas tran sdff_supply integ i(vsupply_sdff) from=2.875n to=5.375n > /dev/null
meas tran sdff_clock integ i(vclk_sdff) from=3.45n to=4.7n > /dev/null
meas tran dsff_before find v(q_dsff) at=8.2n > /dev/null
meas tran dsff_one find v(q_dsff) at=10.7n > /dev/null
meas tran dsff_zero find v(q_dsff) at=13.2n > /dev/null
meas tran dsff_supply integ i(vsupply_dsff) from=2.875n to=5.375n > /dev/null
meas tran dsff_clock integ i(vclk_dsff) from=3.45n to=4.7n > /dev/null
meas tran dfxtp_before find v(q_dfxtp) at=8.2n > /dev/null
meas tran dfxtp_one find v(q_dfxtp) at=10.7n > /dev/null
meas tran dfxtp_zero find v(q_dfxtp) at=13.2n > /dev/null
meas tran dfxtp_supply integ i(vsupply_dfxtp) from=2.875n to=5.375n > /dev/null
meas tran dfxtp_clock integ i(vclk_dfxtp) from=3.45n to=4.7n > /dev/null
echo "flop_compare measure sdff_before_v $&sdff_before"
echo "flop_compare measure sdff_one_v $&sdff_one"
echo "flop_compare measure sdff_zero_v $&sdff_zero"
echo "flop_compare measure sdff_supply_c $&sdff_supply"
echo "flop_compare measure sdff_clock_c $&sdff_clock"
echo "flop_compare measure dsff_before_v $&dsff_before"
echo "flop_compare measure dsff_one_v $&dsff_one"
echo "flop_compare measure dsff_zero_v $&dsff_zero"
echo "flop_compare measure dsff_supply_c $&dsff_supply"
echo "flop_compare measure dsff_clock_c $&dsff_clock"
echo "flop_compare measure dfxtp_before_v $&dfxtp_before"
echo "flop_compare measure dfxtp_one_v $&dfxtp_one"
echo "flop_compare measure dfxtp_zero_v $&dfxtp_zero"
echo "flop_compare measure dfxtp_supply_c $&dfxtp_supply"
echo "flop_compare measure dfxtp_clock_c $&dfxtp_clock"

* Measure CLK-to-Q only where Q moved
* A cell that did not store the 1 or the 0 has no edge of Q to find, and the measure would fail.
let sdff_rose = (sdff_before lt half) * (sdff_one gt half)
let sdff_fell = (sdff_one gt half) * (sdff_zero lt half)
let dsff_rose = (dsff_before lt half) * (dsff_one gt half)
let dsff_fell = (dsff_one gt half) * (dsff_zero lt half)
let dfxtp_rose = (dfxtp_before lt half) * (dfxtp_one gt half)
let dfxtp_fell = (dfxtp_one gt half) * (dfxtp_zero lt half)
if sdff_rose
  meas tran sdff_rise trig v(clk_sdff) val=$&half td=8.2n rise=1 targ v(q_sdff) val=$&half td=8.2n rise=1 > /dev/null
  echo "flop_compare measure sdff_rise_s $&sdff_rise"
end
if sdff_fell
  meas tran sdff_fall trig v(clk_sdff) val=$&half td=10.7n rise=1 targ v(q_sdff) val=$&half td=10.7n fall=1 > /dev/null
  echo "flop_compare measure sdff_fall_s $&sdff_fall"
end
if dsff_rose
  meas tran dsff_rise trig v(clk_dsff) val=$&half td=8.2n rise=1 targ v(q_dsff) val=$&half td=8.2n rise=1 > /dev/null
  echo "flop_compare measure dsff_rise_s $&dsff_rise"
end
if dsff_fell
  meas tran dsff_fall trig v(clk_dsff) val=$&half td=10.7n rise=1 targ v(q_dsff) val=$&half td=10.7n fall=1 > /dev/null
  echo "flop_compare measure dsff_fall_s $&dsff_fall"
end
if dfxtp_rose
  meas tran dfxtp_rise trig v(clk_dfxtp) val=$&half td=8.2n rise=1 targ v(q_dfxtp) val=$&half td=8.2n rise=1 > /dev/null
  echo "flop_compare measure dfxtp_rise_s $&dfxtp_rise"
end
if dfxtp_fell
  meas tran dfxtp_fall trig v(clk_dfxtp) val=$&half td=10.7n rise=1 targ v(q_dfxtp) val=$&half td=10.7n fall=1 > /dev/null
  echo "flop_compare measure dfxtp_fall_s $&dfxtp_fall"
end

* Measure the windows of gs_dsff_1 at the steady edge
meas tran separation trig v(clk_dsff) val=$&half td=3.2n rise=1 targ v(xdsff.clkd) val=$&half td=3.2n rise=1 > /dev/null
meas tran window1 trig v(clk_dsff) val=$&half td=3.2n rise=1 targ v(xdsff.clkb) val=$&half td=3.2n fall=1 > /dev/null
meas tran window2 trig v(xdsff.clkd) val=$&half td=3.2n rise=1 targ v(xdsff.clkbd) val=$&half td=3.2n fall=1 > /dev/null
echo "flop_compare measure separation_s $&separation"
echo "flop_compare measure window1_s $&window1"
echo "flop_compare measure window2_s $&window2"

* Place D of the S1 and S2 trials from the windows
* The S1 pulse ends at the close of the S1 window, or 20 ps before CLKD rises if that is sooner.
let const.s1_fall = nint(window1 * 1e12)
if s1_fall gt nint(separation * 1e12) - 20
  let const.s1_fall = nint(separation * 1e12) - 20
end
let const.s2_rise = nint(window1 * 1e12) + 20
let const.s2_fall = nint((separation + window2) * 1e12)
setplot const
destroy all
alterparam trial = 1
alterparam s1_fall = $&s1_fall
alterparam s2_rise = $&s2_rise
alterparam s2_fall = $&s2_fall

* Bisect the three CLK-low times together, one run a step
* Step 0 simulates the lower ends of the brackets and step 1 the upper ends. A kind goes on only if
* it failed at the lower end and passed at the upper one, and stops once its bracket is 2 ps wide.
* Q is read twice, 5 ps before the rising ramp of the second edge starts and 5 ps before that of the
* next edge starts, so the value stored by the second edge must have arrived within the clock's
* period, as it must for the flip-flop that follows Q.
let low_precharge = 60
let low_s1 = 60
let low_s2 = 60
let high_precharge = 1500
let high_s1 = 1500
let high_s2 = 1500
let open_precharge = 1
let open_s1 = 1
let open_s2 = 1
let step = 0
let going = 1
while going
  * Choose the CLK-low time of each kind
  * A closed kind sits at its upper end and is not printed.
  let try_precharge = high_precharge
  let try_s1 = high_s1
  let try_s2 = high_s2
  if step eq 0
    let try_precharge = low_precharge
    let try_s1 = low_s1
    let try_s2 = low_s2
  end
  if step gt 1
    if open_precharge
      let try_precharge = nint((low_precharge + high_precharge) / 2)
    end
    if open_s1
      let try_s1 = nint((low_s1 + high_s1) / 2)
    end
    if open_s2
      let try_s2 = nint((low_s2 + high_s2) / 2)
    end
  end
  let early_precharge = (970 + 2 * try_precharge) * 1e-12
  let early_s1 = (970 + 2 * try_s1) * 1e-12
  let early_s2 = (970 + 2 * try_s2) * 1e-12
  let read_precharge = (970 + 4 * try_precharge) * 1e-12
  let read_s1 = (970 + 4 * try_s1) * 1e-12
  let read_s2 = (970 + 4 * try_s2) * 1e-12
  alterparam low_precharge = $&try_precharge
  alterparam low_s1 = $&try_s1
  alterparam low_s2 = $&try_s2

  * Run the step and read each Q
  * The run stops 5 ps after the latest read, where the next edge of the longest trial starts to rise.
  * A largest step of 5 ps gave the same bisections as 1 ps at tt. At ss it gave the same
  * dsff_min_clock_low_ps, and the precharge 598 ps against 600 ps, where Q was still moving at the
  * read.
  let longest = try_precharge
  if try_s1 gt longest
    let longest = try_s1
  end
  if try_s2 gt longest
    let longest = try_s2
  end
  let stop = (975 + 4 * longest) * 1e-12
  reset
  tran 5p $&stop
  meas tran early_level_precharge find v(q_precharge) at=$&early_precharge > /dev/null
  meas tran early_level_s1 find v(q_s1) at=$&early_s1 > /dev/null
  meas tran early_level_s2 find v(q_s2) at=$&early_s2 > /dev/null
  meas tran level_precharge find v(q_precharge) at=$&read_precharge > /dev/null
  meas tran level_s1 find v(q_s1) at=$&read_s1 > /dev/null
  meas tran level_s2 find v(q_s2) at=$&read_s2 > /dev/null
  let const.before_precharge = early_level_precharge
  let const.before_s1 = early_level_s1
  let const.before_s2 = early_level_s2
  let const.q_precharge = level_precharge
  let const.q_s1 = level_s1
  let const.q_s2 = level_s2
  setplot const
  destroy all
  let runs = runs + 1

  * Print both ends and each trial of an open bracket
  * Each trial prints Q before the second edge and Q before the next one. The precharge trial
  * passes when the first edge stored a 1 and the second a 0, the S1 and S2 trials when the first
  * stored a 0 and the second a 1, so a clock too short for the first edge fails.
  if (step lt 2) + open_precharge
    echo "flop_compare trial precharge $&try_precharge $&before_precharge $&q_precharge"
  end
  if (step lt 2) + open_s1
    echo "flop_compare trial s1 $&try_s1 $&before_s1 $&q_s1"
  end
  if (step lt 2) + open_s2
    echo "flop_compare trial s2 $&try_s2 $&before_s2 $&q_s2"
  end
  let pass_precharge = (before_precharge gt half) * (q_precharge lt half)
  let pass_s1 = (before_s1 lt half) * (q_s1 gt half)
  let pass_s2 = (before_s2 lt half) * (q_s2 gt half)

  * Close a bracket that has no crossing
  if step eq 0
    let open_precharge = 1 - pass_precharge
    let open_s1 = 1 - pass_s1
    let open_s2 = 1 - pass_s2
  end
  if step eq 1
    let open_precharge = open_precharge * pass_precharge
    let open_s1 = open_s1 * pass_s1
    let open_s2 = open_s2 * pass_s2
  end

  * Halve each open bracket
  if step gt 1
    if open_precharge
      if pass_precharge
        let high_precharge = try_precharge
      else
        let low_precharge = try_precharge
      end
    end
    if open_s1
      if pass_s1
        let high_s1 = try_s1
      else
        let low_s1 = try_s1
      end
    end
    if open_s2
      if pass_s2
        let high_s2 = try_s2
      else
        let low_s2 = try_s2
      end
    end
  end
  if step gt 0
    let open_precharge = open_precharge * ((high_precharge - low_precharge) gt 2)
    let open_s1 = open_s1 * ((high_s1 - low_s1) gt 2)
    let open_s2 = open_s2 * ((high_s2 - low_s2) gt 2)
  end
  let step = step + 1
  let going = (step lt 2) + open_precharge + open_s1 + open_s2
end
echo "flop_compare runs $&runs"
.endc
.end
