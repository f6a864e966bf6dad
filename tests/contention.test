# Contention script on small cases

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches contention.tcl]
set cases [file join $root tests cases contention]
set scratch [file join $root build tests contention_[pid]]
file mkdir $scratch

# Write a waveform from rows of gate levels
# Each row gives the time in ps and the levels of p1, p2, n1, n2, n3 and the keeper net.
proc wave_file {name rows} {
    global scratch
    set path [file join $scratch $name.txt]
    set handle [open $path w]
    puts $handle "time p1 p2 n1 n2 n3 xdut.xb"
    foreach row $rows {
        puts $handle [join [lreplace $row 0 0 [expr {[lindex $row 0] * 1e-12}]] " "]
    }
    close $handle
    return $path
}

# Measure a case on the cell of the case deck
proc overlap {name rows {instance Xdut} {netlist cell.spice}} {
    global cases
    set data [wave_file $name $rows]
    set value [contention::measure [file join $cases deck.spice] $instance X XB [file join $cases $netlist] $data 1.8]
    puts [format "    %s: %.3f ps" $name $value]
    return [format %.3f $value]
}

# Hold the pull-up on and raise one pull-down path for 1 ps
# The script integrates as ngspice's integ does, so each edge between samples adds half a step.
test contention-single {a pull-down on for two samples against a pull-up gives 2 ps} -body {
    overlap single {{0 0 0 0 0 0 0} {1 0 0 1.8 0 0 0} {2 0 0 1.8 0 0 0} {3 0 0 0 0 0 0}}
} -result 2.000

test contention-series-up {a pull-up with one of its two pfets off gives 0} -body {
    overlap series_up {{0 0 1.8 0 0 0 0} {1 0 1.8 1.8 0 0 0} {2 0 1.8 1.8 0 0 0} {3 0 1.8 0 0 0 0}}
} -result 0.000

test contention-series-down {a pull-down with one of its two nfets off gives 0} -body {
    overlap series_down {{0 0 0 0 0 0 0} {1 0 0 0 1.8 0 0} {2 0 0 0 1.8 0 0} {3 0 0 0 0 0 0}}
} -result 0.000

test contention-second-path {the two-nfet path alone is found} -body {
    overlap second_path {{0 0 0 0 0 0 0} {1 0 0 0 1.8 1.8 0} {2 0 0 0 1.8 1.8 0} {3 0 0 0 0 0 0}}
} -result 2.000

# Raise both paths at different times, in both orders
test contention-paths-first {the single nfet first, then the stack, counts both} -body {
    overlap paths_first {{0 0 0 0 0 0 0} {1 0 0 1.8 0 0 0} {2 0 0 0 1.8 1.8 0} {3 0 0 0 0 0 0}}
} -result 2.000

test contention-paths-second {the stack first, then the single nfet, counts both} -body {
    overlap paths_second {{0 0 0 0 0 0 0} {1 0 0 0 1.8 1.8 0} {2 0 0 1.8 0 0 0} {3 0 0 0 0 0 0}}
} -result 2.000

test contention-keeper {the keeper nfet alone never counts} -body {
    overlap keeper {{0 0 0 0 0 0 0} {1 0 0 0 0 0 1.8} {2 0 0 0 0 0 1.8} {3 0 0 0 0 0 0}}
} -result 0.000

# Put each gate 0.1 mV either side of half swing
test contention-nfet-above {an nfet gate just above half swing conducts} -body {
    overlap nfet_above {{0 0 0 0 0 0 0} {1 0 0 0.9001 0 0 0} {2 0 0 0.9001 0 0 0} {3 0 0 0 0 0 0}}
} -result 2.000

test contention-nfet-below {an nfet gate just below half swing does not} -body {
    overlap nfet_below {{0 0 0 0 0 0 0} {1 0 0 0.8999 0 0 0} {2 0 0 0.8999 0 0 0} {3 0 0 0 0 0 0}}
} -result 0.000

