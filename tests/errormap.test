# SET error-map measurements and searches

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches waveform.tcl]
source [file join $here .. study errormap.tcl]
source [file join $here .. benches set.tcl]
set scratch [file join $here .. build tests errormap_[pid]]
file mkdir $scratch

# Build a waveform from rows of times in ps and levels
proc wave {names rows} {
    set scaled {}
    foreach row $rows {lappend scaled [lreplace $row 0 0 [expr {[lindex $row 0] * 1e-12}]]}
    return [dict create names [list time {*}$names] rows $scaled]
}

# Make a row of a map
proc row {args} {
    set row [dict create cell gs_dsff_1 corner tt node D polarity nfet stored 1 q_fc 40 t0_ps 0 \
        pulse_ps 150.0 error 0 start_ps 10.0 ended 1 hidden 0 q_v 1.8 kind grid]
    return [dict merge $row $args]
}

# Write a map file
proc map_file {name lines} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Pulses
test errormap-pulse-below {a pulse below a level is found with interpolated ends} -body {
    set found [errormap::pulse {0 10 20 30 40} {0 -2 -2 0 0} -1 below 0]
    format "%.1f %.1f %d" {*}$found
} -result {5.0 25.0 1}

test errormap-pulse-above {a pulse above a level is found} -body {
    set found [errormap::pulse {0 10 20 30 40} {0 2 2 0 0} 1 above 0]
    format "%.1f %.1f %d" {*}$found
} -result {5.0 25.0 1}

test errormap-pulse-sense {a search for the other sense finds nothing} -body {
    errormap::pulse {0 10 20 30 40} {0 2 2 0 0} -1 below 0
} -result {}

test errormap-pulse-inside {a signal already past the level at the start makes no pulse} -body {
    errormap::pulse {0 10 20 30 40} {-2 -2 0 0 0} -1 below 0
} -result {}

test errormap-pulse-before {a pulse that ends before the strike is not taken} -body {
    format "%.1f %.1f %d" {*}[errormap::pulse {0 10 20 30 40 50 60} {0 -2 0 0 -2 -2 0} -1 below 22]
} -result {35.0 55.0 1}

test errormap-pulse-open {a pulse that has not ended is marked} -body {
    lindex [errormap::pulse {0 10 20 30} {0 -2 -2 -2} -1 below 0] 2
} -result 0

test errormap-pulse-garbled {a garbled sample fails} -body {
    errormap::pulse {0 10 20} {0 x 0} -1 below 0
} -returnCodes error -match glob -result {*garbled*}

test errormap-pulse-short {one sample is not a waveform} -body {
    errormap::pulse {0} {0} -1 below 0
} -returnCodes error -match glob -result {*two or more*}

# Strike source
test errormap-strike-nfet {a strike at an nfet drain draws current out of the node} -body {
    lrange [errormap::strike D nfet] 0 2
} -result {Bstrike d 0}

test errormap-strike-pfet {a strike at a pfet drain drives current into the node} -body {
    lrange [errormap::strike x pfet] 0 2
} -result {Bstrike 0 xdut.x}

test errormap-strike-garbled {an unknown polarity fails} -body {
    errormap::strike D both
} -returnCodes error -match glob -result {*nfet or pfet*}

test errormap-deck-title {the deck starts with its title line} -body {
    set deck [errormap::deck gs_dsff_1 header.spice {cells.spice} D nfet]
    list [string match "SET error-map points*" [lindex [split $deck \n] 0]] [regexp {Xdut clk d q vdd 0 vdd 0 gs_dsff_1} $deck]
} -result {1 1}

test errormap-deck-nokit {a cell without a set-up fails} -body {
    errormap::deck nokit_dff header.spice {cells.spice} D nfet
} -returnCodes error -match glob -result {*no error-map set-up*}

# ngspice output
test errormap-failure-timestep {a step that fails voids the run} -body {
    errormap::failure "doAnalyses: TRAN:  Timestep too small; time = 2.5e-09"
} -result 1

