# Flip-flop comparison bench

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches flop_compare.tcl]
source [file join $root tests cases bench.tcl]
set script [file join $root benches flop_compare.tcl]
set cases [file join $root tests cases flop_compare]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
set liberty [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set scratch [file join $root build tests flop_compare_[pid]]
file mkdir $scratch

# Start ngspice as the kit intends
# The kit's spinit selects HSPICE-compatible behaviour, which changes the results.
file copy -force [file join $pdk_root sky130A libs.tech combined spinit] [file join $scratch .spiceinit]
set env(SPICE_USERINIT_DIR) $scratch

# Start a run of the bench at tt in the background
proc sim_start {project out args} {
    puts "  [string trim "signoff sim flop_compare at tt $args"], in the background"
    set here [pwd]
    cd $project
    set channel [open |[list signoff sim [file join $project signoff gatedsampling.toml] flop_compare \
        --corner tt --out $out {*}$args 2>@1]]
    cd $here
    return $channel
}

# Wait for a run of the bench and read its figures
# signoff exits 1 when a row is missed, so its status is not read.
proc sim_figures {channel} {
    set output [read $channel]
    catch {close $channel}
    if {![regexp -line {^flop_compare tt: (.*)$} $output -> line]} {
        error "signoff sim flop_compare printed no figures:\n$output"
    }
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline {(\w+)=([-+0-9.e]+)(?:,|$)} $line] {
        dict set figures $name $value
    }
    return $figures
}

# Run the bench and its landed copy side by side
# Both runs take about a minute, and the tests below that need no simulation run meanwhile.
set out [file join $scratch sim_tt]
set normal [sim_start $root $out]
set patch [file join $root tests faults flip_flops_landed.patch]
if {[catch {bench::planted $root [file join $scratch landed] $patch} copy]} {
    set landed_problem "planting [file tail $patch] failed: $copy"
    set landed ""
} else {
    set landed_problem ""
    set landed [sim_start $copy [file join $copy build sim] --schematic]
}

# Draw a copy with a weak precharge and run the bench on its extraction
# The landed schematics need less CLK-low without wiring than the row allows, so the CLK-low figure
# is shown able to fail on a drawn copy.
set patch [file join $root tests faults dsff_weak_precharge.patch]
if {[catch {
    set copy [bench::planted $root [file join $scratch weak_precharge] $patch]
    puts "  drawing the cells of the weak-precharge copy"
    exec make -C $copy -s cells >@ stdout 2>@ stderr
} problem]} {
    set weak_problem "planting [file tail $patch] failed: $problem"
    set weak ""
} else {
    set weak_problem ""
    set weak [sim_start $copy [file join $copy build sim]]
}

test flop-slower-rise {the rise is picked when it is the slower edge} -body {
    flop::slower 549.3 279.1
} -result 549.3

test flop-slower-fall {the fall is picked when it is the slower edge} -body {
    flop::slower 310.5 313.9
} -result 313.9

test flop-largest-first {the largest CLK-low time is found when it comes first} -body {
    flop::largest {1015 230 524}
} -result 1015

test flop-largest-middle {the largest CLK-low time is found in the middle} -body {
    flop::largest {230 1015 524}
} -result 1015

test flop-largest-last {the largest CLK-low time is found when it comes last} -body {
    flop::largest {230 524 1015}
} -result 1015

test flop-largest-empty {an empty list fails} -body {
    flop::largest {}
} -returnCodes error -result {no values to compare}

# Put Q 0.1 mV either side of half swing
test flop-stored-good {a cell that held a 0, stored the 1 and then the 0 passes} -body {
    flop::stored gs_sdff_1 0.8999 0.9001 0.8999 0.9
} -result {}

test flop-stored-before {Q just above half swing before D is 1 fails} -body {
    flop::stored gs_sdff_1 0.9001 1.8 0 0.9
} -returnCodes error -result {gs_sdff_1 held a 1 before D was 1}

test flop-stored-one {Q just below half swing after the 1 fails} -body {
    flop::stored gs_sdff_1 0 0.8999 0 0.9
} -returnCodes error -result {gs_sdff_1 did not store the 1}

test flop-stored-zero {Q just above half swing after the 0 fails} -body {
    flop::stored gs_sdff_1 0 1.8 0.9001 0.9
} -returnCodes error -result {gs_sdff_1 did not store the 0}

