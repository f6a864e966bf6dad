# SET bench against second simulations

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches waveform.tcl]
source [file join $root benches set.tcl]
source [file join $root tests cases bench.tcl]
set cases [file join $root tests cases set]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
set config [file join $root signoff gatedsampling.toml]
set scratch [file join $root build tests set_[pid]]
set extracted [file join $scratch extracted]
file mkdir $scratch

# Start ngspice as the kit intends
file copy -force [file join $pdk_root sky130A libs.tech combined spinit] [file join $scratch .spiceinit]
set env(SPICE_USERINIT_DIR) $scratch

# Fill a deck template and run it
proc run_case {template name substitutions} {
    global cases scratch
    set handle [open [file join $cases $template]]
    set deck [string map $substitutions [read $handle]]
    close $handle
    set path [file join $scratch $name.spice]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    set here [pwd]
    cd $scratch
    catch {exec ngspice -b $path 2>@1} output
    cd $here
    return $output
}

# Read a value that a deck printed
proc printed {output name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
        error "the deck printed no $name:\n$output"
    }
    return $value
}

# Charge of the source
foreach {polarity sign} {nfet -1 pfet 1} {
    set output($polarity) [run_case charge.spice charge_$polarity [list @STRIKE@ [errormap::strike D $polarity]]]
}

test set-charge-nfet {the source removes q from a node at an nfet drain, within 1%} -body {
    set charge [printed $output(nfet) charge]
    puts "    integral of i(vhold): [format %.4g $charge] C for q = 60 fC"
    expr {abs($charge + 60e-15) < 0.6e-15}
} -result 1

test set-charge-pfet {the source adds q at a pfet drain, within 1%} -body {
    set charge [printed $output(pfet) charge]
    expr {abs($charge - 60e-15) < 0.6e-15}
} -result 1

test set-charge-peak {the current peaks at t0 + tau/2, 125 ps} -body {
    regexp -line {^dip\s*=\s*\S+\s+at=\s*(\S+)} $output(nfet) -> time
    puts "    peak at [format %.1f [expr {$time * 1e12}]] ps"
    expr {abs($time - 125e-12) < 2e-12}
} -result 1

# Extract the cells once
puts "  signoff extract gs_dsff_1 gs_inv_1"
bench::signoff $root extract $config gs_dsff_1 gs_inv_1 --out [file join $scratch extract] --to $extracted
foreach cell {gs_dsff_1 gs_inv_1} {
    if {![file exists [file join $extracted $cell.spice]]} {error "signoff extract wrote no $cell.spice"}
}
set header [file join $scratch header_tt.spice]
set handle [open $header w]
puts $handle ".lib \"$library\" tt\n.temp 25\n.param vdd=1.8\n.param tau_max_ps=200"
close $handle

# Run one point of each polarity through the bench's worker
set points {one {1 60 0 nfet} zero {0 100 0 pfet}}
set engine [dict create]
foreach {name point} $points {
    lassign $point stored q_fc t0_ps polarity
    set folder [file join $scratch worker_$name]
    file mkdir $folder
    set task [file join $folder task.txt]
    set handle [open $task w]
    puts $handle [dict create kind grid cell gs_dsff_1 corner tt node D polarity $polarity header $header \
        netlists [list [file join $extracted gs_dsff_1.spice] [file join $extracted gs_inv_1.spice]] \
        folder $folder vdd 1.8 label worker_$name points [list [list $stored $q_fc $t0_ps]]]
    close $handle
    puts "  worker point $name: stored $stored, $q_fc fC at $t0_ps ps"
    if {[catch {exec tclsh [file join $root study worker.tcl] $task 2>@1} message]} {
        puts "    worker failed: $message"
        continue
    }
    dict set engine $name [lindex [errormap::read_csv [file join $folder rows.csv]] 0]
}

