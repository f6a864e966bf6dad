# gs_dsff_1 bench figures against a second simulation

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches waveform.tcl]
source [file join $root tests cases bench.tcl]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
set config [file join $root signoff gatedsampling.toml]
set scratch [file join $root build tests dsff_[pid]]
set extracted [file join $scratch extracted]
file mkdir $scratch

# Start ngspice as the kit intends
# The kit's spinit selects HSPICE-compatible behaviour, which changes the results.
file copy -force [file join $pdk_root sky130A libs.tech combined spinit] [file join $scratch .spiceinit]
set env(SPICE_USERINIT_DIR) $scratch

# Read a bench's figures at one corner
proc bench_figures {bench corner} {
    global root scratch
    return [bench::figures $root $bench $corner [file join $scratch sim_${bench}_$corner]]
}

# Read a bench's figures on the schematic of a planted copy
proc planted_figures {patch bench} {
    global root scratch
    set copy [bench::planted $root [file join $scratch [file rootname $patch]] [file join $root tests faults $patch]]
    return [bench::figures $copy $bench tt [file join $copy build sim] --schematic]
}

# Write a time in picoseconds as a SPICE value
proc picoseconds {value} {
    return [format %.3fp $value]
}

# Write the clock with a given high time at half swing
# The 40 ps edges add half of each to the pulse width, so the width is the high time less 40 ps.
proc clock_line {high_ps} {
    return "Vclk clk 0 pulse(0 {vdd} 1n 40p 40p [picoseconds [expr {$high_ps - 40}]] 5n)"
}

# Copy the benches' stimulus
set edge_clock [clock_line 1540]
set edge_data "Vd d 0 pwl(0 0 {1.0n+drise} 0 {1.04n+drise} {dlevel*vdd} {1.0n+dfall} {dlevel*vdd} {1.04n+dfall} 0)"
set stopped_clock "Vclk clk 0 pwl(0 0 1n 0 1.04n {vdd})"
set hold_clock "Vclk clk 0 pwl(0 0 100p 0 140p {vdd} 800p {vdd} 840p 0 1.8n 0 1.84n {vdd} 3.34n {vdd} 3.38n 0)"
set keeper_data "Vd d 0 pwl(0 {(1-high)*vdd} 2.6n {(1-high)*vdd} 2.64n {high*vdd})"
set defaults [dict create @DLEVEL@ 0 @DRISE@ -600p @DFALL@ 400p @HIGH@ 1 @CHARGE@ 0 \
    @CLOCK@ $edge_clock @DATA@ $edge_data @TRAN@ "1p 3n" @EXTRACTED@ $extracted]

# Run one case of the raw deck, or of another deck of tests/cases, and read its waveform
proc raw_case {name values {corner tt} {template dsff_raw.spice}} {
    global root library scratch defaults
    set conditions [dict create tt {1.8 25} ss {1.6 100}]
    lassign [dict get $conditions $corner] vdd temp
    set values [dict merge $defaults $values]
    set output [file join $scratch $name.txt]
    dict set values @CORNER@ $corner
    dict set values @VDD@ $vdd
    dict set values @TEMP@ $temp
    dict set values @LIB@ $library
    dict set values @OUTPUT@ $output

    set handle [open [file join $root tests cases $template]]
    set deck [string map $values [read $handle]]
    close $handle
    set path [file join $scratch $name.spice]
    set handle [open $path w]
    puts $handle $deck
    close $handle

    puts "  ngspice $name"
    exec ngspice -b $path > [file join $scratch $name.out] 2>@1
    return [waveform::read $output]
}

# Read Q at the end of a capture case
proc stored {wave} {
    set q [waveform::at $wave v(q) 2.9e-9]
    puts [format "    Q at 2.9 ns: %.3f V" $q]
    return [expr {$q > 0.9}]
}