test flop-passes-precharge {a precharge trial passes just below half swing and fails just above} -body {
    list [flop::passes precharge 1.8 0.8999 0.9] [flop::passes precharge 1.8 0.9001 0.9]
} -result {1 0}

test flop-passes-capture {an S1 trial passes just above half swing and fails just below} -body {
    list [flop::passes s1 0 0.9001 0.9] [flop::passes s1 0 0.8999 0.9]
} -result {1 0}

# Put Q before the edge under test 0.1 mV either side of half swing
test flop-passes-precharge-before {a precharge trial whose first edge left Q just below half swing fails} -body {
    list [flop::passes precharge 0.9001 0 0.9] [flop::passes precharge 0.8999 0 0.9]
} -result {1 0}

test flop-passes-capture-before {an S2 trial whose first edge left Q just above half swing fails} -body {
    list [flop::passes s2 0.8999 1.8 0.9] [flop::passes s2 0.9001 1.8 0.9]
} -result {1 0}

# Judge short trial lists of S2, where 1.8 V passes and 0 fails after a 0 before the edge
test flop-judge-within {a last step of 2 ps gives the passing end} -body {
    flop::judge s2 {{60 0 0} {1500 0 1.8} {780 0 1.8} {522 0 0} {524 0 1.8}} 0.9
} -result 524

test flop-judge-past {a last step of 3 ps fails} -body {
    flop::judge s2 {{60 0 0} {1500 0 1.8} {521 0 0} {524 0 1.8}} 0.9
} -returnCodes error -result {s2 ends at 521 ps failing and 524 ps passing, more than 2 ps apart}

test flop-judge-no-lower {a bisection without its lower end fails} -body {
    flop::judge s2 {{1500 0 1.8} {780 0 1.8} {522 0 0} {524 0 1.8}} 0.9
} -returnCodes error -result {s2 has no trial at the lower end, 60 ps}

test flop-judge-old-lower {a bisection that starts at 100 ps has no lower end} -body {
    flop::judge s2 {{100 0 0} {1500 0 1.8} {780 0 1.8} {522 0 0} {524 0 1.8}} 0.9
} -returnCodes error -result {s2 has no trial at the lower end, 60 ps}

test flop-judge-no-upper {a bisection without its upper end fails} -body {
    flop::judge s2 {{60 0 0} {780 0 1.8} {522 0 0} {524 0 1.8}} 0.9
} -returnCodes error -result {s2 has no trial at the upper end, 1500 ps}

test flop-judge-lower-first-edge {a lower end that holds the 1 from the start fails its first edge and is not a pass} -body {
    flop::judge s2 {{60 1.8 1.8} {1500 0 1.8} {780 0 1.8} {522 0 0} {524 0 1.8}} 0.9
} -result 524

test flop-judge-first-edge-lost {a trial that stores the 1 only because its first edge failed to store the 0 is a fail} -body {
    flop::judge s2 {{60 0 0} {1500 0 1.8} {780 0 1.8} {522 1.8 1.8} {524 0 1.8}} 0.9
} -result 524

# Read the logs of a deck run at tt and of its broken copies
test flop-log-good {a whole log gives every figure and no note} -body {
    set result [flop::figures [file join $cases good.txt] 1.8]
    set figures [dict get $result figures]
    puts "    [dict size $figures] figures"
    list [dict get $result notes] [dict size $figures] \
        [dict get $figures dsff_clock_low_precharge_ps] [dict get $figures dsff_clock_low_s1_ps] \
        [dict get $figures dsff_clock_low_s2_ps] [dict get $figures dsff_min_clock_low_ps] \
        [format %.4f [dict get $figures sdff_over_dfxtp]] [format %.2f [dict get $figures dsff_energy_fj]]
} -result {{} 31 1016 230 524 1016 1.7492 190.43}

test flop-log-lower-passes {a precharge trial that passes at 60 ps gives no precharge or largest figure} -body {
    set result [flop::figures [file join $cases lower_passes.txt] 1.8]
    set figures [dict get $result figures]
    list [dict get $result notes] [dict exists $figures dsff_clock_low_precharge_ps] \
        [dict exists $figures dsff_min_clock_low_ps] [dict get $figures dsff_clock_low_s1_ps]
} -result {{{no dsff_clock_low_precharge_ps: precharge passes at the lower end, 60 ps} {no dsff_min_clock_low_ps, since a bisection was not judged}} 0 0 230}

test flop-log-upper-fails {an S2 trial that fails at 1500 ps fails} -body {
    set data [flop::parse [file join $cases upper_fails.txt]]
    flop::judge s2 [dict get $data trials s2] 0.9
} -returnCodes error -result {s2 fails at the upper end, 1500 ps}