test contention-pfet-below {a pfet gate just below half swing conducts} -body {
    overlap pfet_below {{0 0.8999 0 0 0 0 0} {1 0.8999 0 1.8 0 0 0} {2 0.8999 0 1.8 0 0 0} {3 0.8999 0 0 0 0 0}}
} -result 2.000

test contention-pfet-above {a pfet gate just above half swing does not} -body {
    overlap pfet_above {{0 0.9001 0 0 0 0 0} {1 0.9001 0 1.8 0 0 0} {2 0.9001 0 1.8 0 0 0} {3 0.9001 0 0 0 0 0}}
} -result 0.000

# Feed bad inputs
test contention-no-data {a missing waveform file fails} -body {
    contention::measure [file join $cases deck.spice] Xdut X XB [file join $cases cell.spice] [file join $scratch absent.txt] 1.8
} -returnCodes error -match glob -result {no waveform file*}

test contention-no-vector {a gate with no vector in the waveform fails} -body {
    set path [file join $scratch no_vector.txt]
    set handle [open $path w]
    puts $handle "time p1 p2 n1\n0 0 0 0\n1e-12 0 0 0"
    close $handle
    contention::measure [file join $cases deck.spice] Xdut X XB [file join $cases cell.spice] $path 1.8
} -returnCodes error -match glob -result {waveform has no vector *}

test contention-no-instance {an instance the deck lacks fails} -body {
    overlap no_instance {{0 0 0 0 0 0 0} {1 0 0 0 0 0 0}} Xother
} -returnCodes error -match glob -result {*has no instance xother}

test contention-ports {an instance with a node short of the cell's ports fails} -body {
    overlap ports {{0 0 0 0 0 0 0} {1 0 0 0 0 0 0}} Xshort
} -returnCodes error -match glob -result {*6 nodes for 7 ports}

test contention-no-netlist {a missing netlist fails} -body {
    overlap no_netlist {{0 0 0 0 0 0 0} {1 0 0 0 0 0 0}} Xdut absent.spice
} -returnCodes error -match glob -result {no file *absent.spice}

test contention-garbled {a transistor line with too few nodes fails} -body {
    overlap garbled {{0 0 0 0 0 0 0} {1 0 0 0 0 0 0}} Xdut garbled.spice
} -returnCodes error -match glob -result {*garbled transistor*}

test contention-no-cell {a netlist without the cell fails} -body {
    overlap no_cell {{0 0 0 0 0 0 0} {1 0 0 0 0 0 0}} Xdut deck.spice
} -returnCodes error -match glob -result {*has no subcircuit case_cell}

# Leave X without a path of one kind, or name a net that the cell lacks
# Each of these read 0 ps before, which passes the row dsff_no_contention.
test contention-no-pullup {a node with no pull-up path fails} -body {
    overlap no_pullup {{0 0 0 0 0 0 0} {1 0 0 1.8 0 0 0} {2 0 0 0 0 0 0}} Xdut no_pullup.spice
} -returnCodes error -match glob -result {0 pull-up and 2 pull-down paths on x in case_cell: *}

test contention-no-pulldown {a node with no pull-down path fails} -body {
    overlap no_pulldown {{0 0 0 0 0 0 0} {1 0 0 1.8 0 0 0} {2 0 0 0 0 0 0}} Xdut no_pulldown.spice
} -returnCodes error -match glob -result {1 pull-up and 0 pull-down paths on x in case_cell: *}

test contention-no-node {a node that the cell lacks fails} -body {
    set data [wave_file no_node {{0 0 0 0 0 0 0} {1 0 0 1.8 0 0 0} {2 0 0 0 0 0 0}}]
    contention::measure [file join $cases deck.spice] Xdut Z XB [file join $cases cell.spice] $data 1.8
} -returnCodes error -result {node z is no net of case_cell}

test contention-no-keeper {a keeper gate that the cell lacks fails} -body {
    set data [wave_file no_keeper {{0 0 0 0 0 0 0} {1 0 0 1.8 0 0 0} {2 0 0 0 0 0 0}}]
    contention::measure [file join $cases deck.spice] Xdut X KB [file join $cases cell.spice] $data 1.8
} -returnCodes error -result {keeper gate kb is no net of case_cell}