# Run a hold case of the bench's own stimulus, with a first edge that stores level
# D keeps level until 0.8 ns, and the edge under test is at 1.8 ns.
proc hold_case {name level drise dfall} {
    global hold_clock
    set data "Vd d 0 pwl(0 {$level*vdd} 0.8n {$level*vdd} 0.84n 0 {1.8n+drise} 0 {1.84n+drise} {dlevel*vdd} {1.8n+dfall} {dlevel*vdd} {1.84n+dfall} 0)"
    set wave [raw_case $name [dict create @DLEVEL@ 1 @DRISE@ [picoseconds $drise] @DFALL@ [picoseconds $dfall] \
        @CLOCK@ $hold_clock @DATA@ $data @TRAN@ "1p 3.8n 0 0.99p"]]
    set start [waveform::at $wave v(q) 1.8e-9]
    set q [waveform::at $wave v(q) 3.7e-9]
    puts [format "    Q at 1.8 ns: %.3f V, at 3.7 ns: %.3f V" $start $q]
    if {($start > 0.9) != $level} {error "the first edge did not store a $level"}
    return [expr {$q > 0.9}]
}

# Run the D-low case from the start-up state once
proc held_low {} {
    global held_low_wave
    if {![info exists held_low_wave]} {
        set held_low_wave [raw_case held_low {}]
    }
    return $held_low_wave
}

# Run the D-low case after a first edge that stores level, once for each level
# D keeps level until 0.8 ns and is low at the edge under test at 1.8 ns, as in the bench's window runs.
proc stored_low {level} {
    global hold_clock stored_low_waves
    if {![info exists stored_low_waves($level)]} {
        set data "Vd d 0 pwl(0 {$level*vdd} 0.8n {$level*vdd} 0.84n 0)"
        set wave [raw_case stored_low_$level [dict create @CLOCK@ $hold_clock @DATA@ $data @TRAN@ "1p 3n 0 0.99p"]]
        set start [waveform::at $wave v(q) 1.8e-9]
        puts [format "    Q at 1.8 ns: %.3f V" $start]
        if {($start > 0.9) != $level} {error "the first edge did not store a $level"}
        set stored_low_waves($level) $wave
    }
    return $stored_low_waves($level)
}

# Extract the cells once
puts "  signoff extract gs_dsff_1 gs_inv_1"
bench::signoff $root extract $config gs_dsff_1 gs_inv_1 --out [file join $scratch extract] --to $extracted
foreach cell {gs_dsff_1 gs_inv_1} {
    if {![file exists [file join $extracted $cell.spice]]} {error "signoff extract wrote no $cell.spice"}
}

# Read the bench figures
set windows [bench_figures dsff_windows tt]
set keeper [bench_figures dsff_keeper tt]
set keeper_slow [bench_figures dsff_keeper ss]

# Name the figures the cases use
set separation [dict get $windows separation_ps]
set window1 [dict get $windows window1_ps]
set window2 [dict get $windows window2_ps]
set clock_high [dict get $windows set_clock_high_ps]
set hold [dict get $windows hold_ps]
set hold2 [dict get $windows hold2_ps]
set hold_start [expr {[dict get $windows hold_from_one_ps] > [dict get $windows hold_from_zero_ps]}]
set hold2_start [expr {[dict get $windows hold2_from_one_ps] > [dict get $windows hold2_from_zero_ps]}]
set s2_rise [expr {[dict get $windows window1_from_start_up_ps] + 20}]
set hold2_rise [expr {$separation + $hold}]
set s2_close [expr {$separation + $window2}]
set rise_hold [dict get $windows rise_hold_ps]

test dsff-separation-raw {CLK to CLKD from the raw waveform matches the bench within 1 ps} -body {
    set wave [held_low]
    set start [waveform::crossing $wave v(clk) 0.9 rise]
    set end [waveform::crossing $wave v(xdut.clkd) 0.9 rise $start]
    set raw [expr {($end - $start) * 1e12}]
    puts [format "    separation: raw %.2f ps, bench %s ps" $raw $separation]
    expr {abs($raw - $separation) <= 1.0}
} -result 1

# Measure each window after a first edge that stored the level that gave the bench the shorter window
test dsff-window1-raw {the S1 window from the raw waveform after the same first edge matches the bench within 1 ps} -body {
    set level [expr {[dict get $windows window1_from_one_ps] < [dict get $windows window1_from_zero_ps]}]
    set wave [stored_low $level]
    set start [waveform::crossing $wave v(clk) 0.9 rise 1.7e-9]
    set end [waveform::crossing $wave v(xdut.clkb) 0.9 fall $start]
    set raw [expr {($end - $start) * 1e12}]
    puts [format "    window1 after a stored %d: raw %.2f ps, bench %s ps" $level $raw $window1]
    expr {abs($raw - $window1) <= 1.0}
} -result 1