test flop-log-no-crossing {an S1 trial that passes at 60 ps and fails at 1500 ps fails} -body {
    set data [flop::parse [file join $cases no_crossing.txt]]
    flop::judge s1 [dict get $data trials s1] 0.9
} -returnCodes error -result {s1 passes at the lower end, 60 ps}

test flop-log-non-monotonic {a precharge trial that fails above a passing one is undecided} -body {
    set data [flop::parse [file join $cases non_monotonic.txt]]
    flop::judge precharge [dict get $data trials precharge] 0.9
} -returnCodes error -result {precharge is undecided: it passes at 1016 ps and fails at 1050 ps}

test flop-log-gap {a bisection whose last two trials are 4 ps apart fails} -body {
    set data [flop::parse [file join $cases gap.txt]]
    flop::judge precharge [dict get $data trials precharge] 0.9
} -returnCodes error -result {precharge ends at 1013 ps failing and 1017 ps passing, more than 2 ps apart}

test flop-log-no-zero {a gs_dsff_1 that stores no 0 gives no comparison figure of its own} -body {
    set result [flop::figures [file join $cases no_zero.txt] 1.8]
    set figures [dict get $result figures]
    set dsff [lsearch -all -inline [dict keys $figures] dsff_*]
    list [dict get $result notes] [format %.4f [dict get $figures sdff_over_dfxtp]] $dsff
} -result {{{gs_dsff_1 did not store the 0, so its comparison figures are left out}} 1.7492 {dsff_clock_low_precharge_ps dsff_clock_low_s1_ps dsff_clock_low_s2_ps dsff_min_clock_low_ps}}

test flop-log-garbled {a garbled measure fails} -body {
    flop::figures [file join $cases garbled.txt] 1.8
} -returnCodes error -match glob -result {sdff_fall_s in *garbled.txt has a garbled value: 2.78807x-10}

test flop-log-cut {a trial line cut after its time fails} -body {
    flop::figures [file join $cases cut.txt] 1.8
} -returnCodes error -match glob -result {*cut.txt has a garbled line: flop_compare trial s1 230}

test flop-log-missing {a missing measure of a cell that stored both values fails} -body {
    flop::figures [file join $cases missing.txt] 1.8
} -returnCodes error -match glob -result {*missing.txt has no measure dfxtp_fall_s}

test flop-log-nan {a NaN measure fails} -body {
    flop::figures [file join $cases nan.txt] 1.8
} -returnCodes error -match glob -result {dsff_clock_c in *nan.txt is not a number: nan}

test flop-log-twice {a measure printed twice fails} -body {
    set handle [open [file join $cases good.txt]]
    set text [read $handle]
    close $handle
    set path [file join $scratch twice.txt]
    set handle [open $path w]
    puts $handle "$text\nflop_compare measure sdff_rise_s 5.5E-10"
    close $handle
    flop::figures $path 1.8
} -returnCodes error -match glob -result {*twice.txt gives the measure sdff_rise_s twice}

test flop-log-old-format {a trial line without Q before its edge, as the deck printed it with CLK high for 1.25 ns, fails} -body {
    set path [file join $scratch old_format.txt]
    set handle [open $path w]
    puts $handle "flop_compare trial precharge 394 4.70625E-07\nflop_compare runs 13"
    close $handle
    flop::figures $path 1.8
} -returnCodes error -match glob -result {*old_format.txt has a garbled line: flop_compare trial precharge 394 4.70625E-07}

test flop-log-unfinished {a log that ends before the run count fails} -body {
    flop::figures [file join $cases unfinished.txt] 1.8
} -returnCodes error -match glob -result {*unfinished.txt has no run count, so the deck did not finish}

test flop-log-absent {a missing log fails} -body {
    flop::figures [file join $cases absent.txt] 1.8
} -returnCodes error -match glob -result {cannot read ngspice log *absent.txt}

# Run the script as signoff runs it after the deck, on a copy of a case log
proc post_run {case} {
    global env script scratch cases
    set folder [file join $scratch post_$case]
    file mkdir $folder
    file copy -force [file join $cases $case.txt] [file join $folder run.log]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.8
    set env(SIGNOFF_CORNER) tt
    set code [catch {exec tclsh $script 2> [file join $folder post.err]} output]
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD) env(SIGNOFF_CORNER)
    set handle [open [file join $folder post.err]]
    set errors [string trim [read $handle]]
    close $handle
    set figures [regexp -all -inline -line {^\S+ = \S+$} $output]
    puts "    $case: exit $code, [llength $figures] figures"
    return [list $code [llength $figures] $errors]
}

