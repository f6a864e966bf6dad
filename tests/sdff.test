# gs_sdff_1 bench figures against a second simulation

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches waveform.tcl]
source [file join $root tests cases bench.tcl]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
set config [file join $root signoff gatedsampling.toml]
set scratch [file join $root build tests sdff_[pid]]
set extracted [file join $scratch extracted]
file mkdir $scratch

# Start ngspice as the kit intends
# The kit's spinit selects HSPICE-compatible behaviour, which moves X's low level at ss by a factor of six.
file copy -force [file join $pdk_root sky130A libs.tech combined spinit] [file join $scratch .spiceinit]
set env(SPICE_USERINIT_DIR) $scratch

# Read a bench's figures at one corner
proc bench_figures {bench corner} {
    global root scratch
    return [bench::figures $root $bench $corner [file join $scratch sim_${bench}_$corner]]
}

# Run one case of the raw deck and read its waveform
proc raw_case {name values {corner tt}} {
    global root library scratch extracted
    set conditions [dict create tt {1.8 25} ss {1.6 100}]
    lassign [dict get $conditions $corner] vdd temp
    dict set values @CORNER@ $corner
    dict set values @VDD@ $vdd
    dict set values @TEMP@ $temp
    set handle [open [file join $root tests cases sdff_raw.spice]]
    set deck [read $handle]
    close $handle
    set output [file join $scratch $name.txt]
    dict set values @LIB@ $library
    dict set values @EXTRACTED@ $extracted
    dict set values @OUTPUT@ $output
    set deck [string map $values $deck]
    set path [file join $scratch $name.spice]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    puts "  ngspice $name"
    exec ngspice -b $path > [file join $scratch $name.out] 2>@1
    return [waveform::read $output]
}

# Stimulus of the window and hold cases
set stopped_clock "Vclk clk 0 pwl(0 0 1n 0 1.04n {vdd})"
set hold_clock "Vclk clk 0 pwl(0 0 100p 0 140p {vdd} 800p {vdd} 840p 0 1.8n 0 1.84n {vdd} 3.34n {vdd} 3.38n 0)"
set keeper_data "Vd d 0 pwl(0 {(1-high)*vdd} 1.6n {(1-high)*vdd} 1.64n {high*vdd})"

# Extract the cells once
puts "  signoff extract gs_sdff_1 gs_inv_1"
bench::signoff $root extract $config gs_sdff_1 gs_inv_1 --out [file join $scratch extract] --to $extracted
foreach cell {gs_sdff_1 gs_inv_1} {
    if {![file exists [file join $extracted $cell.spice]]} {error "signoff extract wrote no $cell.spice"}
}

set windows [bench_figures sdff_windows tt]
set hold [dict get $windows hold_ps]
set hold_start [expr {[dict get $windows hold_from_one_ps] > [dict get $windows hold_from_zero_ps]}]
set keeper [bench_figures sdff_keeper tt]
set keeper_slow [bench_figures sdff_keeper ss]

# Measure the window after a first edge that stored the level that gave the bench the shorter window
# D keeps that level until 0.8 ns and is low at the edge under test at 1.8 ns.
test sdff-window-raw {the window from the raw waveform after the same first edge matches the bench within 1 ps} -body {
    set level [expr {[dict get $windows window_from_one_ps] < [dict get $windows window_from_zero_ps]}]
    set data "Vd d 0 pwl(0 {$level*vdd} 0.8n {$level*vdd} 0.84n 0)"
    set wave [raw_case window [dict create @DLEVEL@ 0 @DFALL@ 400p @HIGH@ 1 @CHARGE@ 0 \
        @CLOCK@ $hold_clock @DATA@ $data @TRAN@ "1p 3n 0 0.99p"]]
    if {([waveform::at $wave v(q) 1.8e-9] > 0.9) != $level} {error "the first edge did not store a $level"}
    set start [waveform::crossing $wave v(clk) 0.9 rise 1.7e-9]
    set end [waveform::crossing $wave v(xdut.clkb) 0.9 fall $start]
    set raw [expr {($end - $start) * 1e12}]
    set bench [dict get $windows window_ps]
    puts [format "    window after a stored %d: raw %.2f ps, bench %s ps" $level $raw $bench]
    expr {abs($raw - $bench) <= 1.0}
} -result 1

# Run a hold case of the bench's own stimulus, with a first edge that stores level
# D keeps level until 0.8 ns, and the edge under test is at 1.8 ns.
proc hold_case {name level dfall} {
    global hold_clock
    set data "Vd d 0 pwl(0 {$level*vdd} 0.8n {$level*vdd} 0.84n 0 1.2n 0 1.24n {dlevel*vdd} {1.8n+dfall} {dlevel*vdd} {1.84n+dfall} 0)"
    set wave [raw_case $name [dict create @DLEVEL@ 1 @DFALL@ [format %.3fp $dfall] @HIGH@ 1 @CHARGE@ 0 \
        @CLOCK@ $hold_clock @DATA@ $data @TRAN@ "1p 3.8n 0 0.99p"]]
    set start [waveform::at $wave v(q) 1.8e-9]
    set q [waveform::at $wave v(q) 3.7e-9]
    puts [format "    stored %d, D falls %.2f ps after the edge: Q at 1.8 ns %.3f V, at 3.7 ns %.3f V" $level $dfall $start $q]
    if {($start > 0.9) != $level} {error "the first edge did not store a $level"}
    return [expr {$q > 0.9}]
}

