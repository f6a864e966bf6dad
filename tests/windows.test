# Window benches on model cells

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests cases bench.tcl]
set scratch [file join $root build tests windows_[pid]]
file mkdir $scratch

# Start ngspice without the kit's start-up file
# The model cells use no kit device, and an earlier suite may have pointed ngspice at its own file.
set env(SPICE_USERINIT_DIR) $scratch

# Run a bench on the model cells with the given holds
# zero and one are the holds from a stored 0 and a stored 1 in ps, power_up is the level that Q takes
# at the operating point, and with lost set the first edge stores nothing.
proc model_run {bench name zero one power_up {lost 0}} {
    global root scratch
    set folder [file join $scratch $bench.$name]
    file mkdir $folder
    set handle [open [file join $root tests cases windows cells.spice]]
    set text [string map [list @HOLD_ZERO@ ${zero}p @HOLD_ONE@ ${one}p @POWER_UP@ $power_up \
        @ARMED@ [expr {$lost ? "1n" : "0"}]] [read $handle]]
    close $handle
    set cells [file join $folder cells.spice]
    set handle [open $cells w]
    puts -nonewline $handle $text
    close $handle
    set figures [bench::model_figures $root $bench $cells $folder]
    dict for {figure value} $figures {
        if {[string match *hold* $figure]} {puts "    $figure = $value"}
    }
    return $figures
}

# List the holds that are missing or more than 2 ps from the model's
proc hold_misses {figures expected} {
    set misses {}
    dict for {figure value} $expected {
        if {![dict exists $figures $figure] || abs([dict get $figures $figure] - $value) > 2.0} {
            lappend misses $figure
        }
    }
    return $misses
}

# List the figures that a bench printed
proc printed {figures names} {
    lmap name $names {dict exists $figures $name}
}

# Check the arithmetic of the dsff_windows figures that use the holds
proc dsff_arithmetic {figures} {
    set hold [dict get $figures hold_ps]
    set hold2 [dict get $figures hold2_ps]
    set margin [expr {[dict get $figures window1_ps] - $hold}]
    set ratio [expr {[dict get $figures window2_ps] / ($hold + $hold2)}]
    list [expr {abs([dict get $figures window_minus_hold_ps] - $margin) < 0.01}] \
        [expr {abs([dict get $figures window2_over_holds] - $ratio) < 1e-4}]
}

# Start the operating point at the level with the shorter hold, so that a bench that measures from
# it reads the shorter hold
test windows-dsff-zero-longer {with the longer holds from a stored 0, dsff_windows prints them} -body {
    set figures [model_run dsff_windows zero_longer 120 90 1]
    list [hold_misses $figures {hold_from_zero_ps 120 hold_from_one_ps 90 hold_ps 120 \
        hold2_from_zero_ps 120 hold2_from_one_ps 90 hold2_ps 120}] [dsff_arithmetic $figures]
} -result {{} {1 1}}

test windows-dsff-one-longer {with the longer holds from a stored 1, dsff_windows prints them} -body {
    set figures [model_run dsff_windows one_longer 100 130 0]
    list [hold_misses $figures {hold_from_zero_ps 100 hold_from_one_ps 130 hold_ps 130 \
        hold2_from_zero_ps 100 hold2_from_one_ps 130 hold2_ps 130}] [dsff_arithmetic $figures]
} -result {{} {1 1}}

# Lose the first edge with Q at the other level, so that every run starts from the wrong level
set dsff_holds {hold_from_zero_ps hold_from_one_ps hold_ps window_minus_hold_ps \
    hold2_from_zero_ps hold2_from_one_ps hold2_ps window2_over_holds}

test windows-dsff-no-zero {a first edge that stores no 0 leaves every hold from a stored 0 and both longer holds unprinted} -body {
    printed [model_run dsff_windows no_zero 120 90 1 1] $dsff_holds
} -result {0 1 0 0 0 1 0 0}

test windows-dsff-no-one {a first edge that stores no 1 leaves every hold from a stored 1 and both longer holds unprinted} -body {
    printed [model_run dsff_windows no_one 90 120 0 1] $dsff_holds
} -result {1 0 0 0 1 0 0 0}

test windows-sdff-zero-longer {with the longer hold from a stored 0, sdff_windows prints it} -body {
    set figures [model_run sdff_windows zero_longer 120 90 1]
    set margin [expr {[dict get $figures window_ps] - [dict get $figures hold_ps]}]
    list [hold_misses $figures {hold_from_zero_ps 120 hold_from_one_ps 90 hold_ps 120}] \
        [expr {abs([dict get $figures window_minus_hold_ps] - $margin) < 0.01}]
} -result {{} 1}

test windows-sdff-one-longer {with the longer hold from a stored 1, sdff_windows prints it} -body {
    set figures [model_run sdff_windows one_longer 100 130 0]
    set margin [expr {[dict get $figures window_ps] - [dict get $figures hold_ps]}]
    list [hold_misses $figures {hold_from_zero_ps 100 hold_from_one_ps 130 hold_ps 130}] \
        [expr {abs([dict get $figures window_minus_hold_ps] - $margin) < 0.01}]
} -result {{} 1}

set sdff_holds {hold_from_zero_ps hold_from_one_ps hold_ps window_minus_hold_ps}

test windows-sdff-no-zero {a first edge that stores no 0 leaves the hold from a stored 0 and the longer hold unprinted} -body {
    printed [model_run sdff_windows no_zero 120 90 1 1] $sdff_holds
} -result {0 1 0 0}

test windows-sdff-no-one {a first edge that stores no 1 leaves the hold from a stored 1 and the longer hold unprinted} -body {
    printed [model_run sdff_windows no_one 90 120 0 1] $sdff_holds
} -result {1 0 0 0}

file delete -force $scratch
cleanupTests