test flop-post-good {the script prints every figure and exits 0 on a whole log} -body {
    post_run good
} -result {0 31 {}}

test flop-post-no-zero {the script prints the other cells' figures when gs_dsff_1 stores no 0} -body {
    post_run no_zero
} -result {0 19 {}}

test flop-post-garbled {the script exits 1 with a message and no figure on a garbled measure} -body {
    post_run garbled
} -match glob -result {1 0 {flop_compare: sdff_fall_s in *garbled value*}}

test flop-post-missing {the script exits 1 with a message and no figure on a missing measure} -body {
    post_run missing
} -match glob -result {1 0 {flop_compare: *has no measure dfxtp_fall_s}}

test flop-post-nan {the script exits 1 with a message and no figure on a NaN measure} -body {
    post_run nan
} -match glob -result {1 0 {flop_compare: dsff_clock_c in *is not a number: nan}}

test flop-deck-ports {the deck has its title first and each flip-flop in its port order} -body {
    set handle [open [file join $root benches flop_compare.spice]]
    set deck [read $handle]
    close $handle
    list [string match {gs_sdff_1, gs_dsff_1 and sky130_fd_sc_hd__dfxtp_1 *} [lindex [split $deck "\n"] 0]] \
        {*}[regexp -all -inline -line {^X(?:sdff|dsff|dfxtp|precharge|s1|s2) .*$} $deck]
} -result {1 {Xsdff clk_sdff d q_sdff vdd_sdff 0 vdd_sdff 0 gs_sdff_1} {Xdsff clk_dsff d q_dsff vdd_dsff 0 vdd_dsff 0 gs_dsff_1} {Xdfxtp clk_dfxtp d 0 0 vdd_dfxtp vdd_dfxtp q_dfxtp sky130_fd_sc_hd__dfxtp_1} {Xprecharge clk_precharge d_precharge q_precharge vdd_trial 0 vdd_trial 0 gs_dsff_1} {Xs1 clk_s1 d_s1 q_s1 vdd_trial 0 vdd_trial 0 gs_dsff_1} {Xs2 clk_s2 d_s2 q_s2 vdd_trial 0 vdd_trial 0 gs_dsff_1}}

# Find the body of a Liberty group from its header
proc liberty_group {text header} {
    set at [string first $header $text]
    if {$at < 0} {error "Liberty has no group $header"}
    set open [string first "\{" $text $at]
    set depth 0
    set index $open
    while {[regexp -indices -start $index {[{}]} $text match]} {
        set index [lindex $match 0]
        incr depth [expr {[string index $text $index] eq "\{" ? 1 : -1}]
        incr index
        if {$depth == 0} {return [string range $text [expr {$open + 1}] [expr {$index - 2}]]}
    }
    error "Liberty group $header is not closed"
}

# Read a table of a timing group as its two axes and rows of values
proc liberty_table {group name} {
    set table [liberty_group $group "$name ("]
    if {![regexp {index_1\("([^"]*)"\)} $table -> first] || ![regexp {index_2\("([^"]*)"\)} $table -> second]
        || ![regexp {values\((.*)\)} $table -> values]} {
        error "Liberty table $name is garbled"
    }
    set rows {}
    foreach row [regexp -all -inline {"[^"]*"} $values] {
        lappend rows [split [string map {"\"" "" " " ""} $row] ,]
    }
    return [list [split [string map {" " ""} $first] ,] [split [string map {" " ""} $second] ,] $rows]
}

# Find the interval of an axis that holds a value
proc axis_interval {axis value} {
    for {set i 0} {$i < [llength $axis] - 1} {incr i} {
        if {$value >= [lindex $axis $i] && $value <= [lindex $axis [expr {$i + 1}]]} {return $i}
    }
    error "$value lies outside the table axis $axis"
}

# Interpolate a table in both of its axes
proc interpolate {table slew load} {
    lassign $table slews loads rows
    set i [axis_interval $slews $slew]
    set j [axis_interval $loads $load]
    set s0 [lindex $slews $i]
    set s1 [lindex $slews [expr {$i + 1}]]
    set l0 [lindex $loads $j]
    set l1 [lindex $loads [expr {$j + 1}]]
    set u [expr {($slew - $s0) / ($s1 - $s0)}]
    set v [expr {($load - $l0) / ($l1 - $l0)}]
    set d00 [lindex $rows $i $j]
    set d01 [lindex $rows $i [expr {$j + 1}]]
    set d10 [lindex $rows [expr {$i + 1}] $j]
    set d11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $d00 + (1 - $u) * $v * $d01 + $u * (1 - $v) * $d10 + $u * $v * $d11}]
}