# Run the same points in a deck of their own
# strike_ps counts from the measured edge at 2.5 ns.
proc separate_point {name stored q_fc {strike_ps 0}} {
    global scratch header extracted
    set first [expr {$stored ? "1.8" : "0"}]
    set second [expr {$stored ? "0" : "1.8"}]
    set from [expr {$stored ? "d" : "0"}]
    set to [expr {$stored ? "0" : "d"}]
    set output [run_case point.spice separate_$name [list @HEADER@ $header @DSFF@ [file join $extracted gs_dsff_1.spice] \
        @INVERTER@ [file join $extracted gs_inv_1.spice] @A_FIRST@ $first @A_STORED@ $second \
        @FROM@ $from @TO@ $to @CHARGE@ ${q_fc}f @STRIKE_TIME@ [expr {2500 + $strike_ps}]p \
        @ENTER@ [expr {$stored ? "fall" : "rise"}] @LEAVE@ [expr {$stored ? "rise" : "fall"}]]]
    return [dict create width [printed $output point_width] q [printed $output point_q]]
}

foreach {name point} $points {
    lassign $point stored q_fc
    puts "  separate deck $name"
    set separate($name) [separate_point $name $stored $q_fc]
}

test set-point-width-1to0 {the bench's pulse at D matches the separate deck within 2 ps} -body {
    set bench [dict get $engine one pulse_ps]
    puts "    1-to-0 pulse: bench $bench ps, separate deck [format %.1f [dict get $separate(one) width]] ps"
    expr {abs($bench - [dict get $separate(one) width]) < 2}
} -result 1

test set-point-width-0to1 {the same for a 0-to-1 pulse} -body {
    set bench [dict get $engine zero pulse_ps]
    puts "    0-to-1 pulse: bench $bench ps, separate deck [format %.1f [dict get $separate(zero) width]] ps"
    expr {abs($bench - [dict get $separate(zero) width]) < 2}
} -result 1

test set-point-error-1to0 {the bench's Q and outcome of a 1-to-0 point match the separate deck} -body {
    set q [dict get $separate(one) q]
    puts "    Q before the next edge: bench [dict get $engine one q_v] V, separate deck [format %.4f $q] V"
    list [expr {abs([dict get $engine one q_v] - $q) < 0.05}] [dict get $engine one error] [expr {$q < 1.62}]
} -result {1 0 0}

test set-point-error-0to1 {the same for a 0-to-1 point, which is stored} -body {
    set q [dict get $separate(zero) q]
    puts "    Q before the next edge: bench [dict get $engine zero q_v] V, separate deck [format %.4f $q] V"
    list [expr {abs([dict get $engine zero q_v] - $q) < 0.05}] [dict get $engine zero error] [expr {$q > 0.18}]
} -result {1 1 1}

# Strike the filter edge of the bench in a deck of its own
# These are the charges of filter_edge_ps from signoff sim of dsff_set at tt at 8e85bc8, both
# struck 25.7 ps after the edge, so that the pulse at D starts at the worst start of the search,
# 26.5 ps after it.
set filter_edge {kept 3629.864 lost 3639.706 t0_ps 25.7}
foreach {name factor} {kept 1.0 lost 1.0 below 0.98 above 1.02} {
    set charge [dict get $filter_edge [expr {$name in {kept below} ? "kept" : "lost"}]]
    set charge [format %.3f [expr {$factor * $charge}]]
    puts "  separate deck filter edge $name: $charge fC at [dict get $filter_edge t0_ps] ps"
    set filter($name) [separate_point filter_$name 1 $charge [dict get $filter_edge t0_ps]]
}

test set-filter-edge-separate {a separate deck stores the 1 with the kept charge of the filter edge and loses it with the lost charge} -body {
    puts "    Q: [format %.4f [dict get $filter(kept) q]] V with the kept charge, [format %.4f [dict get $filter(lost) q]] V with the lost charge"
    list [expr {[dict get $filter(kept) q] > 1.62}] [expr {[dict get $filter(lost) q] < 1.62}]
} -result {1 1}

test set-filter-edge-separate-bracket {it stores the 1 with 2% less than the kept charge and loses it with 2% more than the lost charge} -body {
    puts "    Q: [format %.4f [dict get $filter(below) q]] V with 2% less, [format %.4f [dict get $filter(above) q]] V with 2% more"
    puts "    widths: [format %.1f [dict get $filter(below) width]] ps and [format %.1f [dict get $filter(above) width]] ps"
    list [expr {[dict get $filter(below) q] > 1.62}] [expr {[dict get $filter(above) q] < 1.62}]
} -result {1 1}

