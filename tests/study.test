# SET study preparation, pictures and report

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root study study.tcl]
source [file join $root study pictures.tcl]
source [file join $root study report.tcl]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set cases [file join $root tests cases study]
set scratch [file join $root build tests study_[pid]]
file mkdir $scratch

# Make one row of a map
proc point {node stored pulse_ps error {kind grid} {q_fc 20} {t0_ps -50} {cell gs_dsff_1} {corner tt}} {
    set polarity [expr {$node ne "D" || $stored ? "nfet" : "pfet"}]
    return [dict create cell $cell corner $corner node $node polarity $polarity stored $stored q_fc $q_fc \
        t0_ps $t0_ps pulse_ps $pulse_ps error $error start_ps [expr {$pulse_ps > 0 ? "-10.0" : ""}] ended 1 \
        hidden 0 q_v [expr {$error ? "0.0100" : "1.8000"}] kind $kind]
}

# Write rows as a map in the scratch folder
proc write_map {name rows {corner tt}} {
    global scratch
    puts "  writing map $name"
    file mkdir [file dirname [file join $scratch $name]]
    set path [file join $scratch $name]
    set handle [open $path w]
    puts $handle [join [list [join $errormap::columns ,] {*}[errormap::csv $rows $corner]] \n]
    close $handle
    return $path
}