test errormap-failure-error {an error line voids the run} -body {
    errormap::failure "Error: no such vector v(xdut.y)"
} -result 1

test errormap-failure-plain {an ordinary line does not} -body {
    errormap::failure "Doing analysis at TEMP = 25.000000"
} -result 0

# Points measured from waveforms
# D is struck from 2400 ps and falls below half swing from 2410 to 2610 ps. CLKB falls at 2740 ps.
set names {v(clk) v(d) v(q) v(xdut.x) v(xdut.clkb) v(xdut.clkd) v(xdut.clkbd)}
set reference [wave $names {
    {0 0 1.8 0 1.8 1.8 0 1.8} {2500 1.8 1.8 0 1.8 1.8 0 1.8} {2740 1.8 1.8 0 1.8 1.8 1.8 1.8}
    {2760 1.8 1.8 0 1.8 1.8 1.8 1.8} {4500 0 1.8 1.8 0 1.8 0 1.8}
}]

proc struck {x_at_close q_end} {
    global names
    return [wave $names [list \
        {0 0 1.8 0 1.8 1.8 0 1.8} {2400 0 1.8 0 1.8 1.8 0 1.8} {2410 0 0.9 0 1.8 1.8 0 1.8} \
        {2420 0 0 0 1.8 1.8 0 1.8} {2500 1.8 0 0 1.8 1.8 0 1.8} {2600 1.8 0 0 1.8 1.8 0 1.8} \
        {2610 1.8 0.9 0 1.8 1.8 0 1.8} {2620 1.8 1.8 0 1.8 1.8 0 1.8} \
        [list 2730 1.8 1.8 0 $x_at_close 1.8 0 1.8] [list 2750 1.8 1.8 0 $x_at_close 0 0 1.8] \
        [list 2900 1.8 1.8 $q_end 0 1.8 0 1.8] [list 4500 0 1.8 $q_end 0 1.8 0 1.8]]]
}

test errormap-measure-pulse {the pulse at D is measured against the run with no strike} -body {
    set point [errormap::measure [struck 1.8 1.8] $reference gs_dsff_1 D nfet 1 -100 1.8]
    list [dict get $point pulse_ps] [dict get $point start_ps]
} -result {200.0 -90.0}

test errormap-measure-hidden {X above half swing as CLKB falls is a hidden point} -body {
    dict get [errormap::measure [struck 0.95 1.8] $reference gs_dsff_1 D nfet 1 -100 1.8] hidden
} -result 1

test errormap-measure-seen {X below half swing as CLKB falls is not} -body {
    dict get [errormap::measure [struck 0.85 1.8] $reference gs_dsff_1 D nfet 1 -100 1.8] hidden
} -result 0

test errormap-measure-no-close {a CLKB that never falls is not a hidden point} -body {
    dict get [errormap::measure $reference $reference gs_dsff_1 D nfet 1 -100 1.8] hidden
} -result 0

test errormap-measure-q-low {Q just under 90% of VDD at the read loses a stored 1} -body {
    dict get [errormap::measure [struck 1.8 1.61] $reference gs_dsff_1 D nfet 1 -100 1.8] error
} -result 1

test errormap-measure-q-high {Q just over 90% of VDD keeps it} -body {
    dict get [errormap::measure [struck 1.8 1.63] $reference gs_dsff_1 D nfet 1 -100 1.8] error
} -result 0

test errormap-measure-q-zero {Q just over 10% of VDD loses a stored 0} -body {
    dict get [errormap::measure [struck 1.8 0.19] $reference gs_dsff_1 D pfet 0 -100 1.8] error
} -result 1

test errormap-measure-late-strike {a strike after the pulse finds no pulse} -body {
    dict get [errormap::measure [struck 1.8 1.8] $reference gs_dsff_1 D nfet 1 200 1.8] pulse_ps
} -result 0.0

# Counts
test errormap-count-narrow-under {an error 1 ps under the separation counts} -body {
    dict get [errormap::counts [list [row pulse_ps 232.0 error 1]] 233 200 239] errors_1to0_narrow
} -result 1