# Run one task file in a worker and give its output
proc worker_run {name fields} {
    global root scratch header
    set folder [file join $scratch $name]
    file mkdir $folder
    set task [file join $folder task.txt]
    set handle [open $task w]
    puts $handle [dict merge [dict create cell gs_dsff_1 corner tt node D polarity nfet header $header vdd 1.8 \
        folder $folder label $name] $fields]
    close $handle
    puts "  worker task $name"
    return [exec tclsh [file join $root study worker.tcl] $task 2>@1]
}

test set-check-no-store {a flip-flop that does not store 1, 0, 1 with no strike fails the check} -body {
    set copy [bench::planted $root [file join $scratch q_tied_high] [file join $root tests faults dsff_q_tied_high.patch]]
    worker_run check_q_high [dict create kind check netlists [list [file join $copy cells gs_dsff_1 gs_dsff_1.spice] \
        [file join $copy cells gs_inv_1 gs_inv_1.spice]]]
} -returnCodes error -match glob -result {*did not store 1, 0, 1*}

test set-point-no-driver {a point that ngspice cannot simulate fails the job} -body {
    worker_run no_driver [dict create kind grid netlists [list [file join $extracted gs_dsff_1.spice]] \
        points {{1 40 0}}]
} -returnCodes error -match glob -result {*no_driver failed: ngspice*}

# Build a planted copy and extract its cells
proc planted_cells {patch} {
    global root scratch planted
    if {[info exists planted($patch)]} {return $planted($patch)}
    set name [file rootname $patch]
    set copy [bench::planted $root [file join $scratch $name] [file join $root tests faults $patch]]
    puts "  make cells in the copy"
    if {[catch {exec make -C $copy -j4 cells 2>@1} output]} {error "make cells failed in the copy of $patch:\n$output"}
    set folder [file join $scratch ${name}_extracted]
    puts "  signoff extract gs_dsff_1 gs_inv_1 from the copy"
    bench::signoff $copy extract [file join $copy signoff gatedsampling.toml] gs_dsff_1 gs_inv_1 \
        --out [file join $scratch ${name}_extract] --to $folder
    set planted($patch) [list [file join $folder gs_dsff_1.spice] [file join $folder gs_inv_1.spice]]
    return $planted($patch)
}

# Write the header of a corner
# The kit's ss section takes nominal resistors and capacitors where signoff's takes high ones, and the
# extracted cells use neither model.
proc corner_header {corner} {
    global scratch library header
    if {$corner eq "tt"} {return $header}
    set path [file join $scratch header_$corner.spice]
    set handle [open $path w]
    puts $handle ".lib \"$library\" ss\n.temp 100\n.param vdd=1.6\n.param tau_max_ps=200"
    close $handle
    return $path
}

# Run some of the bench's tasks on a planted copy at tt
proc planted_map {patch tasks {corner tt}} {
    set name [file rootname $patch]
    if {$corner ne "tt"} {append name _$corner}
    task_map $name [planted_cells $patch] $tasks $corner
}

# Run some of the bench's tasks on the given cells
# Each task is a dict of the fields that differ from the check, and the check runs first.
proc task_map {name netlists tasks corner} {
    global scratch
    set vdd [dict get {tt 1.8 ss 1.6} $corner]
    set common [dict create cell gs_dsff_1 corner $corner header [corner_header $corner] netlists $netlists \
        vdd $vdd node D polarity nfet]
    set say [list apply {{line} {puts "    $line"}}]

    set check [file join $scratch $name check task.txt]
    file mkdir [file dirname $check]
    set handle [open $check w]
    puts $handle [dict merge $common [dict create kind check folder [file dirname $check] label "$name check"]]
    close $handle
    if {[errormap::pool [list $check] 1 $say] ne ""} {error "the check of $name failed"}
    set handle [open [file join [file dirname $check] result.txt]]
    set windows [read $handle]
    close $handle

    set files {}
    foreach {label fields} $tasks {
        set folder [file join $scratch $name $label]
        file mkdir $folder
        set path [file join $folder task.txt]
        set handle [open $path w]
        puts $handle [dict merge $common [dict create window1_ps [dict get $windows window1_ps]] $fields \
            [dict create folder $folder label "$name $label"]]
        close $handle
        lappend files $path
    }
    set failed [errormap::pool $files [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc] $say]
    if {$failed ne ""} {error "tasks of $name failed: $failed"}

    set rows {}
    set runs 0
    foreach path $files {
        lappend rows {*}[errormap::read_csv [file join [file dirname $path] rows.csv]]
        set handle [open [file join [file dirname $path] result.txt]]
        incr runs [dict get [read $handle] runs]
        close $handle
    }
    puts "    $name: [expr {$runs + 1}] ngspice runs"
    return [list $windows $rows]
}