# Read a one-axis table of a group as its axis and values
proc liberty_curve {group name} {
    set table [liberty_group $group "$name ("]
    if {![regexp {index_1\("([^"]*)"\)} $table -> axis] || ![regexp {values\("([^"]*)"\)} $table -> values]} {
        error "Liberty table $name is garbled"
    }
    return [list [split [string map {" " ""} $axis] ,] [split [string map {" " ""} $values] ,]]
}

# Interpolate a one-axis table
proc curve_at {curve slew} {
    lassign $curve slews values
    set i [axis_interval $slews $slew]
    set s0 [lindex $slews $i]
    set s1 [lindex $slews [expr {$i + 1}]]
    set u [expr {double($slew - $s0) / ($s1 - $s0)}]
    return [expr {(1 - $u) * [lindex $values $i] + $u * [lindex $values [expr {$i + 1}]]}]
}

# Read one number attribute of a group
proc liberty_number {group name} {
    if {![regexp "(?:^|\\s)$name : (\[-+0-9.eE\]+);" $group -> value]} {error "Liberty has no $name"}
    return $value
}

# Find the dfxtp_1 cell group in the kit's Liberty
proc dfxtp_cell {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set start [string first {cell ("sky130_fd_sc_hd__dfxtp_1")} $text]
    if {$start < 0} {error "$path has no sky130_fd_sc_hd__dfxtp_1"}
    return [liberty_group [string range $text $start [expr {$start + 200000}]] {cell ("sky130_fd_sc_hd__dfxtp_1")}]
}

# Read the CLK pin of dfxtp_1 from the kit's Liberty
proc dfxtp_clock {path} {
    set pin [liberty_group [dfxtp_cell $path] {pin ("CLK")}]
    set power [liberty_group $pin "internal_power ()"]
    return [dict create rise_capacitance [liberty_number $pin rise_capacitance] \
        fall_capacitance [liberty_number $pin fall_capacitance] \
        rise_power [liberty_curve $power rise_power] fall_power [liberty_curve $power fall_power]]
}

# Tell whether a simulated value lies within a fraction of the kit's
proc near {name simulated kit tolerance} {
    set off [expr {$simulated / $kit - 1}]
    puts [format "    %s: simulated %.4g, Liberty %.4g, %+.1f%%, within %.0f%%: %s" \
        $name $simulated $kit [expr {$off * 100}] [expr {$tolerance * 100}] [expr {abs($off) <= $tolerance ? "yes" : "no"}]]
    return [expr {abs($off) <= $tolerance}]
}

# Read the CLK-to-Q tables of dfxtp_1 from the kit's Liberty
proc dfxtp_tables {path} {
    set pin [liberty_group [dfxtp_cell $path] {pin ("Q")}]

    # Take the timing group related to CLK
    set rest $pin
    while {[set at [string first "timing ()" $rest]] >= 0} {
        set group [liberty_group [string range $rest $at end] "timing ()"]
        if {[regexp {related_pin : "CLK"} $group] && [string first "cell_rise (" $group] >= 0} {
            return [dict create rise [liberty_table $group cell_rise] fall [liberty_table $group cell_fall]]
        }
        set rest [string range $rest [expr {$at + [string length $group]}] end]
    }
    error "$path has no CLK to Q timing for sky130_fd_sc_hd__dfxtp_1"
}

# Run a deck with ngspice and read its measures
proc ngspice_measures {name deck names} {
    global scratch
    set path [file join $scratch $name.spice]
    set log [file join $scratch $name.log]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    exec ngspice -b $path > $log 2>@1
    set handle [open $log]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value]} {error "$log has no result $name"}
        dict set found $name [flop::number $name $value]
    }
    return $found
}

test flop-liberty-grid {interpolation on a grid point gives the table's value} -body {
    interpolate {{0.01 0.02} {0.001 0.002} {{0.3 0.4} {0.5 0.6}}} 0.02 0.001
} -result 0.5