test dsff-window2-raw {the S2 window from the raw waveform after the same first edge matches the bench within 1 ps} -body {
    set level [expr {[dict get $windows window2_from_one_ps] < [dict get $windows window2_from_zero_ps]}]
    set wave [stored_low $level]
    set start [waveform::crossing $wave v(xdut.clkd) 0.9 rise 1.7e-9]
    set end [waveform::crossing $wave v(xdut.clkbd) 0.9 fall $start]
    set raw [expr {($end - $start) * 1e12}]
    puts [format "    window2 after a stored %d: raw %.2f ps, bench %s ps" $level $raw $window2]
    expr {abs($raw - $window2) <= 1.0}
} -result 1

# Start each hold case from the level that gives the longer hold
test dsff-hold-above {D falling 2 ps past the bench's hold stores a 1} -body {
    puts [format "    stored %d, D falls %.2f ps after the edge, hold %s ps" $hold_start [expr {$hold + 2}] $hold]
    hold_case hold_above $hold_start -600 [expr {$hold + 2}]
} -result 1

test dsff-hold-below {D falling 2 ps short of the bench's hold stores a 0} -body {
    puts [format "    stored %d, D falls %.2f ps after the edge, hold %s ps" $hold_start [expr {$hold - 2}] $hold]
    hold_case hold_below $hold_start -600 [expr {$hold - 2}]
} -result 0

# Raise D at the separation plus the S1 hold, where the bench bisects the S2 hold
test dsff-hold2-above {D rising one S1 hold after CLKD and high 2 ps past the bench's S2 hold stores a 1} -body {
    set fall [expr {$hold2_rise + $hold2 + 2}]
    puts [format "    stored %d, D high from %.2f ps to %.2f ps after the edge, bench rise %s ps, hold2 %s ps" \
        $hold2_start $hold2_rise $fall [dict get $windows hold2_rise_ps] $hold2]
    hold_case hold2_above $hold2_start $hold2_rise $fall
} -result 1

test dsff-hold2-below {D rising one S1 hold after CLKD and high 2 ps short of the bench's S2 hold stores a 0} -body {
    set fall [expr {$hold2_rise + $hold2 - 2}]
    puts [format "    stored %d, D high from %.2f ps to %.2f ps after the edge, bench rise %s ps, hold2 %s ps" \
        $hold2_start $hold2_rise $fall [dict get $windows hold2_rise_ps] $hold2]
    hold_case hold2_below $hold2_start $hold2_rise $fall
} -result 0

# Raise D once from a stored 0, 2 ps either side of the bench's latest stored rise
test dsff-rise-hold-before {D rising 2 ps before the bench's rise hold and staying high stores a 1} -body {
    set rise [expr {$rise_hold - 2}]
    puts [format "    stored 0, D rises %.2f ps after the edge, rise hold %s ps" $rise $rise_hold]
    hold_case rise_hold_before 0 $rise 4000
} -result 1

test dsff-rise-hold-after {D rising 2 ps after the bench's rise hold and staying high stores a 0} -body {
    set rise [expr {$rise_hold + 2}]
    puts [format "    stored 0, D rises %.2f ps after the edge, rise hold %s ps" $rise $rise_hold]
    hold_case rise_hold_after 0 $rise 4000
} -result 0

# End the pulse as the bench does, at the S1 window's close or 20 ps before CLKD rises
test dsff-s1-capture-raw {D high only around the S1 window gives the bench's s1_capture} -body {
    set fall [expr {min($window1, $separation - 20)}]
    puts [format "    D falls %.2f ps after the edge" $fall]
    set raw [stored [raw_case s1_capture [dict create @DLEVEL@ 1 @DFALL@ [picoseconds $fall]]]]
    set bench [dict get $windows s1_capture]
    puts "    s1 capture: raw $raw, bench $bench"
    expr {$raw == $bench}
} -result 1