# Give the grid points of stored 1s near the edge as a task
# Only the strike times from -reach to reach ps of the bench's grid are taken.
proc grid_task {reach} {
    set points {}
    foreach q_fc {20 40 60 80 100} {
        for {set k 0} {$k < 16} {incr k} {
            set t0_ps [expr {-875 + 125 * $k}]
            if {abs($t0_ps) <= $reach} {lappend points [list 1 $q_fc $t0_ps]}
        }
    }
    return [list grid [dict create kind grid points $points]]
}

# Check that the grid points left out could not have counted
# A pulse from a strike at the first time left out before the edge ends before it if its delay and
# width add up to less than that time, and one from the first time left out after the edge starts
# after the S1 window has closed.
proc left_out {result reach widest_ps} {
    lassign $result windows rows
    set first [expr {$reach + 125}]
    set delay 0
    foreach row $rows {
        if {[dict get $row start_ps] ne ""} {set delay [expr {max($delay, [dict get $row start_ps] - [dict get $row t0_ps])}]}
    }
    puts "    longest delay from strike to pulse [format %.1f $delay] ps, widest counted pulse $widest_ps ps, S1 window [dict get $windows window1_ps] ps"
    return [expr {$delay + $widest_ps < $first && [dict get $windows window1_ps] < $first}]
}

# Count a planted map
proc planted_counts {result} {
    lassign $result windows rows
    set separation [dict get $windows separation_ps]
    puts "    separation [dict get $windows separation_ps] ps, window 1 [dict get $windows window1_ps] ps, [llength $rows] points"
    return [errormap::counts $rows $separation 200 [dict get $windows window1_ps]]
}

# A pulse of 40 fC struck at the edge hides D from S1 at tt, so with S2 cut off it loses the 1.
test set-planted-s2-cut {with S2 cut off, a pulse narrower than the separation that hides D from S1 loses the 1} -body {
    set counts [planted_counts [planted_map dsff_s2_cut.patch [list grid [dict create kind grid points {{1 40 0}}]]]]
    puts "    $counts"
    list [expr {[dict get $counts errors_1to0_narrow] > [bench::limit $root dsff_no_1to0_within_separation max]}] \
        [expr {[dict get $counts errors_1to0_tau_max] > [bench::limit $root dsff_no_1to0_within_tau_max max]}]
} -result {1 1}

# The copy's separation is about 100 ps, so only strikes 125 ps either side of the edge can give a
# narrow case, and the test checks that the others could not.
test set-planted-short-chain-cases {with ID2 shortened, the grid holds fewer narrow cases than the row asks} -body {
    set result [planted_map dsff_short_chain.patch [grid_task 125]]
    set counts [planted_counts $result]
    puts "    $counts"
    list [expr {[dict get $counts cases_narrow] < [bench::limit $root dsff_set_cases min]}] \
        [left_out $result 125 [dict get [lindex $result 0] separation_ps]]
} -result {1 1}

test set-planted-long-window {with a longer S1 window, no pulse under tau_max_ps hides D from S1 at tt} -body {
    set tasks [list {*}[grid_task 250] tau [dict create kind aimed target_ps 196 early_ps 120 widest_ps 190 step_ps 10 filter 0]]
    set result [planted_map dsff_long_s1_window.patch $tasks]
    set counts [planted_counts $result]
    puts "    $counts"
    list [expr {[dict get $counts cases_hidden] < [bench::limit $root dsff_set_hidden min]}] [left_out $result 250 200]
} -result {1 1}

test set-planted-short-chain {with ID2 at a separation of about 100 ps, a 1 is lost under a pulse narrower than tau_max_ps at tt} -body {
    set counts [planted_counts [planted_map dsff_short_chain.patch \
        [list tau [dict create kind aimed target_ps 196 step_ps 10 filter 0]]]]
    puts "    $counts"
    expr {[dict get $counts errors_1to0_tau_max] > 0}
} -result 1