# Split X and VGND into pieces joined by resistors, as an RC extraction does
test contention-pieces {the pieces of X and VGND are traced as one net} -body {
    set traced [contention::trace [file join $cases deck.spice] Xdut X XB [file join $cases pieces.spice]]
    list [dict get $traced counts] [overlap pieces {{0 0 0 0 0 0 0} {1 0 0 1.8 0 0 0} {2 0 0 1.8 0 0 0} {3 0 0 0 0 0 0}} Xdut pieces.spice]
} -result {{1 pull-up and 2 pull-down paths on x} 2.000}

test contention-loose-piece {a piece of X that no resistor joins to X fails} -body {
    overlap loose_piece {{0 0 0 0 0 0 0} {1 0 0 1.8 0 0 0} {2 0 0 0 0 0 0}} Xdut loose_piece.spice
} -returnCodes error -result {x__b looks like a piece of x in case_cell, but no resistor joins it to x}

test contention-depth {a path longer than the search depth fails} -setup {
    set kept $contention::depth
    set contention::depth 1
} -body {
    contention::trace [file join $cases deck.spice] Xdut X XB [file join $cases cell.spice]
} -cleanup {
    set contention::depth $kept
} -returnCodes error -result {a path from x passes more than 1 transistors; raise contention::depth}

# Run the script as the bench does
# Both runs use a waveform that names every gate of the crowbar cell and the currents of its paths.
proc run_script {name netlist instance sampler} {
    global root cases scratch env
    set folder [file join $scratch $name]
    file mkdir $folder
    set handle [open [file join $folder contention.txt] w]
    puts $handle "time ck p s d vdd xcrow.np xcrow.x xcrow.m $::currents"
    puts $handle "0 0 0 0 1.8 1.8 1.0 0.5 0.2 0 0 0 0"
    puts $handle "1e-12 0 0 0 1.8 1.8 1.0 0.5 0.2 1e-5 1e-5 1e-5 1e-5"
    puts $handle "2e-12 0 0 0 1.8 1.8 1.0 0.5 0.2 0 0 0 0"
    close $handle
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_NETLIST [file join $cases $netlist] SIGNOFF_DIR $folder SIGNOFF_VDD 1.8]
    set status [catch {exec tclsh [file join $root benches contention.tcl] [file join $cases deck.spice] \
        $instance X XB $sampler 2> [file join $folder stderr]} output]
    array unset env SIGNOFF_*
    array set env $saved
    set handle [open [file join $folder stderr]]
    set message [string trim [read $handle]]
    close $handle
    return [list $status [regexp -all -inline {\w+(?= = )} $output] $message]
}
set currents {@m.xcrow.xpr.msky130_fd_pr__pfet_01v8[id] @m.xcrow.xpx.msky130_fd_pr__pfet_01v8[id] @m.xcrow.xsc.msky130_fd_pr__nfet_01v8[id] @m.xcrow.xsd.msky130_fd_pr__nfet_01v8[id]}

test contention-script-no-path {the script exits non-zero and prints no figure when a kind of path is missing} -body {
    run_script script_no_path no_pullup.spice Xdut P1
} -match glob -result {1 {} {contention: 0 pull-up and 2 pull-down paths on x in case_cell: *}}

test contention-script-figures {the script prints the contention and both crowbar charges} -body {
    run_script script_figures crowbar.spice Xcrow CK
} -result {0 {contention_ps crowbar_fc crowbar_at_node_fc} {}}

test contention-script-no-sampler-path {the script prints the contention alone and exits 0 when the sampler gates no pull-down on X} -body {
    run_script script_no_sampler_path crowbar.spice Xcrow P
} -result {0 contention_ps {}}