test flop-liberty-outside {a slew outside the table fails} -body {
    interpolate {{0.01 0.02} {0.001 0.002} {{0.3 0.4} {0.5 0.6}}} 0.021 0.001
} -returnCodes error -result {0.021 lies outside the table axis 0.01 0.02}

test flop-liberty-curve {a slew between two points of a one-axis table is interpolated} -body {
    curve_at {{1 3} {2 4}} 2
} -result 3.0

test flop-liberty-curve-outside {a slew outside a one-axis table fails} -body {
    curve_at {{1 3} {2 4}} 3.01
} -returnCodes error -result {3.01 lies outside the table axis 1 3}

test flop-liberty-number-missing {a missing attribute fails} -body {
    liberty_number {capacitance : 0.0017940000;} rise_capacitance
} -returnCodes error -result {Liberty has no rise_capacitance}

test flop-liberty-number-garbled {a garbled attribute fails} -body {
    liberty_number {rise_capacitance : x0.0018770000;} rise_capacitance
} -returnCodes error -result {Liberty has no rise_capacitance}

test flop-near-edges {a value just inside the tolerance passes and one just past it fails, above and below} -body {
    list [near edge 1.1199 1.0 0.12] [near edge 1.1201 1.0 0.12] [near edge 0.8801 1.0 0.12] [near edge 0.8799 1.0 0.12]
} -result {1 0 1 0}

# Wait for the bench at tt
# A run that prints no figures is reported, and leaves the tests below to fail.
if {[catch {sim_figures $normal} figures]} {
    puts "    $figures"
    set figures [dict create]
}

test flop-sim-largest {dsff_min_clock_low_ps is the largest of the three printed times} -body {
    set times [lmap kind {precharge s1 s2} {dict get $figures dsff_clock_low_${kind}_ps}]
    puts "    CLK low $times ps, largest [dict get $figures dsff_min_clock_low_ps] ps"
    expr {[dict get $figures dsff_min_clock_low_ps] == [tcl::mathfunc::max {*}$times]}
} -result 1

# Compare each ratio with its printed parts
# signoff prints 5 digits, so a ratio of two rounded parts and the rounded ratio may differ by
# 1.5e-4 of its value.
test flop-sim-ratios {each ratio equals its printed parts} -body {
    foreach key {sdff dsff dfxtp} {
        set slow($key) [flop::slower [dict get $figures ${key}_rise_ps] [dict get $figures ${key}_fall_ps]]
        set energy($key) [dict get $figures ${key}_energy_fj]
    }
    set parts [dict create \
        sdff_over_dfxtp [expr {$slow(sdff) / $slow(dfxtp)}] \
        dsff_over_dfxtp [expr {$slow(dsff) / $slow(dfxtp)}] \
        dsff_over_sdff [expr {$slow(dsff) / $slow(sdff)}] \
        dsff_energy_over_sdff [expr {$energy(dsff) / $energy(sdff)}] \
        sdff_energy_over_dfxtp [expr {$energy(sdff) / $energy(dfxtp)}]]
    set wrong {}
    dict for {name value} $parts {
        set printed [dict get $figures $name]
        puts [format "    %s: printed %.5g, from its parts %.5g" $name $printed $value]
        if {abs($printed / $value - 1) > 2e-4} {lappend wrong $name}
    }
    set wrong
} -result {}

# Measure the input capacitance of gs_inv_1 as charge over swing
# A is driven by the same 50 ps ramps as CLK, up and then down, with Y free as in the bench.
set header [file join $scratch header.spice]
set handle [open $header w]
puts $handle ".lib $library tt\n.temp 25"
close $handle
set cells [file join $out spec flop_compare tt cells.spice]
set deck [join [list "gs_inv_1 input capacitance" ".include $header" ".include $cells" \
    "Vdd vdd 0 1.8" "Va a 0 pwl(0 0 975p 0 1025p 1.8 2975p 1.8 3025p 0)" "Xinv a y vdd 0 vdd 0 gs_inv_1" \
    ".control" "set num_threads=1" "tran 1p 4.5n" \
    "meas tran charge_up integ i(va) from=500p to=2500p" "meas tran charge_down integ i(va) from=2500p to=4500p" \
    ".endc" ".end"] "\n"]
puts "  ngspice input capacitance of gs_inv_1"
set charges [ngspice_measures inverter_input $deck {charge_up charge_down}]
set input_ff [expr {(-[dict get $charges charge_up] + [dict get $charges charge_down]) / 2 / 1.8 * 1e15}]
puts [format "    gs_inv_1 A: %.3f fF" $input_ff]