# Write a text file in the scratch folder
proc write_text {name text} {
    global scratch
    set path [file join $scratch $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test study-nodes-case {a cell written for the test gives its inner nets with each kind of transistor they meet} -body {
    puts "  listing the nodes of tests/cases/study/cell.spice"
    study::nodes [file join $cases cell.spice] gs_case_1
} -result {{n1 nfet} {p1 pfet} {Q nfet} {Q pfet} {x nfet} {x pfet} {y nfet}}

test study-nodes-left-out {supplies, CLK, D and another cell's nets are not listed} -body {
    set names [lmap node [study::nodes [file join $cases cell.spice] gs_case_1] {lindex $node 0}]
    lmap net {VPWR VGND VPB VNB CLK D w1 z1} {expr {$net in $names}}
} -result {0 0 0 0 0 0 0 0}

test study-nodes-other-cell {the second cell of the file gives its own nets} -body {
    study::nodes [file join $cases cell.spice] gs_case_2
} -result {{z1 nfet}}

test study-nodes-no-cell {a cell that the netlist lacks fails} -body {
    study::nodes [file join $cases cell.spice] gs_case_3
} -returnCodes error -match glob -result {no .subckt gs_case_3 in *cell.spice}

test study-nodes-missing {a missing netlist fails} -body {
    study::nodes [file join $scratch absent.spice] gs_case_1
} -returnCodes error -match glob -result {cannot read *absent.spice}

test study-maps-d {D is struck as an nfet with a 1 and as a pfet with a 0, inner nodes with both} -body {
    study::maps {{x nfet} {x pfet}} {}
} -result {{D nfet 1} {D pfet 0} {x nfet {1 0}} {x pfet {1 0}}}

test study-maps-chosen {a node list keeps only its nodes} -body {
    study::maps {{n1 nfet} {x nfet} {x pfet}} {x}
} -result {{x nfet {1 0}} {x pfet {1 0}}}

test study-corners-limits {the corners come from the limits file} -body {
    set corners [study::corners $study::limits]
    lmap name {tt ss} {
        list [dict get $corners $name process] [dict get $corners $name vdd] [dict get $corners $name temp] \
            [dict get $corners $name params tau_max_ps]
    }
} -result {{tt 1.8 25 200} {ss 1.6 100 200}}

test study-corners-no-vdd {a corner without vdd fails} -body {
    set path [write_text limits_no_vdd.toml "kind = \"cells\"\n\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 25\nparams = {tau_max_ps = 200}\n"]
    study::corners $path
} -returnCodes error -match glob -result {corner tt in *limits_no_vdd.toml has no vdd}

test study-corners-garbled {a corner with a garbled value fails} -body {
    set path [write_text limits_garbled.toml "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8V\ntemp = 25\nparams = {tau_max_ps = 200}\n"]
    study::corners $path
} -returnCodes error -match glob -result {*line 4 has a garbled value: vdd = 1.8V}

test study-header-tt {the tt header loads the kit's tt section with the corner's numbers} -body {
    study::header tt [dict get [study::corners $study::limits] tt] /opt/pdk
} -result {* SET study models and conditions, corner tt
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.param vdd=1.8
.param tau_max_ps=200
}

test study-batches-full {the full grid of one inner map splits into jobs of at most 64 points} -body {
    set points [study::points {1 0} $study::charges $study::times]
    set jobs [study::batches $points 64]
    set sizes [lmap job $jobs {llength $job}]
    list [llength $points] [llength $jobs] [tcl::mathfunc::max {*}$sizes] [tcl::mathfunc::min {*}$sizes]
} -result {1680 27 63 62}

test study-batches-once {every point of the grid is in exactly one job} -body {
    set points [study::points {1 0} $study::charges $study::times]
    set joined [concat {*}[study::batches $points 64]]
    list [expr {[lsort $joined] eq [lsort $points]}] [llength [lsort -unique $joined]]
} -result {1 1680}

test study-batches-at-limit {64 points make one job} -body {
    lmap job [study::batches [lrange [study::points {1} {0 5 10 15 20 25 30 35} {1 2 3 4 5 6 7 8 9}] 0 63] 64] {llength $job}
} -result 64

test study-batches-past-limit {65 points make two jobs} -body {
    lmap job [study::batches [lrange [study::points {1} {0 5 10 15 20 25 30 35} {1 2 3 4 5 6 7 8 9}] 0 64] 64] {llength $job}
} -result {33 32}

test study-batches-no-room {a limit of 0 points fails} -body {
    study::batches {{1 0 0}} 0
} -returnCodes error -result {a job needs room for one point or more}

test study-options-garbled-charge {a garbled charge on the command line fails} -body {
    study::options {--charges {0 5x 10}}
} -returnCodes error -result {charges has a garbled value: '5x'}

test study-options-unknown-cell {a cell with no study fails} -body {
    study::options {--cells gs_inv_1}
} -returnCodes error -match glob -result {no study of cell gs_inv_1; *}

test study-prepare-no-corner {a corner that the limits file lacks fails before any extraction} -body {
    study::prepare {--cells gs_dsff_1 --corners ff}
} -returnCodes error -result {no corner ff in gatedsampling.limits.toml}

test study-prepare-dfxtp-ss {the kit's flip-flop alone at ss leaves nothing to run} -body {
    study::prepare {--cells sky130_fd_sc_hd__dfxtp_1 --corners ss}
} -returnCodes error -result {the chosen cells and corners leave nothing to run}

test study-fragment-rules {each job gets a target that runs the worker on its task} -body {
    set text [study::fragment {{a/rows.csv {a/task.txt check/result.txt}}} /tmp/init]
    list [regexp -line {^a/rows.csv: a/task.txt check/result.txt$} $text] \
        [regexp -line {^\t@rm -f \$@ && \$\(WORKER\) \$<$} $text] \
        [regexp -line {^export SPICE_USERINIT_DIR := /tmp/init$} $text]
} -result {1 1 1}

# Pick the filtered pulse from rows in both orders
# 40 fC errs at one strike time only, so its pulses are not filtered. The pfet strike at D, the
# stored 0, node x and the search points must add no width.
set filter_rows [list [point D 1 118.0 0 grid 20 -500] [point D 1 121.5 0 grid 20 -50] [point D 1 119.0 0 grid 20 500] \
    [point D 1 150.0 0 grid 30 -500] [point D 1 156.0 0 grid 30 500] \
    [point D 1 159.8 1 grid 40 -50] [point D 1 158.9 0 grid 40 500] \
    [point D 1 250.0 1 grid 60 -500] [point D 1 240.0 1 grid 60 -50] [point D 1 0.0 0 grid 10 -50] \
    [dict replace [point D 1 500.0 0 grid 90] polarity pfet] [point D 0 300.0 0 grid 50] [point x 1 400.0 0 grid 70] \
    [point D 1 170.0 0 search 35 -50] [point D 1 165.0 0 search 30.000 -50]]

test report-filtered-ascending {the narrowest error and the widest pulse of a filtered charge are picked, rows in order} -body {
    puts "  picking from [llength $filter_rows] rows"
    report::filtered $filter_rows
} -result {narrowest_error 159.8 widest_filtered 156.0}

test report-filtered-descending {the same rows reversed give the same widths} -body {
    puts "  picking from [llength $filter_rows] rows reversed"
    report::filtered [lreverse $filter_rows]
} -result {narrowest_error 159.8 widest_filtered 156.0}

test report-filtered-jitter {a charge that erred at one strike time and not at another is not filtered} -body {
    puts "  picking from 40 fC that erred at -50 ps only and 20 fC that never erred"
    report::filtered [list [point D 1 159.8 1 grid 40 -50] [point D 1 158.9 0 grid 40 500] \
        [point D 1 60.0 0 grid 20 -50] [point D 1 61.5 0 grid 20 500]]
} -result {narrowest_error 159.8 widest_filtered 61.5}

test report-filtered-clean-charge {a charge with no erring time is filtered, even with a pulse wider than the narrowest error} -body {
    puts "  picking from 35 fC that never erred and 40 fC that did"
    report::filtered [list [point D 1 90.0 1 grid 40 -50] [point D 1 95.0 0 grid 35 -50] [point D 1 93.0 0 grid 35 500]]
} -result {narrowest_error 90.0 widest_filtered 95.0}

test report-filtered-search-error {a search point that erred takes its grid charge out of the filtered ones} -body {
    puts "  picking with a search point in error at 20.000 fC"
    report::filtered [list [point D 1 60.0 0 grid 20 -50] [point D 1 61.0 0 grid 20 500] [point D 1 62.0 1 search 20.000 100] \
        [point D 1 30.0 0 grid 10 -50] [point D 1 200.0 1 grid 80 -50]]
} -result {narrowest_error 200.0 widest_filtered 30.0}

test report-filtered-search-alone {search and aimed points that kept the 1 off the grid do not make a charge filtered} -body {
    puts "  picking with every grid charge in error and a search point that kept the 1"
    report::filtered [list [point D 1 60.0 1 grid 20 -50] [point D 1 58.0 0 grid 20 500] [point D 1 70.0 0 search 25 -50] \
        [point D 1 50.0 0 aimed 15 -50]]
} -result {narrowest_error 60.0 widest_filtered {}}

test report-filtered-no-error {with no error every charge is filtered and the widest pulse of the grid is given} -body {
    puts "  picking from three charges that never erred"
    report::filtered [list [point D 1 150.0 0 grid 40] [point D 1 310.0 0 grid 80] [point D 1 90.0 0 grid 20]]
} -result {narrowest_error {} widest_filtered 310.0}

test report-filtered-no-d {a map without D at a stored 1 gives nothing} -body {
    puts "  picking from a map without D at a stored 1"
    report::filtered [list [point x 1 150.0 1] [point D 0 80.0 0]]
} -result {}

# Count maps of D for two cells, with the stored 0 of the second not mapped
set at_d_counts [dict create \
    {gs_dsff_1 tt D nfet 1} {points 840 errors 0 least {}} \
    {gs_dsff_1 tt D pfet 0} {points 840 errors 11 least 40} \
    {gs_dsff_1 tt x nfet 0} {points 840 errors 517 least 15} \
    {gs_sdff_1 tt D pfet 0} {points 840 errors 44 least 40} \
    {gs_sdff_1 tt D nfet 1} {points 840 errors 57 least 25} \
    {sky130_fd_sc_hd__dfxtp_1 tt D nfet 1} {points 840 errors 49 least 35}]

test report-at-d {the errors at D of both polarities are set side by side, whatever order the maps come in} -body {
    report::at_d $at_d_counts
} -result {{gs_dsff_1 tt 0 11 11} {gs_sdff_1 tt 57 44 101} {sky130_fd_sc_hd__dfxtp_1 tt 49 {not mapped} none}}

test report-at-d-inner {inner nodes leave no row} -body {
    report::at_d [dict create {gs_dsff_1 tt x nfet 0} {points 840 errors 517 least 15}]
} -result {}

test report-figure-found {a searched figure of the summary is given as it is} -body {
    report::figure {filter_edge_ps 448.6 filter_edge_above_ps 700.0} filter_edge_ps
} -result 448.6

test report-figure-above {a filter edge beyond the ceiling is given as a bound} -body {
    report::figure {filter_edge_above_ps 612.4} filter_edge_ps
} -result {above 612.4}

test report-figure-missing {a figure that the summary lacks is not found} -body {
    list [report::figure {filter_edge_above_ps 612.4} exposure_0to1_ps] [report::figure {} filter_edge_ps]
} -result {{not found} {not found}}

test report-counts {grid points and errors are counted a map, search points left out} -body {
    report::counts [list [point D 1 100.0 1] [point D 1 90.0 0] [point D 1 95.0 1 search] [point x 1 0.0 0]]
} -result {{gs_dsff_1 tt D nfet 1} {points 2 errors 1 least 20} {gs_dsff_1 tt x nfet 1} {points 1 errors 0 least {}}}

test report-counts-least-rising {the least charge in error is kept with charges rising} -body {
    dict get [report::counts [list [point x 1 10.0 1 grid 15] [point x 1 10.0 1 grid 25] [point x 1 10.0 0 grid 5]]] \
        {gs_dsff_1 tt x nfet 1} least
} -result 15

test report-counts-least-falling {and with charges falling} -body {
    dict get [report::counts [list [point x 1 10.0 0 grid 5] [point x 1 10.0 1 grid 25] [point x 1 10.0 1 grid 15]]] \
        {gs_dsff_1 tt x nfet 1} least
} -result 15

test report-page {a map with its summary gives the counts, the filtered pulse and the searched figures} -body {
    set csv [write_map page/errormap.csv [list [point D 1 120.0 0 grid 20 -50] [point D 1 240.0 1 grid 40 -50] \
        [point D 0 130.0 0 grid 20 -50] [point D 0 150.0 1 grid 40 -50]]]
    write_text page/summary.txt "separation_ps 231.5 filter_edge_ps 250.1 points 4\n"
    set output [file join $scratch page set.rst]
    report::main all $output [list $csv]
    set text [study::slurp $output]
    list [string match "*generated by study/report.tcl*" $text] \
        [regexp -line {^gs_dsff_1 +tt +D +nfet +1 +2 +1 +40$} $text] \
        [regexp -line {^gs_dsff_1 +tt +240.0 +120.0$} $text] \
        [regexp -line {^tt +250.1 +not found +231.5$} $text] \
        [string match "*from ``make`` at *commit *" $text]
} -result {1 1 1 1 1}

test report-page-filtered {the page gives the widest pulse of a filtered charge, or none where every charge erred} -body {
    set sdff [write_map filtered/sdff/errormap.csv [list [point D 1 159.8 1 grid 40 -50 gs_sdff_1] \
        [point D 1 158.9 0 grid 40 500 gs_sdff_1] [point D 1 60.0 0 grid 20 -50 gs_sdff_1] [point D 1 61.5 0 grid 20 500 gs_sdff_1]]]
    set dfxtp [write_map filtered/dfxtp/errormap.csv [list [point D 1 137.1 1 grid 40 -50 sky130_fd_sc_hd__dfxtp_1] \
        [point D 1 137.0 0 grid 40 500 sky130_fd_sc_hd__dfxtp_1]]]
    set output [file join $scratch filtered set.rst]
    puts "  writing the report of two maps with tclsh study/report.tcl"
    puts [exec tclsh [file join $root study report.tcl] study $output $sdff $dfxtp]
    set text [study::slurp $output]
    list [regexp -line {^gs_sdff_1 +tt +159.8 +61.5$} $text] \
        [regexp -line {^sky130_fd_sc_hd__dfxtp_1 +tt +137.1 +none$} $text] \
        [regexp -line {^cell +corner +narrowest error \(ps\) +widest from a filtered charge \(ps\)$} $text] \
        [string match "*A charge is filtered when it erred at none of the grid's strike times.*" $text]
} -result {1 1 1 1}

test report-study-and-bench {a study map gives the counts and a bench map of the same cell its summary} -body {
    set study [write_map mixed/study/errormap.csv [list [point D 1 120.0 0 grid 20 -50] [point D 1 130.0 1 grid 25 -50] \
        [point D 1 140.0 1 grid 30 -50]]]
    set bench [write_map mixed/bench/errormap.csv [list [point D 1 240.0 1 grid 40 -50]]]
    write_text mixed/bench/summary.txt "separation_ps 231.5 filter_edge_ps 250.1\n"
    set output [file join $scratch mixed set.rst]
    report::main study $output [list $study $bench]
    set text [study::slurp $output]
    list [regexp -line {^gs_dsff_1 +tt +D +nfet +1 +3 +2 +25$} $text] [regexp -line {^tt +250.1 +not found +231.5$} $text]
} -result {1 1}

test report-two-studies {two study maps of the same cell and corner fail} -body {
    set first [write_map twice/first/errormap.csv [list [point D 1 120.0 0]]]
    set second [write_map twice/second/errormap.csv [list [point D 1 130.0 0]]]
    report::main study [file join $scratch twice set.rst] [list $first $second]
} -returnCodes error -match glob -result {*both hold gs_dsff_1 at tt}

test report-garbled-field {a map with a garbled charge fails} -body {
    set csv [write_map garbled/errormap.csv [list [point D 1 120.0 0]]]
    set text [string map {",20," ",2O,"} [study::slurp $csv]]
    write_text garbled/errormap.csv $text
    exec tclsh [file join $root study report.tcl] all [file join $scratch garbled set.rst] $csv
} -returnCodes error -match glob -result {report failed: error map *errormap.csv line 2 has a garbled q_fc: '2O'*}

test report-garbled-error {a map with a garbled error field fails} -body {
    set csv [write_map garbled_error/errormap.csv [list [point D 1 120.0 0 grid 20 -50] [point D 1 130.0 1 grid 40 -50]]]
    set text [string map {",130.0,1," ",130.0,yes,"} [study::slurp $csv]]
    write_text garbled_error/errormap.csv $text
    puts "  reading a map whose second point has the error field yes"
    report::main study [file join $scratch garbled_error set.rst] [list $csv]
} -returnCodes error -match glob -result {error map *errormap.csv line 3 has a garbled error: 'yes'}

test report-short-row {a map with a point short of a field fails} -body {
    set csv [write_map short/errormap.csv [list [point D 1 120.0 0 grid 20 -50] [point D 1 130.0 1 grid 40 -50]]]
    set lines [split [string trim [study::slurp $csv]] \n]
    lset lines 2 [join [lrange [split [lindex $lines 2] ,] 0 end-1] ,]
    write_text short/errormap.csv [join $lines \n]
    puts "  reading a map whose second point lacks its kind"
    report::main study [file join $scratch short set.rst] [list $csv]
} -returnCodes error -match glob -result {error map *errormap.csv line 3 has 13 fields: *}

test report-missing-map {a missing map fails} -body {
    exec tclsh [file join $root study report.tcl] study [file join $scratch missing set.rst] [file join $scratch absent.csv]
} -returnCodes error -match glob -result {report failed: cannot read error map *absent.csv*}

test report-no-maps {a report with no maps fails} -body {
    report::main study [file join $scratch none set.rst] {}
} -returnCodes error -result {no error maps given}

test report-garbled-summary {a summary with a garbled figure fails} -body {
    set csv [write_map summary/errormap.csv [list [point D 1 120.0 0]]]
    write_text summary/summary.txt "separation_ps 23l.5\n"
    report::main all [file join $scratch summary set.rst] [list $csv]
} -returnCodes error -match glob -result {summary *summary.txt has a garbled separation_ps: '23l.5'}

# Draw a map of two charges, two times and both stored values
set tiny_rows {}
foreach stored {1 0} {
    foreach q_fc {0 50} {
        foreach t0_ps {-100 100} {
            lappend tiny_rows [point x $stored 0.0 [expr {$stored && $q_fc == 50 && $t0_ps == -100}] grid $q_fc $t0_ps]
        }
    }
}
lappend tiny_rows [point x 1 80.0 1 search 70 0]

test pictures-tiny {a tiny map draws a panel a stored value, its points and one error} -body {
    set svg [pictures::svg {gs_dsff_1 tt x nfet} [dict get [pictures::maps $tiny_rows] {gs_dsff_1 tt x nfet}]]
    list [string match "<svg *</svg>\n" $svg] [regexp -all {class="panel"} $svg] [regexp -all {<circle } $svg] \
        [regexp -all {class="error"} $svg] [regexp -all {data-stored="1"} $svg]
} -result {1 2 8 1 1}

test pictures-tiny-file {the picture written for the tiny map is well-formed XML} -body {
    set csv [write_map tiny/errormap.csv $tiny_rows]
    pictures::main [file join $scratch pictures] [list $csv]
    set path [file join $scratch pictures gs_dsff_1_tt_x_nfet.svg]
    exec $python -c "import sys, xml.etree.ElementTree as tree; print(tree.parse(sys.argv\[1\]).getroot().tag)" $path
} -result "{http://www.w3.org/2000/svg}svg"

test pictures-no-grid {a map with only search points draws nothing and fails} -body {
    set csv [write_map search_only/errormap.csv [list [point x 1 80.0 1 search 70 0]]]
    pictures::main [file join $scratch pictures_search] [list $csv]
} -returnCodes error -result {the error maps hold no grid points}

test pictures-missing-map {a missing map fails} -body {
    pictures::main [file join $scratch pictures_missing] [list [file join $scratch absent.csv]]
} -returnCodes error -match glob -result {cannot read error map *absent.csv}

file delete -force $scratch
cleanupTests
