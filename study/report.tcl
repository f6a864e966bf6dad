# SET study report

set here [file dirname [file normalize [info script]]]
source [file join $here errormap.tcl]
source [file join $here study.tcl]

namespace eval report {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable dsff_figures {filter_edge_ps exposure_0to1_ps separation_ps}
}

# Print a progress line
proc report::say {message} {
    puts "\[report\] $message"
    flush stdout
}

# Read the summary that a bench left beside its map
# The study's own maps have none, and give an empty dict.
proc report::summary {csv} {
    set path [file join [file dirname $csv] summary.txt]
    if {![file exists $path]} {return {}}
    set text [string trim [study::slurp $path]]
    if {$text eq ""} {error "summary $path is empty"}
    if {[catch {dict size $text}]} {error "summary $path is garbled"}
    dict for {name value} $text {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "summary $path has a garbled $name: '$value'"
        }
    }
    return $text
}

# Count the grid points and errors of each map and stored value
# The least charge that erred at any strike time is kept beside the counts.
proc report::counts {rows} {
    set counts [dict create]
    foreach row $rows {
        if {[dict get $row kind] ne "grid"} continue
        set key [list [dict get $row cell] [dict get $row corner] [dict get $row node] [dict get $row polarity] \
            [dict get $row stored]]
        if {![dict exists $counts $key]} {dict set counts $key {points 0 errors 0 least {}}}
        dict with counts $key {
            incr points
            if {[dict get $row error]} {
                incr errors
                set charge [dict get $row q_fc]
                if {$least eq "" || $charge < $least} {set least $charge}
            }
        }
    }
    return $counts
}

# Set the errors at D of both polarities side by side
# Gives a row for each cell and corner with the grid errors of a stored 1 struck at the driver's nfet
# drain, of a stored 0 struck at its pfet drain, and their sum. A polarity without a map gives
# "not mapped" and no sum.
proc report::at_d {counts} {
    set cells [dict create]
    dict for {key count} $counts {
        lassign $key cell corner node polarity stored
        if {$node ne "D"} continue
        if {$polarity eq "nfet" && $stored == 1} {
            dict set cells [list $cell $corner] one [dict get $count errors]
        } elseif {$polarity eq "pfet" && $stored == 0} {
            dict set cells [list $cell $corner] zero [dict get $count errors]
        }
    }
    set rows {}
    foreach key [lsort [dict keys $cells]] {
        set found [dict get $cells $key]
        set one [expr {[dict exists $found one] ? [dict get $found one] : "not mapped"}]
        set zero [expr {[dict exists $found zero] ? [dict get $found zero] : "not mapped"}]
        set total [expr {[string is integer $one] && [string is integer $zero] ? $one + $zero : "none"}]
        lappend rows [list {*}$key $one $zero $total]
    }
    return $rows
}

# Pick the widest 1-to-0 pulse at D that a flip-flop filters on the grid
# A charge is filtered only where it erred at no strike time of the grid, since a pulse that keeps
# the 1 by landing far from the sampling window says nothing about the filter. The widest pulse of
# any grid point of a filtered charge is picked. Aimed and search points add no width, yet one that
# erred takes its charge out of the filtered ones.
proc report::filtered {rows} {
    set narrowest ""
    set widths [dict create]
    set erred [dict create]
    foreach row $rows {
        if {[dict get $row node] ne "D" || [dict get $row polarity] ne "nfet" || [dict get $row stored] != 1} continue
        set charge [list [dict get $row cell] [dict get $row corner] [scan [dict get $row q_fc] %f]]
        set width [dict get $row pulse_ps]
        set error [dict get $row error]
        if {$error} {dict set erred $charge 1}
        if {[dict get $row kind] ne "grid"} continue
        dict lappend widths $charge $width
        if {$error && ($narrowest eq "" || $width < $narrowest)} {set narrowest $width}
    }
    if {[dict size $widths] == 0} {return {}}

    # Take the widest pulse of the charges that never erred
    set widest ""
    dict for {charge pulses} $widths {
        if {[dict exists $erred $charge]} continue
        foreach width $pulses {
            if {$widest eq "" || $width > $widest} {set widest $width}
        }
    }
    return [dict create narrowest_error $narrowest widest_filtered $widest]
}