test errormap-count-narrow-over {an error 1 ps over the separation does not} -body {
    dict get [errormap::counts [list [row pulse_ps 234.0 error 1]] 233 200 239] errors_1to0_narrow
} -result 0

test errormap-count-tau-under {an error 1 ps under tau_max_ps counts} -body {
    dict get [errormap::counts [list [row pulse_ps 199.0 error 1 kind search]] 233 200 239] errors_1to0_tau_max
} -result 1

test errormap-count-tau-over {an error 1 ps over tau_max_ps does not} -body {
    dict get [errormap::counts [list [row pulse_ps 201.0 error 1]] 233 200 239] errors_1to0_tau_max
} -result 0

test errormap-count-window-inside {a pulse starting 1 ps before the S1 window closes is a case} -body {
    dict get [errormap::counts [list [row start_ps 238.0]] 233 200 239] cases_narrow
} -result 1

test errormap-count-window-after {a pulse starting 1 ps after it is not} -body {
    dict get [errormap::counts [list [row start_ps 240.0]] 233 200 239] cases_narrow
} -result 0

test errormap-count-window-before {a pulse ending 1 ps before the edge is not} -body {
    dict get [errormap::counts [list [row start_ps -151.0]] 233 200 239] cases_narrow
} -result 0

test errormap-count-window-edge {a pulse ending 1 ps after the edge is} -body {
    dict get [errormap::counts [list [row start_ps -149.0]] 233 200 239] cases_narrow
} -result 1

test errormap-count-aimed-under {an aimed pulse 1 ps under the separation is a case} -body {
    dict get [errormap::counts [list [row pulse_ps 232.0 kind aimed]] 233 200 239] cases_narrow
} -result 1

test errormap-count-aimed-over {an aimed pulse 1 ps over it is not} -body {
    dict get [errormap::counts [list [row pulse_ps 234.0 kind aimed]] 233 200 239] cases_narrow
} -result 0

test errormap-count-cases-search {a search step is not a case} -body {
    dict get [errormap::counts [list [row pulse_ps 150.0 kind search]] 233 200 239] cases_narrow
} -result 0

test errormap-count-hidden-kinds {hidden grid and aimed points count, search steps do not} -body {
    set rows [list [row hidden 1] [row hidden 1 kind aimed] [row hidden 1 kind search] [row hidden 1 pulse_ps 0.0 start_ps ""]]
    dict get [errormap::counts $rows 233 200 239] cases_hidden
} -result 2

test errormap-count-0to1 {0-to-1 errors count on the grid only} -body {
    set rows [list [row stored 0 polarity pfet error 1] [row stored 0 polarity pfet error 1 kind search] [row stored 0 polarity pfet]]
    dict get [errormap::counts $rows 233 200 239] errors_0to1
} -result 1

test errormap-count-order {the counts do not depend on the order of the rows} -body {
    set rows [list [row pulse_ps 150.0 error 1] [row pulse_ps 250.0 error 1 hidden 1] [row pulse_ps 190.0 hidden 1]]
    expr {[errormap::counts $rows 233 200 239] eq [errormap::counts [lreverse $rows] 233 200 239]}
} -result 1

test errormap-count-inner {points at inner nodes are left out of the D counts} -body {
    dict get [errormap::counts [list [row node x error 1]] 233 200 239] errors_1to0_narrow
} -result 0

# Map files
set header [join $errormap::columns ,]
set good "gs_dsff_1,tt,D,nfet,1,40,0,154.1,0,29.9,1,1,1.8000,grid"

test errormap-csv-read {a map is read back} -body {
    set rows [errormap::read_csv [map_file good.csv [list $header $good]]]
    list [llength $rows] [dict get [lindex $rows 0] pulse_ps]
} -result {1 154.1}

test errormap-csv-round {rows written are read back the same} -body {
    set rows [errormap::read_csv [map_file good.csv [list $header $good]]]
    set again [errormap::read_csv [map_file again.csv [list $header {*}[errormap::csv $rows tt]]]]
    expr {$rows eq $again}
} -result 1