test dsff-s2-capture-raw {D high only around the S2 window gives the bench's s2_capture} -body {
    puts [format "    D high from %.2f ps to %.2f ps after the edge" $s2_rise $s2_close]
    set raw [stored [raw_case s2_capture [dict create @DLEVEL@ 1 @DRISE@ [picoseconds $s2_rise] @DFALL@ [picoseconds $s2_close]]]]
    set bench [dict get $windows s2_capture]
    puts "    s2 capture: raw $raw, bench $bench"
    expr {$raw == $bench}
} -result 1

# Compare the contention with the time CLK is low before CLKD falls
# With the CLKD precharge pfets XMPRD and XMPRD2 gated by CLK, the whole precharge path turns on when
# CLK falls, and S2 conducts until CLKD falls, since D is high and X stays low enough to hold CLKBD
# high.
test dsff-contention-rewired {a precharge gated by CLK gives contention past the row, as long as CLK is low before CLKD falls} -body {
    set figures [planted_figures dsff_precharge_on_clk.patch dsff_windows]
    set bench [dict get $figures contention_ps]
    set limit [bench::limit $root dsff_no_contention max]

    # Simulate the same schematics in the raw deck
    set schematics [file join $scratch rewired]
    file mkdir $schematics
    file copy -force [file join $scratch dsff_precharge_on_clk cells gs_dsff_1 gs_dsff_1.spice] $schematics
    file copy -force [file join $root cells gs_inv_1 gs_inv_1.spice] $schematics
    set wave [raw_case rewired [dict create @DLEVEL@ 1 @DFALL@ 4n @TRAN@ "1p 5.5n" @EXTRACTED@ $schematics]]

    set clk_fall [waveform::crossing $wave v(clk) 0.9 fall]
    set clkd_fall [waveform::crossing $wave v(xdut.clkd) 0.9 fall $clk_fall]
    set raw [expr {($clkd_fall - $clk_fall) * 1e12}]
    puts [format "    contention: bench %s ps, CLK low before CLKD falls %.2f ps, row at most %s ps" $bench $raw $limit]
    expr {$bench > $limit && abs($bench - $raw) <= 2.0}
} -result 1

# Give a transistor's channel current at each sample of a crowbar case, from one node to another
# ngspice's id gives the size of the current, and the nodes' levels give its direction. A node
# named 0 is ground.
proc channel {wave device kind from to} {
    set current [waveform::column $wave "@m.xdut.$device.msky130_fd_pr__${kind}fet_01v8\[id\]"]
    set columns [lmap node [list $from $to] {expr {$node eq "0" ? -1 : [waveform::column $wave $node]}}]
    lassign $columns a b
    return [lmap row [dict get $wave rows] {
        set va [expr {$a < 0 ? 0.0 : [lindex $row $a]}]
        set vb [expr {$b < 0 ? 0.0 : [lindex $row $b]}]
        expr {abs([lindex $row $current]) * ($va > $vb ? 1.0 : ($va < $vb ? -1.0 : 0.0))}
    }]
}

# Combine lists of samples one sample at a time, by sum, min or max
proc samples {operation args} {
    set command [dict get {sum tcl::mathop::+ min tcl::mathfunc::min max tcl::mathfunc::max} $operation]
    set result {}
    set count [llength [lindex $args 0]]
    for {set index 0} {$index < $count} {incr index} {
        lappend result [$command {*}[lmap list $args {lindex $list $index}]]
    }
    return $result
}

# Integrate samples over a span of the waveform in fC, as ngspice's integ does
proc charge_fc {wave values {from -1} {to 1}} {
    set total 0.0
    set previous {}
    foreach row [dict get $wave rows] value $values {
        set time [lindex $row 0]
        if {$time < $from || $time > $to} continue
        if {$previous ne ""} {
            lassign $previous time0 value0
            set total [expr {$total + ($time - $time0) * ($value + $value0) / 2.0}]
        }
        set previous [list $time $value]
    }
    return [expr {$total * 1e15}]
}