# Describe the grid of a map
proc report::grid {rows} {
    set charges {}
    set times {}
    set nodes {}
    set points 0
    foreach row $rows {
        if {[dict get $row kind] ne "grid"} continue
        lappend charges [dict get $row q_fc]
        lappend times [dict get $row t0_ps]
        lappend nodes [dict get $row node]
        incr points
    }
    set charges [lsort -unique -real $charges]
    set times [lsort -unique -real $times]
    if {$charges eq ""} {return [dict create charges none times none nodes none points 0]}
    return [dict create charges "[llength $charges] from [lindex $charges 0] to [lindex $charges end] fC" \
        times "[llength $times] from [lindex $times 0] to [lindex $times end] ps" \
        nodes [join [lsort -unique -dictionary $nodes] ", "] points $points]
}

# Read the commit of the tree
proc report::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {return "an unknown commit (git could not read the tree)"}
    set changes [exec git -C $root status --porcelain]
    if {$changes ne ""} {return "commit $commit, with local changes"}
    return "commit $commit"
}

# Write a reStructuredText simple table
proc report::table {headers rows} {
    set widths {}
    foreach header $headers {lappend widths [string length $header]}
    foreach row $rows {
        set k 0
        foreach cell $row {
            lset widths $k [expr {max([lindex $widths $k], [string length $cell])}]
            incr k
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [report::line $headers $widths] $rule]
    foreach row $rows {lappend lines [report::line $row $widths]}
    lappend lines $rule
    return [join $lines \n]
}

# Pad one row of a table
proc report::line {cells widths} {
    set padded {}
    foreach cell $cells width $widths {lappend padded [format %-*s $width $cell]}
    return [string trimright [join $padded "  "]]
}

# Give a value of a summary, or a note where the search found none
proc report::figure {summary name} {
    if {[dict exists $summary $name]} {return [dict get $summary $name]}
    if {$name eq "filter_edge_ps" && [dict exists $summary filter_edge_above_ps]} {
        return "above [dict get $summary filter_edge_above_ps]"
    }
    return "not found"
}

# Write the whole report
proc report::text {target maps commit tau_ps tau_max_ps} {
    variable dsff_figures
    set lines {}
    lappend lines ".. Generated by study/report.tcl from the error maps listed under Runs. Edit the script, not this page." ""
    lappend lines "SET error maps" "==============" ""
    lappend lines "The error maps show which single-event transients change the value that a flip-flop stores.\
        gs_dsff_1 samples D in two windows, one separation apart, so that a 1-to-0 pulse at D narrower than the separation is filtered.\
        gs_sdff_1, its single-sampling peer, and sky130_fd_sc_hd__dfxtp_1, the kit's static flip-flop, are mapped in the same way for comparison." ""
    lappend lines "Each point of a map injects a collected-charge current at one node of the extracted cell.\
        Q is read 50 ps before the clock edge that follows the measured one, and the point is in error when Q does not hold the stored value.\
        This page is generated by study/report.tcl, and the run that made its figures is given under Runs." ""

    lappend lines "Strikes" "-------" ""
    lappend lines "A strike at an nfet drain removes charge from its node, and a strike at a pfet drain adds charge.\
        D is struck at the output of its gs_inv_1 driver, as an nfet drain with a stored 1 and as a pfet drain with a stored 0.\
        In the full study, every inner net that meets the drain or source of a transistor is struck as a drain of each kind of transistor that it meets, with both stored values.\
        Q is struck on the net that the cell drives, while the supplies and CLK are not struck." ""
    lappend lines "The current rises with the square root of time from the strike and decays with the time constant tau, and it carries the charge q in all.\
        tau is $tau_ps ps, the time constant of the project's first injection runs.\
        With it, charges from 0 to 100 fC give pulses at D that range from none to wider than tau_max_ps ($tau_max_ps ps) at tt, so the grid reaches both sides of the widest pulse that gs_dsff_1 must filter." ""

    lappend lines "Running the maps" "----------------" ""
    lappend lines "Both make targets write this page, from the maps of their own run." ""
    lappend lines [report::table {target runs} {
        {make "the CI grid of the benches dsff_set, sdff_set and dfxtp_set under signoff sim, each at its rows' corners"}
        {"make study" "the full grid at every node of gs_dsff_1 and gs_sdff_1 at tt and ss, and of sky130_fd_sc_hd__dfxtp_1 at tt"}
    }] ""
    lappend lines "The full study takes many core-hours, so you can restrict it with these make variables, each a list with spaces between its items." ""
    lappend lines [report::table {variable restricts default} {
        {STUDY_CELLS "the flip-flops" "all three"}
        {STUDY_CORNERS "the corners" "tt ss"}
        {STUDY_NODES "the struck nodes, D or inner nets" "every node"}
        {STUDY_CHARGES "the charges, in fC" "0 to 100 in steps of 5"}
        {STUDY_TIMES "the strike times from the edge, in ps" "40 times from -875 in steps of 50"}
    }] ""
    lappend lines "For example, ``make -j3 study STUDY_CELLS=gs_dsff_1 STUDY_CORNERS=tt STUDY_NODES=D`` maps D of gs_dsff_1 at tt.\
        ``make study`` writes each map to build/study/CELL_CORNER.csv and draws a picture of each node and polarity into build/study/pictures/,\
        with a panel for each stored value and the points in error drawn in red." ""
    lappend lines "Each row of a map is one point, with these columns." ""
    lappend lines [report::table {column meaning} {
        {q_fc "collected charge, in fC"}
        {t0_ps "strike time from the measured edge, in ps"}
        {pulse_ps "width of the pulse at the struck node at half swing, against a run with no strike"}
        {start_ps "start of that pulse from the edge"}
        {error "1 where Q did not hold the stored value"}
        {hidden "1 where X was above half swing as CLKB fell, empty for sky130_fd_sc_hd__dfxtp_1"}
        {kind "grid, or aimed and search for the points of the benches' searches"}
    }] ""

    # Count the errors of each map
    lappend lines "Error counts" "------------" ""
    lappend lines "The counts take grid points only. The aimed and search points of the benches are left out, since they crowd the boundaries that the searches look for.\
        The last column gives the least charge that erred at any strike time of the grid, which bounds the critical charge of the node from above." ""
    set rows {}
    dict for {name map} $maps {
        dict for {key count} [report::counts [dict get $map rows]] {
            set least [dict get $count least]
            lappend rows [list {*}$key [dict get $count points] [dict get $count errors] [expr {$least eq "" ? "none" : $least}]]
        }
    }
    lappend lines [report::table {cell corner node polarity stored points errors "least charge in error (fC)"} $rows] ""

    # Set the errors at D side by side
    set counts [dict create]
    dict for {name map} $maps {set counts [dict merge $counts [report::counts [dict get $map rows]]]}
    set rows [report::at_d $counts]
    if {$rows ne ""} {
        lappend lines "The errors at D of both polarities are set side by side below, from the same grid points.\
            A 1-to-0 error is a stored 1 lost under a strike at the driver's nfet drain, and a 0-to-1 error a stored 0 lost under a strike at its pfet drain." ""
        lappend lines [report::table {cell corner "1-to-0 errors at D" "0-to-1 errors at D" "all errors at D"} $rows] ""
    }

    # Pick the filtered pulse of each flip-flop
    lappend lines "Widest filtered pulse at D" "--------------------------" ""
    lappend lines "For each flip-flop and corner, the table gives the narrowest 1-to-0 pulse at D that erred on the grid, and the widest pulse from a filtered charge.\
        A charge is filtered when it erred at none of the grid's strike times.\
        A pulse that kept the 1 only because it landed far from the sampling window tells you nothing about the filter, so its charge counts only if it also kept the 1 at every other strike time.\
        The widest pulse from a filtered charge is the widest pulse that any such charge gave, at any of its strike times.\
        Since the width of a pulse moves a little with its strike time, it can be wider than the narrowest error.\
        The aimed and search points of the benches add no charge or width, but a charge that erred at such a point is not filtered." ""
    lappend lines "Where no point erred, every charge is filtered, and the widest pulse of the grid is given as a lower bound.\
        Where every charge erred, the table gives none." ""
    set rows {}
    dict for {name map} $maps {
        set picked [report::filtered [dict get $map rows]]
        if {$picked eq ""} continue
        set narrowest [dict get $picked narrowest_error]
        set widest [dict get $picked widest_filtered]
        if {$narrowest eq ""} {
            set narrowest "none erred"
            set widest "at least $widest"
        } elseif {$widest eq ""} {
            set widest none
        }
        lappend rows [list [dict get $map cell] [dict get $map corner] $narrowest $widest]
    }
    if {$rows eq ""} {
        lappend lines "No map of this run holds grid points at D with a stored 1." ""
    } else {
        lappend lines [report::table {cell corner "narrowest error (ps)" "widest from a filtered charge (ps)"} $rows] ""
    }

    # Give the searched figures of the dual-sampling flip-flop
    lappend lines "Searched figures of gs_dsff_1" "-----------------------------" ""
    set rows {}
    dict for {name map} $maps {
        if {[dict get $map cell] ne "gs_dsff_1" || [dict get $map summary] eq ""} continue
        set row [list [dict get $map corner]]
        foreach figure $dsff_figures {lappend row [report::figure [dict get $map summary] $figure]}
        lappend rows $row
    }
    if {$rows eq ""} {
        lappend lines "The searches run in the bench dsff_set under ``make``, and this run has none." ""
    } else {
        lappend lines "filter_edge_ps is the widest 1-to-0 pulse at D that still stores the 1 from every start searched, taken as the narrowest pulse of the largest charge that kept it.\
            The starts lie 10 ps apart between the edge and the latest start that hides D from S1, and 2 ps apart within 4 ps of the start where the 1 is first lost.\
            exposure_0to1_ps is the latest start after the edge at which a 0-to-1 pulse of 100 fC at D is stored.\
            separation_ps is the delay from CLK to CLKD at half swing.\
            Where no charge up to the search's ceiling loses the 1, filter_edge_ps is given as above the narrowest pulse of the largest charge struck.\
            A figure is not found where its search found no boundary." ""
        lappend lines [report::table [list corner {*}$dsff_figures] $rows] ""
    }

    # Name the run of each map
    lappend lines "Runs" "----" ""
    if {$target eq "all"} {
        lappend lines "The figures above come from ``make`` at $commit, which runs the benches under signoff sim." ""
    } else {
        lappend lines "The maps above come from ``make study`` at $commit. Where a row names a summary, the searched figures come from the run of the bench dsff_set, sdff_set or dfxtp_set under ``make`` that left it." ""
    }
    set rows {}
    dict for {name map} $maps {
        set grid [dict get $map grid]
        lappend rows [list [dict get $map cell] [dict get $map corner] [dict get $grid nodes] [dict get $grid charges] \
            [dict get $grid times] [dict get $grid points] [dict get $map path] [dict get $map summary_path]]
    }
    lappend lines [report::table {cell corner nodes charges times "grid points" map summary} $rows]
    return "[join $lines \n]\n"
}

# Read the maps and write the report
proc report::main {target output paths} {
    if {$target ni {all study}} {error "the target must be all or study: '$target'"}
    if {[llength $paths] == 0} {error "no error maps given"}

    # Read each map and its summary
    # A map with a summary comes from a bench. Where the study also maps the same cell and corner,
    # its rows are counted and the bench gives only its summary.
    set benches [dict create]
    set studies [dict create]
    foreach path $paths {
        set rows [errormap::read_csv $path]
        set summary [report::summary $path]
        set name [study::relative [file normalize $path]]
        set kind [expr {$summary eq "" ? "studies" : "benches"}]
        foreach row $rows {
            set key [list [dict get $row cell] [dict get $row corner]]
            if {![dict exists [set $kind] $key]} {
                dict set $kind $key [dict create path $name summary $summary rows {}]
            } elseif {[dict get [set $kind] $key path] ne $name} {
                error "$path and [dict get [set $kind] $key path] both hold [join $key " at "]"
            }
            dict with $kind $key {lappend rows $row}
        }
        report::say "read [llength $rows] points from $path"
    }
    set maps [dict create]
    foreach key [lsort -unique [concat [dict keys $benches] [dict keys $studies]]] {
        lassign $key cell corner
        set map [dict create path none summary {} summary_path none]
        if {[dict exists $benches $key]} {
            set bench [dict get $benches $key]
            dict set map summary [dict get $bench summary]
            dict set map summary_path [file join [file dirname [dict get $bench path]] summary.txt]
            dict set map path [dict get $bench path]
            dict set map rows [dict get $bench rows]
        }
        if {[dict exists $studies $key]} {
            dict set map path [dict get $studies $key path]
            dict set map rows [dict get $studies $key rows]
        }
        dict set maps $key [dict merge $map [dict create cell $cell corner $corner grid [report::grid [dict get $map rows]]]]
    }

    # Read tau and tau_max_ps
    set limits [study::corners $study::limits]
    set tau_max [lsort -unique -real [lmap name [dict keys $limits] {dict get $limits $name params tau_max_ps}]]

    file mkdir [file dirname $output]
    set handle [open $output.part w]
    puts -nonewline $handle [report::text $target $maps [report::commit] $errormap::tau_ps [join $tau_max " and "]]
    close $handle
    file rename -force $output.part $output
    report::say "wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts "usage: report.tcl all|study OUTPUT CSV ..."
        exit 1
    }
    if {[catch {report::main [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts "report failed: $message"
        exit 1
    }
}