test errormap-csv-missing {a missing map fails} -body {
    errormap::read_csv [file join $scratch none.csv]
} -returnCodes error -match glob -result {*cannot read*}

test errormap-csv-header {a map with another header fails} -body {
    errormap::read_csv [map_file header.csv [list [string map {pulse_ps width} $header] $good]]
} -returnCodes error -match glob -result {*another header*}

test errormap-csv-empty {a map with no points fails} -body {
    errormap::read_csv [map_file empty.csv [list $header]]
} -returnCodes error -match glob -result {*no points*}

test errormap-csv-field {a garbled pulse fails} -body {
    errormap::read_csv [map_file field.csv [list $header [string map {154.1 15x.1} $good]]]
} -returnCodes error -match glob -result {*garbled pulse_ps*}

test errormap-csv-nan {a pulse of NaN fails} -body {
    errormap::read_csv [map_file nan.csv [list $header [string map {154.1 nan} $good]]]
} -returnCodes error -match glob -result {*garbled pulse_ps*}

test errormap-csv-short {a row with a field missing fails} -body {
    errormap::read_csv [map_file short.csv [list $header [string range $good 0 end-5]]]
} -returnCodes error -match glob -result {*fields*}

test errormap-csv-error {an error flag other than 0 or 1 fails} -body {
    errormap::read_csv [map_file flag.csv [list $header [string map {154.1,0, 154.1,2,} $good]]]
} -returnCodes error -match glob -result {*garbled error*}

test errormap-csv-start {a pulse with no start fails} -body {
    errormap::read_csv [map_file start.csv [list $header [string map {29.9 {}} $good]]]
} -returnCodes error -match glob -result {*no start*}

# Figures of dsff_sweep
# Points of a stored 1 at 100 fC, with the check's separation
proc sweep {pulses {separation 234.3}} {
    set rows {}
    set t0_ps -875
    foreach pulse $pulses {
        lappend rows [row q_fc 100 t0_ps $t0_ps pulse_ps $pulse start_ps [expr {$pulse > 0 ? $t0_ps + 20 : ""}]]
        incr t0_ps 125
    }
    lindex [setbench::sweep_figures $rows 100 [dict create separation_ps $separation window1_ps 246.0]] 0
}

test sweep-fine {the strikes around the widest pulse lie 12.5 ps apart on both sides, in two jobs} -body {
    set jobs [setbench::fine_jobs 750 100]
    list [llength $jobs] [lmap point [concat {*}$jobs] {lindex $point 2}] [lsort -unique [lmap point [concat {*}$jobs] {lrange $point 0 1}]]
} -result {2 {700 712.5 725 737.5 762.5 775 787.5 800} {{1 100}}}

test sweep-widest-last {the widest pulse is picked when it comes last} -body {
    dict get [sweep {0.0 120.0 244.0 244.1}] widest_pulse_ps
} -result 244.1

test sweep-widest-first {and when it comes first} -body {
    dict get [sweep {244.1 244.0 120.0 0.0}] widest_pulse_ps
} -result 244.1

test sweep-margin-under {a separation 0.1 ps under the widest pulse gives a margin of -0.1 ps} -body {
    sweep {120.0 244.1} 244.0
} -result {widest_pulse_ps 244.1 separation_ps 244.0 separation_margin_ps -0.1}

test sweep-margin-over {a separation 0.1 ps over it gives 0.1 ps} -body {
    dict get [sweep {120.0 244.0} 244.1] separation_margin_ps
} -result 0.1

test sweep-other-points {pulses of other charges and of a stored 0 are left out} -body {
    set rows [list [row q_fc 100 pulse_ps 240.0] [row q_fc 80 pulse_ps 250.0] \
        [row q_fc 100 stored 0 polarity pfet pulse_ps 260.0]]
    dict get [lindex [setbench::sweep_figures $rows 100 {separation_ps 234.3}] 0] widest_pulse_ps
} -result 240.0