# Write a crowbar waveform of the crowbar cell
# Each row gives the time in ps, the levels of NP, X and M in V, and the channel currents of XPR,
# XPX, XSC and XSD in uA. A current left out as "-" drops its vector.
proc crowbar_file {name rows} {
    global scratch currents
    set names {time vdd xcrow.np xcrow.x xcrow.m}
    foreach name $currents value [lrange [lindex $rows 0] 4 end] {
        if {$value ne "-"} {lappend names $name}
    }
    set path [file join $scratch $name.txt]
    set handle [open $path w]
    puts $handle [join $names " "]
    foreach row $rows {
        lassign $row time np x m
        set values [list [expr {$time * 1e-12}] 1.8 $np $x $m]
        foreach current [lrange $row 4 end] {
            if {$current eq "-"} continue
            lappend values [expr {[string is double -strict $current] ? $current * 1e-6 : $current}]
        }
        puts $handle [join $values " "]
    }
    close $handle
    return $path
}

# Measure the crowbar charges of a case in fC, carried from rail to rail and at X alone
proc crowbar {name rows {sampler CK} {instance Xcrow}} {
    global cases
    set data [crowbar_file $name $rows]
    lassign [contention::charge [file join $cases deck.spice] $instance X XB $sampler [file join $cases crowbar.spice] $data] rail node
    puts [format "    %s: %.5f fC rail to rail, %.5f fC at X" $name $rail $node]
    return [format "%.5f %.5f" $rail $node]
}

# Give every transistor of both paths 10 uA for two samples, with the levels that set their
# directions: VPWR 1.8 V, NP 1.0 V, X 0.5 V and M 0.2 V
# 10 uA for 2 ps is 0.02 fC, integrated as ngspice's integ does.
test crowbar-all-on {both paths carrying 10 uA for two samples give 0.02 fC} -body {
    crowbar all_on {{0 1.0 0.5 0.2 0 0 0 0} {1 1.0 0.5 0.2 10 10 10 10} {2 1.0 0.5 0.2 10 10 10 10} {3 1.0 0.5 0.2 0 0 0 0}}
} -result {0.02000 0.02000}

test crowbar-smaller-down {the smaller current, the pull-down's, counts} -body {
    crowbar smaller_down {{0 1.0 0.5 0.2 0 0 0 0} {1 1.0 0.5 0.2 10 10 6 6} {2 1.0 0.5 0.2 10 10 6 6} {3 1.0 0.5 0.2 0 0 0 0}}
} -result {0.01200 0.01200}

test crowbar-smaller-up {the smaller current, the pull-up's, counts} -body {
    crowbar smaller_up {{0 1.0 0.5 0.2 0 0 0 0} {1 1.0 0.5 0.2 6 6 10 10} {2 1.0 0.5 0.2 6 6 10 10} {3 1.0 0.5 0.2 0 0 0 0}}
} -result {0.01200 0.01200}

test crowbar-sign {ngspice's id counts by its size, whatever its sign} -body {
    crowbar sign {{0 1.0 0.5 0.2 0 0 0 0} {1 1.0 0.5 0.2 -10 10 -10 10} {2 1.0 0.5 0.2 -10 10 -10 10} {3 1.0 0.5 0.2 0 0 0 0}}
} -result {0.02000 0.02000}

# Put X 0.1 mV either side of M, which turns the current of XSC round
test crowbar-x-above {X just above M lets S2 take current from X} -body {
    crowbar x_above {{0 1.0 0.2001 0.2 0 0 0 0} {1 1.0 0.2001 0.2 10 10 10 10} {2 1.0 0.2001 0.2 10 10 10 10} {3 1.0 0.2001 0.2 0 0 0 0}}
} -result {0.02000 0.02000}

test crowbar-x-below {X just below M makes S2 give current to X, which counts 0} -body {
    crowbar x_below {{0 1.0 0.1999 0.2 0 0 0 0} {1 1.0 0.1999 0.2 10 10 10 10} {2 1.0 0.1999 0.2 10 10 10 10} {3 1.0 0.1999 0.2 0 0 0 0}}
} -result {0.00000 0.00000}

