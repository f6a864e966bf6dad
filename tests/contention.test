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

file delete -force $scratch
cleanupTests