# Start each hold case from the level that gives the longer hold
test sdff-hold-above {D held 2 ps past the bench's hold stores a 1} -body {
    hold_case hold_above $hold_start [expr {$hold + 2}]
} -result 1

test sdff-hold-below {D held 2 ps short of the bench's hold stores a 0} -body {
    hold_case hold_below $hold_start [expr {$hold - 2}]
} -result 0

test sdff-x-high-raw {X after half the critical charge matches the bench within 1% of VDD} -body {
    set charge [format %.4ff [expr {[dict get $keeper critical_fc] / 2}]]
    set wave [raw_case x_high [dict create @DLEVEL@ 0 @DFALL@ 400p @HIGH@ 1 @CHARGE@ $charge \
        @CLOCK@ $stopped_clock @DATA@ $keeper_data @TRAN@ "1p 2.8n"]]
    set raw [expr {100 * [waveform::at $wave v(xdut.x) 2.8e-9] / 1.8}]
    set bench [dict get $keeper x_high_restored_pct]
    puts "    x high: raw $raw %, bench $bench %"
    expr {abs($raw - $bench) <= 1.0}
} -result 1

# Compare the low level at ss, where the off precharge pfet leaks enough to move X
test sdff-x-low-raw {the highest X through 10 us at ss matches the bench within 2%} -body {
    set wave [raw_case x_low [dict create @DLEVEL@ 0 @DFALL@ 400p @HIGH@ 0 @CHARGE@ 0 \
        @CLOCK@ $stopped_clock @DATA@ $keeper_data @TRAN@ "100p 10.002u 0 2n"] ss]
    set raw [expr {100 * [waveform::peak $wave v(xdut.x) 1.7e-9 10.002e-6] / 1.6}]
    set bench [dict get $keeper_slow x_low_max_pct]
    puts "    x low: raw $raw %, bench $bench %"
    expr {abs($raw - $bench) <= 0.02 * abs($bench) + 1e-6}
} -result 1

# With Q held high no first edge stores a 0, so the window is measured only after a stored 1
test sdff-windows-q-high {with Q held high the bench prints no window from a stored 0, no window and no hold} -body {
    set patch [file join $root tests faults sdff_q_tied_high.patch]
    set copy [bench::planted $root [file join $scratch sdff_q_tied_high] $patch]
    set figures [bench::figures $copy sdff_windows tt [file join $copy build sim] --schematic]
    lmap name {window_from_zero_ps window_from_one_ps window_ps hold_from_zero_ps hold_from_one_ps hold_ps \
        window_minus_hold_ps} {dict exists $figures $name}
} -result {0 1 0 0 0 0 0}

# Simulate one flip-flop for each D fall time in a single deck
# A first edge with D low stores a 0, so Q is low at the edge under test whatever the operating
# point. CLK then stays high for 2 ns, which leaves Q time to rise and fall back before CLK falls.
proc fall_sweep {name falls} {
    global library scratch extracted
    set output [file join $scratch $name.txt]
    set deck "gs_sdff_1 D falling around the hold, one flip-flop per fall time\n\n"
    append deck "* Models and extracted cells\n.lib $library tt\n.temp 25\n"
    append deck ".include [file join $extracted gs_sdff_1.spice]\n.include [file join $extracted gs_inv_1.spice]\n\n"
    append deck "* Clock with a first edge at 1.02 ns and the edge under test at 3.02 ns\n"
    append deck "Vdd vdd 0 1.8\nVclk clk 0 pwl(0 0 1n 0 1.04n 1.8 2n 1.8 2.04n 0 3n 0 3.04n 1.8 5n 1.8 5.04n 0)\n"
    set vectors {v(clk)}
    set index 0
    foreach fall $falls {
        set start [format %.1fp [expr {3000 + $fall}]]
        set end [format %.1fp [expr {3040 + $fall}]]
        append deck "\n* D falling $fall ps after the edge\n"
        append deck "Vd$index d$index 0 pwl(0 0 2.4n 0 2.44n 1.8 $start 1.8 $end 0)\n"
        append deck "Xdut$index clk d$index q$index vdd 0 vdd 0 gs_sdff_1\n"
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

test sdff-hold-one-transition {D falling within 4 ps of the bench's hold moves Q at most once while CLK is high} -body {
    set centre [expr {round($hold * 10) / 10.0}]
    set falls {}
    for {set step -8} {$step <= 8} {incr step} {
        lappend falls [format %.1f [expr {$centre + 0.5 * $step}]]
    }
    puts "    D falls from [lindex $falls 0] ps to [lindex $falls end] ps after the edge, hold $hold ps"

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