test set-planted-mild-chain {a separation of about 175 ps loses a 1 under a pulse narrower than tau_max_ps at tt} -body {
    set counts [planted_counts [planted_map dsff_short_chain_mild.patch \
        [list tau [dict create kind aimed target_ps 196 step_ps 10 filter 0]]]]
    puts "    $counts"
    expr {[dict get $counts errors_1to0_tau_max] > 0}
} -result 1

# Strike the 100 fC row of the grid on a copy whose separation lies under the sweep's widest pulse
# Only the sweep's margin can catch this copy, since its separation still passes its own row.
test set-planted-chain-under-sweep {a separation above tau_max_ps but under the widest pulse at 100 fC fails only the sweep's margin} -body {
    set points [lmap t0_ps $setbench::times {list 1 100 $t0_ps}]
    set tasks [list early [dict create kind grid points [lrange $points 0 7]] \
        late [dict create kind grid points [lrange $points 8 end]]]
    lassign [planted_map dsff_chain_under_sweep.patch $tasks] windows rows
    set figures [lindex [setbench::sweep_figures $rows 100 $windows] 0]
    puts "    $figures"
    list [expr {[dict get $figures separation_ps] >= [bench::limit $root dsff_separation min]}] \
        [expr {[dict get $figures separation_margin_ps] < [bench::limit $root dsff_separation_covers_sweep min]}]
} -result {1 1}

# Read the hidden points of the sign-off run
# Each corner's points are struck as grid points, in two tasks so that each worker loads the models
# once.
proc hidden_tasks {corner} {
    global cases
    set handle [open [file join $cases hidden_points.txt]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set points {}
    foreach line $lines {
        if {[string match "#*" $line]} continue
        lassign $line point_corner kind q_fc t0_ps pulse_ps start_ps
        if {$point_corner ne $corner} continue
        lappend points [list 1 $q_fc $t0_ps]
    }
    if {$points eq ""} {error "the fixture holds no hidden point at $corner"}
    set half [expr {([llength $points] + 1) / 2}]
    set tasks [list first [dict create kind grid points [lrange $points 0 [expr {$half - 1}]]]]
    if {[llength $points] > 1} {lappend tasks second [dict create kind grid points [lrange $points $half end]]}
    return $tasks
}

# Give each point's pulse, hidden flag and error
proc hidden_outcomes {result} {
    lmap row [lindex $result 1] {
        list [dict get $row pulse_ps] [dict get $row hidden] [dict get $row error]
    }
}

# Check the hidden points of both corners on the cell and on two copies without S2
# On the cell each point must still hide D from S1 and keep the 1, so that the fixture is the
# cell's. The S2-cut copy drops S2's drains and wire from X, which makes X lighter, while the
# S2-open copy leaves X's load as it is and only stops S2 from reaching VGND.
foreach corner {tt ss} {
    test set-hidden-stored-$corner "every hidden point of the sign-off run at $corner hides D from S1 and keeps the 1" -body {
        set outcomes [hidden_outcomes [task_map hidden_$corner \
            [list [file join $extracted gs_dsff_1.spice] [file join $extracted gs_inv_1.spice]] [hidden_tasks $corner] $corner]]
        puts "    width, hidden, error: $outcomes"
        lsort -unique [lmap outcome $outcomes {lrange $outcome 1 2}]
    } -result {{1 0}}

    foreach {copy patch} {cut dsff_s2_cut.patch open dsff_s2_open.patch} {
        test set-hidden-s2-$copy-$corner "on the S2-$copy copy, every hidden point at $corner still hides D from S1 and loses the 1" -body {
            set ::hidden($copy,$corner) [hidden_outcomes [planted_map $patch [hidden_tasks $corner] $corner]]
            puts "    width, hidden, error: $::hidden($copy,$corner)"
            lsort -unique [lmap outcome $::hidden($copy,$corner) {lrange $outcome 1 2}]
        } -result {{1 1}}

        test set-hidden-s2-$copy-lost-$corner "on the S2-$copy copy, every hidden point at $corner loses the 1" -body {
            lsort -unique [lmap outcome $::hidden($copy,$corner) {lindex $outcome 2}]
        } -result 1
    }
}

file delete -force $scratch
cleanupTests