test sweep-widest-row {the row of the widest pulse comes with the figures} -body {
    set rows [list [row q_fc 100 t0_ps 875 pulse_ps 245.9] [row q_fc 100 t0_ps 0 pulse_ps 240.0]]
    dict get [lindex [setbench::sweep_figures $rows 100 {separation_ps 234.3}] 1] t0_ps
} -result 875

test sweep-no-separation {a check with no separation fails} -body {
    setbench::sweep_figures [list [row q_fc 100 pulse_ps 240.0]] 100 {window1_ps 246.0}
} -returnCodes error -match glob -result {*no separation*}

test sweep-garbled-separation {a garbled separation fails} -body {
    sweep {240.0} nan
} -returnCodes error -match glob -result {*separation is garbled*}

test sweep-garbled-pulse {a garbled pulse fails} -body {
    setbench::sweep_figures [list [row q_fc 100 pulse_ps 240.0] [row q_fc 100 pulse_ps 2x0.0]] 100 {separation_ps 234.3}
} -returnCodes error -match glob -result {*garbled pulse_ps*}

test sweep-garbled-field {a point with a field missing fails} -body {
    setbench::sweep_figures [list [dict remove [row q_fc 100] ended]] 100 {separation_ps 234.3}
} -returnCodes error -match glob -result {*garbled: it has no ended*}

test sweep-garbled-list {a point that is not a row fails} -body {
    setbench::sweep_figures [list [row q_fc 100] {pulse_ps}] 100 {separation_ps 234.3}
} -returnCodes error -match glob -result {*garbled*}

test sweep-not-ended {a pulse that did not end fails} -body {
    setbench::sweep_figures [list [row q_fc 100 pulse_ps 240.0] [row q_fc 100 pulse_ps 300.0 ended 0]] 100 {separation_ps 234.3}
} -returnCodes error -match glob -result {*did not end*}

test sweep-no-pulse {no pulse at any point fails rather than giving a widest pulse of 0} -body {
    sweep {0.0 0.0 0.0}
} -returnCodes error -match glob -result {*no strike of 100 fC gave a pulse*}

test sweep-no-point {a sweep with no point at 100 fC fails} -body {
    setbench::sweep_figures [list [row q_fc 80 pulse_ps 240.0]] 100 {separation_ps 234.3}
} -returnCodes error -match glob -result {*no point of a stored 1 at 100 fC*}

test sweep-jobs {the sweep's 16 points of 100 fC go to three jobs} -body {
    set jobs [setbench::grid_jobs {1} [lrange $setbench::charges end end] $setbench::sweep_job_points]
    list [llength $jobs] [lmap job $jobs {llength [lindex $job 1]}] [lsort -unique [lmap job $jobs {lindex $job 0}]] \
        [lsort -unique [concat {*}[lmap job $jobs {lmap point [lindex $job 1] {lindex $point 1}}]]]
} -result {3 {6 6 4} 1 100}

# Bisection
proc above {limit calls value} {
    upvar #0 $calls count
    incr count
    return [expr {$value > $limit}]
}

test errormap-bisect-up {a rising outcome is bracketed} -body {
    set ::calls 0
    lassign [errormap::bisect {above 37.3 ::calls} 0.0 100.0 0.5] low high outcome
    list [expr {$low <= 37.3 && $high > 37.3 && $high - $low <= 0.5}] $outcome
} -result {1 0}

test errormap-bisect-down {the ends in the other order give the same bracket} -body {
    lassign [errormap::bisect {above 37.3 ::calls} 100.0 0.0 0.5] low high outcome
    list [expr {$high <= 37.3 && $low > 37.3 && $low - $high <= 0.5}] $outcome
} -result {1 1}

test errormap-bisect-ends {both ends are simulated before the middle} -body {
    set ::calls 0
    errormap::bisect {above 37.3 ::calls} 0.0 100.0 60.0
    set ::calls
} -result 3

test errormap-bisect-same {ends with the same outcome give nothing} -body {
    errormap::bisect {above 137.3 ::calls} 0.0 100.0 0.5
} -result {}