# Put NP 0.1 mV either side of VPWR, which turns the current of XPR round
test crowbar-np-below {NP just below VPWR lets the precharge take current from VPWR} -body {
    crowbar np_below {{0 1.7999 0.5 0.2 0 0 0 0} {1 1.7999 0.5 0.2 10 10 10 10} {2 1.7999 0.5 0.2 10 10 10 10} {3 1.7999 0.5 0.2 0 0 0 0}}
} -result {0.02000 0.02000}

test crowbar-np-above {NP just above VPWR sends current back to VPWR, so only the charge at X counts} -body {
    crowbar np_above {{0 1.8001 0.5 0.2 0 0 0 0} {1 1.8001 0.5 0.2 10 10 10 10} {2 1.8001 0.5 0.2 10 10 10 10} {3 1.8001 0.5 0.2 0 0 0 0}}
} -result {0.00000 0.02000}

# Starve one end of a path
test crowbar-inner-node {current that NP gives X with XPR off counts only at X} -body {
    crowbar inner_node {{0 1.0 0.5 0.2 0 0 0 0} {1 1.0 0.5 0.2 0 10 10 10} {2 1.0 0.5 0.2 0 10 10 10} {3 1.0 0.5 0.2 0 0 0 0}}
} -result {0.00000 0.02000}

test crowbar-stack-cut {the stack carries through only what its rail-side transistor passes} -body {
    crowbar stack_cut {{0 1.0 0.5 0.2 0 0 0 0} {1 1.0 0.5 0.2 10 10 10 3} {2 1.0 0.5 0.2 10 10 10 3} {3 1.0 0.5 0.2 0 0 0 0}}
} -result {0.00600 0.02000}

test crowbar-apart {currents that never flow at the same time give 0} -body {
    crowbar apart {{0 1.0 0.5 0.2 0 0 0 0} {1 1.0 0.5 0.2 10 10 0 0} {2 1.0 0.5 0.2 0 0 0 0} {3 1.0 0.5 0.2 0 0 10 10} {4 1.0 0.5 0.2 0 0 0 0}}
} -result {0.00000 0.00000}

# Name and read the currents
test crowbar-saves {the deck saves the currents of the pull-ups and of the pull-downs through CK only} -body {
    set names [contention::saves [file join $cases deck.spice] Xcrow X XB CK [file join $cases crowbar.spice]]
    expr {[lsort $names] eq [lsort $currents]}
} -result 1

test crowbar-no-current {a current that the waveform lacks fails} -body {
    crowbar no_current {{0 1.0 0.5 0.2 0 0 0 -} {1 1.0 0.5 0.2 10 10 10 -}}
} -returnCodes error -match glob -result {waveform has no vector @m.xcrow.xsd.*}

test crowbar-garbled {a garbled current fails} -body {
    crowbar garbled {{0 1.0 0.5 0.2 0 0 0 0} {1 1.0 0.5 0.2 10 10 10 1e-5x}}
} -returnCodes error -match glob -result {*garbled value: 1e-5x}

test crowbar-no-sampler-path {a sampler gate that gates no pull-down fails} -body {
    crowbar no_sampler_path {{0 1.0 0.5 0.2 0 0 0 0} {1 1.0 0.5 0.2 10 10 10 10}} P
} -returnCodes error -result {no pull-down path on x passes a transistor gated by p}

test crowbar-no-sampler-net {a sampler gate that the cell lacks fails} -body {
    crowbar no_sampler_net {{0 1.0 0.5 0.2 0 0 0 0} {1 1.0 0.5 0.2 10 10 10 10}} ZZ
} -returnCodes error -result {sampler gate zz is no net of crowbar_cell}

test crowbar-split {a transistor on pull-down paths both through and not through the sampler's gate fails} -body {
    crowbar split {{0 1.0 0.5 0.2 0 0 0 0} {1 1.0 0.5 0.2 10 10 10 10}} CK Xsplit
} -returnCodes error -result {xsd carries pull-down paths through the sampler's gate and paths that are not, so its current can't be split}

file delete -force $scratch
cleanupTests