# Store a 1 and then a 0 in the test's own deck with a 50% clock of a given CLK-low
# The deck builds the clock from a pulse source and steps 1 ps at most, where the bench uses
# piecewise-linear sources and 5 ps. Q is read 5 ps before the rising ramps of the second and third
# edges start, and the result is whether Q was 1 before the second edge and 0 before the third.
proc clock_low_case {low} {
    global cases header cells
    set handle [open [file join $cases clock_low.spice]]
    set template [read $handle]
    close $handle
    set deck [string map [list @HEADER@ $header @CELLS@ $cells @LOW@ $low @WIDTH@ [expr {$low - 50}] \
        @PERIOD@ [expr {2 * $low}] @DSTART@ [expr {975 + 1.5 * $low}] @DEND@ [expr {1025 + 1.5 * $low}] \
        @BEFORE@ [expr {970 + 2 * $low}] @AFTER@ [expr {970 + 4 * $low}] @STOP@ [expr {975 + 4 * $low}]] $template]
    puts "  ngspice gs_dsff_1 at a 50% clock of $low ps CLK-low"
    set levels [ngspice_measures clock_low_$low $deck {before after}]
    puts [format "    Q %.3f V before the second edge, %.3f V before the third" \
        [dict get $levels before] [dict get $levels after]]
    return [list [expr {[dict get $levels before] > 0.9}] [expr {[dict get $levels after] < 0.9}]]
}

# Check the shortest CLK-low at tt in a second simulation
# At tt the precharge trial sets dsff_min_clock_low_ps, so the 0 after a 1 is stored at the figure.
# The bisection leaves its last failing trial at most 2 ps below the figure, and this deck has found
# the edge up to 1 ps below the bench's (the 0 lost at 415 ps and stored at 416 ps, where the bench
# failed at 416 ps and passed at 417 ps), so the 0 is expected lost 4 ps below the figure.
test flop-sim-clock-low-stored {at a 50% clock of dsff_min_clock_low_ps CLK-low the 0 after a 1 is stored} -body {
    clock_low_case [dict get $figures dsff_min_clock_low_ps]
} -result {1 1}

test flop-sim-clock-low-lost {at a 50% clock 4 ps shorter the 0 after a 1 is lost} -body {
    clock_low_case [expr {[dict get $figures dsff_min_clock_low_ps] - 4}]
} -result {1 0}

# Read the kit's tables at the bench's slew and load
# The Liberty states its slews from 20 to 80%, so the 50 ps linear ramp is 30 ps, in ns. Loads are in pF.
set tables [dfxtp_tables $liberty]
set slew_ns [expr {50 * 0.6 / 1000.0}]
set load_pf [expr {(2 + $input_ff) / 1000.0}]
puts [format "    Liberty at %.3f ns slew and %.5f pF" $slew_ns $load_pf]

test flop-liberty-rise {dfxtp_1 CLK-to-Q rise is within 10% of the kit's Liberty} -body {
    set kit [expr {[interpolate [dict get $tables rise] $slew_ns $load_pf] * 1000}]
    set simulated [dict get $figures dfxtp_rise_ps]
    puts [format "    rise: simulated %.1f ps, Liberty %.1f ps, %+.1f%%" $simulated $kit [expr {($simulated / $kit - 1) * 100}]]
    expr {abs($simulated / $kit - 1) <= 0.10}
} -result 1

test flop-liberty-fall {dfxtp_1 CLK-to-Q fall is within 10% of the kit's Liberty} -body {
    set kit [expr {[interpolate [dict get $tables fall] $slew_ns $load_pf] * 1000}]
    set simulated [dict get $figures dfxtp_fall_ps]
    puts [format "    fall: simulated %.1f ps, Liberty %.1f ps, %+.1f%%" $simulated $kit [expr {($simulated / $kit - 1) * 100}]]
    expr {abs($simulated / $kit - 1) <= 0.10}
} -result 1

# Read the CLK pin of dfxtp_1 at the bench's slew
# The bench reads the CLK charge while CLK rises and is high, which the rise capacitance describes.
# The kit's rise and fall capacitances differ by 10% and the bench reads 9% above the rise value,
# so the pin is held to 12%, which the fall value and a factor of 2 fail.
set clock [dfxtp_clock $liberty]
set rise_ff [expr {[dict get $clock rise_capacitance] * 1000}]
set fall_ff [expr {[dict get $clock fall_capacitance] * 1000}]