# Searches on a model of the flip-flop
# The pulse at D starts 10 ps after the strike and is 100 ln(q / 10 fC) ps wide, plus slope ps
# for each ps of start. A pulse hides D from S1 from a start of -40 ps to 70 ps if it is 130 ps
# wide or more, a hidden 1 is lost when the pulse ends after 450 ps, and a 0-to-1 pulse is stored
# when it starts before 430 ps. With early_loss set, a hidden 1 is lost only by pulses wider than
# 300 ps that start before 10 ps, and with loss set, where that lambda of the start and the width
# gives 1.
proc model_point {stored q_fc t0_ps vdd kind} {
    set start [expr {$t0_ps + 10.0}]
    set width [expr {$q_fc > 10 ? 100 * log($q_fc / 10.0) + $::slope * $start : 0.0}]
    set hidden [expr {$width >= 130 && $start >= -40 && $start <= 70}]
    if {$stored && $::loss ne ""} {
        set error [expr {$hidden && [apply $::loss $start $width]}]
    } elseif {$stored && $::early_loss} {
        set error [expr {$hidden && $start < 10 && $width > 300}]
    } elseif {$stored} {
        set error [expr {$hidden && $start + $width > 450}]
    } else {
        set error [expr {$width > 0 && $start < 430}]
    }
    set row [row stored $stored q_fc $q_fc t0_ps $t0_ps kind $kind pulse_ps [format %.1f $width] \
        start_ps [format %.1f $start] hidden $hidden error $error]
    lappend errormap::rows $row
    return $row
}

set early_loss 0
set loss {}
set slope 0

proc with_model {script} {
    rename errormap::point real_point
    proc errormap::point {stored q_fc t0_ps vdd kind} {model_point $stored $q_fc $t0_ps $vdd $kind}
    set errormap::live [dict create delays {}]
    set errormap::rows {}
    set code [catch {uplevel 1 $script} result]
    rename errormap::point {}
    rename real_point errormap::point
    return -code $code $result
}

test errormap-search-charge {the charge for a target width is found} -body {
    with_model {
        set row [errormap::charge_for errormap::wider 196 -50 1.8]
        expr {[dict get $row pulse_ps] <= 196 && [dict get $row pulse_ps] > 195}
    }
} -result 1

test errormap-search-latest {the latest hiding start is found} -body {
    with_model {
        set found [errormap::latest 196 239 10 1.8]
        set row [dict get $found row]
        list [expr {abs([dict get $row start_ps] - 70) <= 1}] [dict get $row hidden] \
            [expr {[dict get $found first] >= -40 && [dict get $found first] < -30}]
    }
} -result {1 1 1}

test errormap-search-earliest {the earliest start widens a pulse too narrow to hide} -body {
    with_model {
        set found [errormap::latest 196 239 10 1.8]
        set row [errormap::earliest 120 190 $found 1.8]
        list [expr {abs([dict get $row start_ps] + 40) <= 1}] [expr {[dict get $row pulse_ps] >= 130}]
    }
} -result {1 1}

test errormap-search-none {a target that never hides gives nothing} -body {
    with_model {
        set found [errormap::latest 196 239 10 1.8]
        errormap::earliest 100 125 $found 1.8
    }
} -result {}

test errormap-search-filter {the filter edge is the widest pulse that keeps the 1} -body {
    with_model {
        lassign [errormap::filter_edge 70 -40 71 1.8] kept lost
        list [expr {[dict get $kept pulse_ps] <= 385 && [dict get $lost pulse_ps] >= 385}] \
            [expr {[dict get $lost pulse_ps] - [dict get $kept pulse_ps] < 2}]
    }
} -result {1 1}

test errormap-search-filter-early {a loss only near the edge is found by the scan down the hidden starts} -body {
    set ::early_loss 1
    with_model {
        lassign [errormap::filter_edge 70 -40 71 1.8] kept lost
        set ::early_loss 0
        list [expr {[dict get $kept pulse_ps] <= 300 && [dict get $lost pulse_ps] > 300}] [expr {[dict get $lost start_ps] < 10}]
    }
} -cleanup {
    set ::early_loss 0
} -result {1 1}