# Compare the crowbar charges with a second simulation of the schematic
# The schematic gets 0 V sources at both ends of the precharge and of S2, and the deck saves the
# channel currents of their nine transistors by their schematic names. Over the whole cycle, which
# starts and ends with X precharged, each end's channel current, turned by the nodes' levels,
# carries the same charge as its source; a current taken without its direction would not. The
# charges are then formed again from the channel currents and compared with the bench run on the
# same schematic: the charge at X within 10%, with its largest current between CLK's fall and the
# end of CLKD's fall, and the charge from rail to rail under 1% of it in both.
test dsff-crowbar-raw {the crowbar charges match a schematic run with 0 V sources and channel currents} -body {
    set bench [bench::figures $root dsff_windows tt [file join $scratch sim_dsff_windows_schematic] --schematic]
    set schematics [file join $scratch crowbar_cells]
    file mkdir $schematics
    set handle [open [file join $root cells gs_dsff_1 gs_dsff_1.spice]]
    set text [read $handle]
    close $handle
    foreach {from to} {
        "XMPRD NP CLKD VPWR VPB" "XMPRD NP CLKD VPR VPB"
        "XMPRD2 NP CLKD VPWR VPB" "XMPRD2 NP CLKD VPR VPB"
        "XMPRC X CLK NP VPB" "XMPRC XPR CLK NP VPB"
        "XMS2C X CLKD N2A VNB" "XMS2C XS2 CLKD N2A VNB"
        "XMS2C2 X CLKD N2A2 VNB" "XMS2C2 XS2 CLKD N2A2 VNB"
        "XMS2D N2B D VGND VNB" "XMS2D N2B D GS2 VNB"
        "XMS2D2 N2B2 D VGND VNB" "XMS2D2 N2B2 D GS2 VNB"
        ".ends" "VPRAIL VPWR VPR 0\nVPRX XPR X 0\nVS2X X XS2 0\nVS2G GS2 VGND 0\n.ends"
    } {
        if {[string first $from $text] < 0} {error "the schematic has no '$from'"}
        set text [string map [list $from $to] $text]
    }
    set handle [open [file join $schematics gs_dsff_1.spice] w]
    puts $handle $text
    close $handle
    file copy -force [file join $root cells gs_inv_1 gs_inv_1.spice] $schematics
    set wave [raw_case crowbar [dict create @CELLS@ $schematics] tt dsff_crowbar.spice]

    # Check each end's direction against its source
    set up_rail [samples sum [channel $wave xmprd p vdd xdut.np] [channel $wave xmprd2 p vdd xdut.np]]
    set up_node [channel $wave xmprc p xdut.np xdut.xpr]
    set down_node [samples sum [channel $wave xms2c n xdut.xs2 xdut.n2a] [channel $wave xms2c2 n xdut.xs2 xdut.n2a2]]
    set down_middle [samples sum [channel $wave xms2s n xdut.n2a xdut.n2b] [channel $wave xms2s2 n xdut.n2a2 xdut.n2b2]]
    set down_rail [samples sum [channel $wave xms2d n xdut.n2b xdut.gs2] [channel $wave xms2d2 n xdut.n2b2 xdut.gs2]]
    set agree 1
    foreach {name values source} [list "VPWR into the precharge" $up_rail vprail "the precharge into X" $up_node vprx \
            "X into S2" $down_node vs2x "S2 into VGND" $down_rail vs2g] {
        set channel [charge_fc $wave $values]
        set column [waveform::column $wave v.xdut.$source#branch]
        set terminal [charge_fc $wave [lmap row [dict get $wave rows] {lindex $row $column}]]
        puts [format "    %s over the cycle: channel %.4f fC, source %.4f fC" $name $channel $terminal]
        if {abs($channel - $terminal) > 0.02 * abs($terminal) + 0.01} {set agree 0}
    }

    # Form both charges again and find where the current at X peaks
    set zero [lrepeat [llength $up_node] 0.0]
    set up_through [samples max $zero [samples min $up_rail $up_node]]
    set down_through [samples max $zero [samples min $down_node $down_middle $down_rail]]
    set rail [charge_fc $wave [samples min $up_through $down_through]]
    set at_node [samples min [samples max $zero $up_node] [samples max $zero $down_node]]
    set node [charge_fc $wave $at_node]
    set peak [lindex [dict get $wave rows] [lsearch -exact $at_node [tcl::mathfunc::max {*}$at_node]] 0]
    set clk_fall [waveform::crossing $wave clk 0.9 fall]
    set clkd_end [waveform::crossing $wave xdut.clkd 0.18 fall $clk_fall]

    set bench_rail [dict get $bench crowbar_fc]
    set bench_node [dict get $bench crowbar_at_node_fc]
    puts [format "    at X: raw %.4f fC, peak at %.1f ps, CLK falls at %.1f ps and CLKD at 10%% at %.1f ps; bench %s fC" \
        $node [expr {$peak * 1e12}] [expr {$clk_fall * 1e12}] [expr {$clkd_end * 1e12}] $bench_node]
    puts [format "    rail to rail: raw %.3g fC, bench %s fC" $rail $bench_rail]
    puts "    extracted bench: [dict get $windows crowbar_at_node_fc] fC at X, [dict get $windows crowbar_fc] fC rail to rail"
    list $agree [expr {abs($bench_node / $node - 1) <= 0.1}] [expr {$peak > $clk_fall && $peak < $clkd_end}] \
        [expr {$rail < 0.01 * $node && $bench_rail < 0.01 * $node}]
} -result {1 1 1 1}

set hold_names {hold_from_zero_ps hold_from_one_ps hold_ps window_minus_hold_ps hold2_rise_ps \
    hold2_from_zero_ps hold2_from_one_ps hold2_ps window2_over_holds}

# With Q held high no first edge stores a 0, so the windows are measured only after a stored 1
test dsff-windows-q-high {with Q held high the bench prints no window from a stored 0, no capture and no hold} -body {
    set figures [planted_figures dsff_q_tied_high.patch dsff_windows]
    set windows_printed [lmap name {window1_from_zero_ps window1_from_one_ps window1_ps window2_ps s1_capture s2_capture} \
        {dict exists $figures $name}]
    list $windows_printed [lmap name $hold_names {dict exists $figures $name}]
} -result {{0 1 0 0 0 0} {0 0 0 0 0 0 0 0 0}}

test dsff-windows-s1-cut {with S1 held off the bench prints no S1 hold, and so no S2 hold and no ratio} -body {
    set figures [planted_figures dsff_s1_cut.patch dsff_windows]
    set printed [lmap name $hold_names {dict exists $figures $name}]
    list [dict get $figures s1_capture] [dict get $figures s2_capture] $printed
} -result {0 1 {0 0 0 0 0 0 0 0 0}}

test dsff-x-high-raw {X after half the critical charge matches the bench within 1% of VDD} -body {
    set charge [format %.4ff [expr {[dict get $keeper critical_fc] / 2}]]
    set wave [raw_case x_high [dict create @CHARGE@ $charge \
        @CLOCK@ $stopped_clock @DATA@ $keeper_data @TRAN@ "1p 3.8n"]]
    set raw [expr {100 * [waveform::at $wave v(xdut.x) 3.8e-9] / 1.8}]
    set bench [dict get $keeper x_high_restored_pct]
    puts [format "    x high: raw %.3f %%, bench %s %%" $raw $bench]
    expr {abs($raw - $bench) <= 1.0}
} -result 1

test dsff-x-low-restored-raw {a low X after half the added critical charge matches the bench within 0.05% of VDD} -body {
    set charge [format %.4ff [expr {-[dict get $keeper critical_low_fc] / 2}]]
    set wave [raw_case x_low_restored [dict create @HIGH@ 0 @CHARGE@ $charge \
        @CLOCK@ $stopped_clock @DATA@ $keeper_data @TRAN@ "1p 3.8n"]]
    set raw [expr {100 * [waveform::at $wave v(xdut.x) 3.8e-9] / 1.8}]
    set bench [dict get $keeper x_low_restored_pct]
    puts [format "    x low restored: raw %.3f %%, bench %s %%" $raw $bench]
    expr {abs($raw - $bench) <= 0.05}
} -result 1

# Compare the low level at ss, where the off precharge pfets leak more than at tt
test dsff-x-low-raw {the highest X through 10 us at ss matches the bench within 2%} -body {
    set wave [raw_case x_low [dict create @HIGH@ 0 \
        @CLOCK@ $stopped_clock @DATA@ $keeper_data @TRAN@ "100p 10.003u 0 2n"] ss]
    set raw [expr {100 * [waveform::peak $wave v(xdut.x) 2.7e-9 10.003e-6] / 1.6}]
    set bench [dict get $keeper_slow x_low_max_pct]
    puts [format "    x low: raw %.6f %%, bench %s %%" $raw $bench]
    expr {abs($raw - $bench) <= 0.02 * abs($bench) + 1e-6}
} -result 1

# Shorten only the clock's high time
test dsff-r2-short-clock {CLK high for 0.9 of set_clock_high loses a D seen only by S2} -body {
    set high [expr {0.9 * $clock_high}]
    puts [format "    CLK high %.2f ps, D high from %.2f ps to %.2f ps after the edge" $high $s2_rise $s2_close]
    stored [raw_case r2_short [dict create @DLEVEL@ 1 @DRISE@ [picoseconds $s2_rise] @DFALL@ [picoseconds $s2_close] \
        @CLOCK@ [clock_line $high]]]
} -result 0

test dsff-r2-full-clock {CLK high for set_clock_high stores a D seen only by S2} -body {
    puts [format "    CLK high %.2f ps, D high from %.2f ps to %.2f ps after the edge" $clock_high $s2_rise $s2_close]
    stored [raw_case r2_full [dict create @DLEVEL@ 1 @DRISE@ [picoseconds $s2_rise] @DFALL@ [picoseconds $s2_close] \
        @CLOCK@ [clock_line $clock_high]]]
} -result 1

test dsff-late-s2-capture {D rising hold2 + 10 ps before the S2 window closes stores a 1} -body {
    set rise [expr {$s2_close - $hold2 - 10}]
    puts [format "    CLK high %.2f ps, D rises %.2f ps after the edge and stays high" $clock_high $rise]
    stored [raw_case late_s2 [dict create @DLEVEL@ 1 @DRISE@ [picoseconds $rise] @DFALL@ 4n \
        @CLOCK@ [clock_line $clock_high]]]
} -result 1

# Show why a falling D needs a hold that covers S2
# D is high at the edge and falls 230 ps later, just before CLKD rises. A 190 ps transient around
# the edge leaves D high for only 70 ps of the S1 window, less than the S1 hold, so S1 misses it and
# S2 then samples the new 0.
test dsff-falling-d-within-separation {a transient at the edge and D falling before CLKD stores a 0} -body {
    set data "Vd d 0 pwl(0 {vdd} 0.98n {vdd} 1.0n 0 1.17n 0 1.19n {vdd} 1.24n {vdd} 1.26n 0)"
    stored [raw_case falling_d [dict create @DATA@ $data]]
} -result 0

# Simulate one flip-flop for each D fall time in a single deck
# A first edge with D low stores a 0, so Q is low at the edge under test whatever the operating
# point. CLK then stays high for 2 ns, which leaves Q time to rise and fall back before CLK falls.
proc fall_sweep {name falls} {
    global library scratch extracted
    set output [file join $scratch $name.txt]
    set deck "gs_dsff_1 D falling around the hold, one flip-flop per fall time\n\n"
    append deck "* Models and extracted cells\n.lib $library tt\n.temp 25\n"
    append deck ".include [file join $extracted gs_dsff_1.spice]\n.include [file join $extracted gs_inv_1.spice]\n\n"
    append deck "* Clock with a first edge at 1.02 ns and the edge under test at 3.02 ns\n"
    append deck "Vdd vdd 0 1.8\nVclk clk 0 pwl(0 0 1n 0 1.04n 1.8 2n 1.8 2.04n 0 3n 0 3.04n 1.8 5n 1.8 5.04n 0)\n"
    set vectors {v(clk)}
    set index 0
    foreach fall $falls {
        set start [picoseconds [expr {3000 + $fall}]]
        set end [picoseconds [expr {3040 + $fall}]]
        append deck "\n* D falling $fall ps after the edge\n"
        append deck "Vd$index d$index 0 pwl(0 0 2.4n 0 2.44n 1.8 $start 1.8 $end 0)\n"
        append deck "Xdut$index clk d$index q$index vdd 0 vdd 0 gs_dsff_1\n"
        append deck "Xload$index q$index qb$index vdd 0 vdd 0 gs_inv_1\n"
        lappend vectors v(q$index)
        incr index
    }
    append deck "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\ntran 1p 5.1n\n"
    append deck "wrdata $output $vectors\n.endc\n.end"
    set path [file join $scratch $name.spice]
    set handle [open $path w]
    puts $handle $deck
    close $handle

    puts "  ngspice $name, [llength $falls] flip-flops"
    exec ngspice -b $path > [file join $scratch $name.out] 2>@1
    set wave [waveform::read $output]

    # Find the edge under test and CLK falling after it
    set edge [waveform::crossing $wave v(clk) 0.9 rise [waveform::crossing $wave v(clk) 0.9 fall]]
    set close [waveform::crossing $wave v(clk) 0.9 fall $edge]

    # Count each Q's crossings of half swing while CLK is high
    set results {}
    set index 0
    foreach fall $falls {
        set name v(q$index)
        set start [waveform::at $wave $name $edge]
        if {$start >= 0.9} {error [format "the first edge left Q at %.3f V with D falling %s ps after the edge" $start $fall]}
        set column [waveform::column $wave $name]
        set crossings 0
        set above 0
        foreach row [dict get $wave rows] {
            set time [lindex $row 0]
            if {$time <= $edge || $time > $close} continue
            if {([lindex $row $column] >= 0.9) != $above} {
                set above [expr {!$above}]
                incr crossings
            }
        }
        lappend results [list $fall $crossings [waveform::at $wave $name $close]]
        incr index
    }
    return $results
}

# Narrow a range of D fall times to the two around the first that leaves Q high as CLK falls
proc fall_bracket {name low high} {
    set falls {}
    for {set step 0} {$step <= 8} {incr step} {
        lappend falls [format %.1f [expr {$low + ($high - $low) * $step / 8.0}]]
    }
    set previous ""
    foreach result [fall_sweep $name $falls] {
        lassign $result fall crossings q
        puts [format "    D falls %s ps: Q %.3f V as CLK falls" $fall $q]
        if {$q >= 0.9} {
            if {$previous eq ""} {error "D falling $fall ps after the edge already stores a 1"}
            return [list $previous $fall]
        }
        set previous $fall
    }
    error "D falling [lindex $falls end] ps after the edge still stores a 0"
}

# Find the hold again from a stored 0
# The sweep holds CLK high for 2 ns and reads Q as CLK falls, unlike the bench, so it finds its own
# hold, starting from 8 ps either side of the bench's hold_from_zero_ps. A hold outside that span
# fails the bracket.
test dsff-hold-one-transition {D falling within 4 ps of the hold moves Q at most once while CLK is high} -body {
    set from_zero [dict get $windows hold_from_zero_ps]
    lassign [fall_bracket hold_narrow [expr {$from_zero - 8}] [expr {$from_zero + 8}]] low high
    set centre [expr {round(($low + $high) * 5) / 10.0}]
    set falls {}
    for {set step -8} {$step <= 8} {incr step} {
        lappend falls [format %.1f [expr {$centre + 0.5 * $step}]]
    }
    puts "    D falls from [lindex $falls 0] ps to [lindex $falls end] ps after the edge, hold between $low ps and $high ps, bench $hold ps"

    set results [fall_sweep hold_sweep $falls]
    set repeated {}
    foreach result $results {
        lassign $result fall crossings q
        puts [format "    D falls %s ps: half-swing crossings %d, Q %.3f V as CLK falls" $fall $crossings $q]
        if {$crossings > 1} {lappend repeated $fall}
    }

    # Check that the sweep spans the change from a stored 0 to a 1
    if {[lindex $results 0 2] >= 0.9 || [lindex $results end 2] < 0.9} {
        error "D falling [lindex $falls 0] ps to [lindex $falls end] ps after the edge does not span the hold"
    }
    return $repeated
} -result {}

file delete -force $scratch
cleanupTests