test flop-liberty-pin {dfxtp_1 CLK pin capacitance is within 12% of the kit's rise capacitance} -body {
    near "CLK pin, fF" [dict get $figures dfxtp_clock_pin_ff] $rise_ff 0.12
} -result 1

test flop-liberty-pin-swapped {the CLK pin against the kit's fall capacitance is outside 12%} -body {
    near "CLK pin against the fall capacitance, fF" [dict get $figures dfxtp_clock_pin_ff] $fall_ff 0.12
} -result 0

test flop-liberty-pin-double {twice and half the CLK pin are outside 12% of the kit's rise capacitance} -body {
    set pin [dict get $figures dfxtp_clock_pin_ff]
    list [near "twice the CLK pin, fF" [expr {2 * $pin}] $rise_ff 0.12] [near "half the CLK pin, fF" [expr {$pin / 2}] $rise_ff 0.12]
} -result {0 0}

# Add the pin's C*V^2 to the kit's energy of CLK
# internal_power of CLK is the energy in pJ that the cell draws from VPWR at one CLK edge, D held.
# The energy that charges the pin comes from the clock driver and is left out, as the tools add it
# from the pin capacitance, so one rise capacitance times VDD^2 is added for the bench's cycle.
set internal_fj [expr {([curve_at [dict get $clock rise_power] $slew_ns] + [curve_at [dict get $clock fall_power] $slew_ns]) * 1000}]
set pin_fj [expr {$rise_ff * 1.8 * 1.8}]
puts [format "    Liberty CLK at %.3f ns: internal %.2f fJ a cycle, pin %.2f fJ" $slew_ns $internal_fj $pin_fj]

test flop-liberty-energy {dfxtp_1 energy a cycle with D at 0 is within 10% of the kit's internal power and pin} -body {
    near "energy a cycle, fJ" [dict get $figures dfxtp_energy_fj] [expr {$internal_fj + $pin_fj}] 0.10
} -result 1

test flop-liberty-energy-no-pin {the energy against the kit's internal power alone is outside 10%} -body {
    near "energy against internal power alone, fJ" [dict get $figures dfxtp_energy_fj] $internal_fj 0.10
} -result 0

test flop-liberty-energy-double {twice and half the energy are outside 10% of the kit's} -body {
    set cycle [dict get $figures dfxtp_energy_fj]
    list [near "twice the energy, fJ" [expr {2 * $cycle}] [expr {$internal_fj + $pin_fj}] 0.10] \
        [near "half the energy, fJ" [expr {$cycle / 2}] [expr {$internal_fj + $pin_fj}] 0.10]
} -result {0 0}

# Wait for the landed copy
if {$landed_problem eq ""} {
    if {[catch {sim_figures $landed} landed_figures]} {
        set landed_problem $landed_figures
        set landed_figures [dict create]
    }
} else {
    set landed_figures [dict create]
}

test flop-compare-landed {the landed schematics put back give each compared figure past its row} -body {
    if {$landed_problem ne ""} {puts "    $landed_problem"}
    set passed {}
    foreach {figure row} {
        sdff_over_dfxtp sdff_clk_to_q_vs_dfxtp
        dsff_over_dfxtp dsff_clk_to_q_vs_dfxtp
        dsff_energy_over_sdff dsff_clock_energy_vs_sdff
        dsff_min_clock_low_ps dsff_clock_low_tt
    } {
        set limit [bench::limit $root $row max]
        if {![dict exists $landed_figures $figure]} {
            puts "    $figure: not printed"
            lappend passed $figure
            continue
        }
        set value [dict get $landed_figures $figure]
        puts "    $figure: $value, $row at most $limit"
        if {$value <= $limit} {lappend passed $figure}
    }
    set passed
} -result {}

# Wait for the weak-precharge copy
if {$weak_problem eq ""} {
    if {[catch {sim_figures $weak} weak_figures]} {
        set weak_problem $weak_figures
        set weak_figures [dict create]
    }
} else {
    set weak_figures [dict create]
}

test flop-compare-weak-precharge {a drawn copy with a weak precharge needs more CLK-low than the row allows} -body {
    if {$weak_problem ne ""} {puts "    $weak_problem"}
    set limit [bench::limit $root dsff_clock_low_tt max]
    set value [dict get $weak_figures dsff_min_clock_low_ps]
    puts "    dsff_min_clock_low_ps: $value, dsff_clock_low_tt at most $limit"
    expr {$value > $limit}
} -result 1

file delete -force $scratch
cleanupTests