# Give the rows of one charge that a search simulated
proc rows_of {q_fc} {
    set found {}
    foreach row $errormap::rows {
        if {[dict get $row q_fc] eq $q_fc} {lappend found $row}
    }
    return $found
}

# With pulses lost only past 800 ps, the 4-fold charge steps stop at 18176 fC and 751 ps below the
# ceiling of 25600 fC.
test errormap-search-filter-ceiling {a filter edge beyond the charge ceiling gives the widest charge struck as a bound} -body {
    set ::loss {{start width} {expr {$width > 800}}}
    with_model {
        lassign [errormap::filter_edge 70 -40 71 1.8] kept lost worst
        set errors 0
        foreach row [rows_of [dict get $kept q_fc]] {incr errors [dict get $row error]}
        puts "    bound [dict get $kept pulse_ps] ps at [dict get $kept q_fc] fC, [llength $errormap::rows] runs"
        list [expr {abs([dict get $kept pulse_ps] - 751) < 1}] $lost $worst $errors
    }
} -cleanup {
    set ::loss {}
} -result {1 {} {} 0}

test errormap-search-filter-below-ceiling {a loss just inside the last charge step is still bisected} -body {
    set ::loss {{start width} {expr {$width > 740}}}
    with_model {
        lassign [errormap::filter_edge 70 -40 71 1.8] kept lost
        list [expr {[dict get $kept pulse_ps] <= 740 && [dict get $lost pulse_ps] > 740}] [dict get $lost error]
    }
} -cleanup {
    set ::loss {}
} -result {1 1}

# The loss has its deepest point at a start of 20.6 ps. A pulse of 320 ps loses the 1 from starts
# of 19 to 22 ps but keeps it at the coarse starts of 15 and 25 ps, where only pulses wider than
# 344 ps lose it.
test errormap-search-filter-between {a loss between two coarse starts that keep the 1 is found} -body {
    set ::loss {{start width} {expr {$width > 300 + 10 * abs($start - 20.6)}}}
    with_model {
        lassign [errormap::filter_edge 70 -40 71 1.8] kept lost worst
        set stored 1
        foreach row [rows_of [dict get $kept q_fc]] {
            if {[dict get $row error]} {set stored 0}
        }
        puts "    kept [dict get $kept pulse_ps] ps, lost [dict get $lost pulse_ps] ps from [dict get $lost start_ps] ps, [llength $errormap::rows] runs"
        list [expr {[dict get $kept pulse_ps] < 310}] [expr {abs([dict get $lost start_ps] - 20.6) <= 1}] $stored \
            [dict get $lost error] [dict get $worst error] [expr {[dict get $worst start_ps] == [dict get $lost start_ps]}]
    }
} -cleanup {
    set ::loss {}
} -result {1 1 1 1 0 1}

test errormap-search-filter-two-apart {a charge that loses at starts 2 ps either side of one that keeps loses} -body {
    set ::loss {{start width} {expr {$width > 300 + 10 * abs($start - 20.6) && round($start) != 21}}}
    with_model {
        lassign [errormap::filter_edge 70 -40 71 1.8] kept lost
        list [expr {[dict get $kept pulse_ps] < 330}] [expr {round([dict get $lost start_ps]) != 21}]
    }
} -cleanup {
    set ::loss {}
} -result {1 1}

test errormap-search-filter-narrowest-rising {the filter edge is the narrowest pulse of the kept charge, wider at later starts} -body {
    set ::slope 0.05
    with_model {
        set kept [lindex [errormap::filter_edge 70 -40 71 1.8] 0]
        set widths {}
        foreach row [rows_of [dict get $kept q_fc]] {lappend widths [dict get $row pulse_ps]}
        set widths [lsort -real $widths]
        list [expr {[lindex $widths 0] < [lindex $widths end]}] [expr {[dict get $kept pulse_ps] == [lindex $widths 0]}]
    }
} -cleanup {
    set ::slope 0
} -result {1 1}

test errormap-search-filter-narrowest-falling {the same with pulses narrower at later starts} -body {
    set ::slope -0.05
    with_model {
        set kept [lindex [errormap::filter_edge 70 -40 71 1.8] 0]
        set widths {}
        foreach row [rows_of [dict get $kept q_fc]] {lappend widths [dict get $row pulse_ps]}
        set widths [lsort -real $widths]
        list [expr {[lindex $widths 0] < [lindex $widths end]}] [expr {[dict get $kept pulse_ps] == [lindex $widths 0]}]
    }
} -cleanup {
    set ::slope 0
} -result {1 1}

# Narrow cases
test errormap-narrow-across {the starts across the S1 window all lie before it closes} -body {
    set starts [errormap::across 239]
    list $starts [expr {[lindex $starts end] < 239}]
} -result {{-10.0 119.5 219.0} 1}

test errormap-narrow-short-window {an S1 window too short for the late start fails} -body {
    errormap::across 15
} -returnCodes error -match glob -result {*leaves no start*}

test errormap-narrow-placed {each fraction of the separation is placed at three starts, narrower than it and overlapping the S1 window} -body {
    with_model {
        set placed [errormap::narrow 233 239 {0.5 0.75 0.95} 1.8]
        set good 0
        foreach row $placed {
            if {[dict get $row pulse_ps] < 233 && [errormap::overlaps $row 239] && [dict get $row kind] eq "aimed" \
                && [lsearch -exact $errormap::rows $row] >= 0} {incr good}
        }
        set widest [lindex [lsort -real [lmap row $placed {dict get $row pulse_ps}]] end]
        list [llength $placed] $good [expr {$widest > 0.94 * 233}]
    }
} -result {9 9 1}

test errormap-narrow-resized {a placed pulse as wide as the separation is sized again at its start} -body {
    set ::slope 0.1
    with_model {
        set placed [errormap::narrow 233 239 {0.95} 1.8]
        set widths [lmap row $placed {dict get $row pulse_ps}]
        set charges [lsort -unique [lmap row $placed {dict get $row q_fc}]]
        list [llength $placed] [expr {[lindex [lsort -real $widths] end] < 233}] [expr {[llength $charges] > 1}]
    }
} -cleanup {
    set ::slope 0
} -result {3 1 1}

test errormap-narrow-fraction-one {a fraction of 1 is not narrower than the separation and fails} -body {
    with_model {errormap::narrow 233 239 {0.5 1.0} 1.8}
} -returnCodes error -match glob -result {*between 0 and 1*}

test errormap-narrow-garbled {a garbled separation fails} -body {
    with_model {errormap::narrow x 239 {0.5} 1.8}
} -returnCodes error -match glob -result {*positive width*}

test errormap-narrow-count {the aimed points bring a grid of fewer than 8 narrow cases up to the row} -body {
    with_model {
        set grid [list [row pulse_ps 150.0 start_ps 10.0] [row pulse_ps 200.0 start_ps -100.0] [row pulse_ps 220.0 start_ps 230.0] \
            [row pulse_ps 240.0 start_ps 10.0] [row pulse_ps 150.0 start_ps 300.0]]
        set before [dict get [errormap::counts $grid 233 200 239] cases_narrow]
        errormap::narrow 233 239 {0.5 0.75 0.95} 1.8
        set after [dict get [errormap::counts [concat $grid $errormap::rows] 233 200 239] cases_narrow]
        list $before $after
    }
} -result {3 12}

test errormap-search-exposure {the 0-to-1 exposure is the latest start that is stored} -body {
    with_model {
        lassign [errormap::exposure 100 1.8] caught missed
        list [expr {[dict get $caught start_ps] < 430 && [dict get $missed start_ps] >= 430}] \
            [dict get $caught error] [dict get $missed error]
    }
} -result {1 1 0}

test errormap-search-aim {a pulse lands within 1 ps of its aim} -body {
    with_model {
        set row [errormap::aim 1 50 123.4 1.8]
        expr {abs([dict get $row start_ps] - 123.4) <= 1}
    }
} -result 1

file delete -force $scratch
cleanupTests
