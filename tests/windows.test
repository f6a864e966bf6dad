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
# at the operating point, with lost set the first edge stores nothing, close is the time in ps
# after the edge at which the S2 window of gs_dsff_1 closes, late is how long after that close the
# model still counts D high, and shift in ps closes the windows that much sooner while Q is low.
proc model_run {bench name zero one power_up {lost 0} {close 510} {late 0} {shift 0}} {
    global root scratch
    set folder [file join $scratch $bench.$name]
    file mkdir $folder
    set handle [open [file join $root tests cases windows cells.spice]]
    set text [string map [list @HOLD_ZERO@ ${zero}p @HOLD_ONE@ ${one}p @POWER_UP@ $power_up \
        @ARMED@ [expr {$lost ? "1n" : "0"}] @S2_CLOSE@ ${close}p @S2_LATE@ ${late}p \
        @ZERO_SHIFT@ ${shift}p] [read $handle]]
    close $handle
    set cells [file join $folder cells.spice]
    set handle [open $cells w]
    puts -nonewline $handle $text
    close $handle
    set figures [bench::model_figures $root $bench $cells $folder]
    dict for {figure value} $figures {
        if {[regexp {hold|window|capture|clock_high} $figure] || $figure eq "separation_ps"} {puts "    $figure = $value"}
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
# D rises for the S2 holds one S1 hold after CLKD, within 2 ps of the printed figures.
proc dsff_arithmetic {figures} {
    set hold [dict get $figures hold_ps]
    set hold2 [dict get $figures hold2_ps]
    set rise [expr {[dict get $figures separation_ps] + $hold}]
    set margin [expr {[dict get $figures window1_ps] - $hold}]
    set ratio [expr {[dict get $figures window2_ps] / ($hold + $hold2)}]
    list [expr {abs([dict get $figures hold2_rise_ps] - $rise) <= 2.0}] \
        [expr {abs([dict get $figures window_minus_hold_ps] - $margin) < 0.01}] \
        [expr {abs([dict get $figures window2_over_holds] - $ratio) < 1e-4}]
}

# Start the operating point at the level with the shorter hold, so that a bench that measures from
# it reads the shorter hold
test windows-dsff-zero-longer {with the longer holds from a stored 0, dsff_windows raises D after the longer S1 hold and prints them} -body {
    set figures [model_run dsff_windows zero_longer 120 90 1]
    list [hold_misses $figures {hold_from_zero_ps 120 hold_from_one_ps 90 hold_ps 120 hold2_rise_ps 350 \
        hold2_from_zero_ps 120 hold2_from_one_ps 90 hold2_ps 120}] [dsff_arithmetic $figures]
} -result {{} {1 1 1}}

test windows-dsff-one-longer {with the longer holds from a stored 1, dsff_windows raises D after the longer S1 hold and prints them} -body {
    set figures [model_run dsff_windows one_longer 100 130 0]
    list [hold_misses $figures {hold_from_zero_ps 100 hold_from_one_ps 130 hold_ps 130 hold2_rise_ps 360 \
        hold2_from_zero_ps 100 hold2_from_one_ps 130 hold2_ps 130}] [dsff_arithmetic $figures]
} -result {{} {1 1 1}}

# Leave the S2 window 143 ps after D rises, 6 ps more than the S2 hold of 137 ps
test windows-dsff-s2-fits {an S2 hold 6 ps shorter than the S2 window left after D rises is printed} -body {
    set figures [model_run dsff_windows s2_fits 137 100 1]
    list [hold_misses $figures {hold_ps 137 hold2_rise_ps 367 hold2_from_zero_ps 137 hold2_from_one_ps 100 \
        hold2_ps 137}] [dsff_arithmetic $figures]
} -result {{} {1 1 1}}

set dsff_holds {hold_from_zero_ps hold_from_one_ps hold_ps window_minus_hold_ps hold2_rise_ps \
    hold2_from_zero_ps hold2_from_one_ps hold2_ps window2_over_holds}

# Leave the S2 window 137 ps after D rises, 6 ps less than the S2 hold of 143 ps
test windows-dsff-s2-short-zero {an S2 hold from a stored 0 longer than the S2 window left after D rises is not found} -body {
    set figures [model_run dsff_windows s2_short_zero 143 100 1]
    list [hold_misses $figures {hold_ps 143 hold2_rise_ps 373 hold2_from_one_ps 100}] [printed $figures $dsff_holds]
} -result {{} {1 1 1 1 1 0 1 0 0}}

test windows-dsff-s2-short-one {an S2 hold from a stored 1 longer than the S2 window left after D rises is not found} -body {
    set figures [model_run dsff_windows s2_short_one 100 143 0]
    list [hold_misses $figures {hold_ps 143 hold2_rise_ps 373 hold2_from_zero_ps 100}] [printed $figures $dsff_holds]
} -result {{} {1 1 1 1 1 1 0 0 0}}

# Close the S2 window 35 ps after D rises, within D's 40 ps ramp
test windows-dsff-s2-no-ramp {an S2 window that closes within D's ramp after it rises leaves every S2 hold and the ratio unprinted} -body {
    set figures [model_run dsff_windows s2_no_ramp 120 90 1 0 385]
    list [hold_misses $figures {hold_ps 120 hold2_rise_ps 350}] [printed $figures $dsff_holds]
} -result {{} {1 1 1 1 1 0 0 0 0}}

# Lose the first edge with Q at the other level, so that every run starts from the wrong level
test windows-dsff-no-zero {a first edge that stores no 0 leaves the S1 hold from a stored 0 and every figure of the S2 holds unprinted} -body {
    printed [model_run dsff_windows no_zero 120 90 1 1] $dsff_holds
} -result {0 1 0 0 0 0 0 0 0}

test windows-dsff-no-one {a first edge that stores no 1 leaves the S1 hold from a stored 1 and every figure of the S2 holds unprinted} -body {
    printed [model_run dsff_windows no_one 90 120 0 1] $dsff_holds
} -result {1 0 0 0 0 0 0 0 0}

# Set the S1 hold from a stored 0 5 ps past D falling 20 ps before CLKD rises
test windows-dsff-s1-past-bracket {an S1 hold past its bracket leaves every figure of the S2 holds unprinted} -body {
    printed [model_run dsff_windows s1_past_bracket 215 90 1] $dsff_holds
} -result {0 1 0 0 0 0 0 0 0}

# Read the latest stored rise of D, or an empty string where none was printed
proc rise_hold {figures} {
    if {![dict exists $figures rise_hold_ps]} {return ""}
    return [dict get $figures rise_hold_ps]
}

# Check the latest rise against the model's count end less its hold from a stored 0
proc rise_within {figures expected} {
    set value [rise_hold $figures]
    expr {$value ne "" && abs($value - $expected) <= 2.0}
}

test windows-dsff-rise-hold {D rising up to the S2 close less the hold from a stored 0 is stored} -body {
    rise_within [model_run dsff_windows rise_hold 120 90 1] 390
} -result 1

# Place the latest rise 5 ps either side of the edge
test windows-dsff-rise-at-edge {a hold from a stored 0 5 ps shorter than the S2 close gives a latest rise 5 ps after the edge} -body {
    rise_within [model_run dsff_windows rise_at_edge 505 90 1] 5
} -result 1

test windows-dsff-rise-before-edge {a hold from a stored 0 5 ps longer than the S2 close leaves D rising at the edge unstored and prints no rise hold} -body {
    rise_hold [model_run dsff_windows rise_before_edge 515 90 1]
} -result {}

# Count D past the S2 close, so that the latest rise falls 5 ps either side of the bracket's end
test windows-dsff-rise-inside-bracket {a latest rise 95 ps after the S2 close is printed} -body {
    rise_within [model_run dsff_windows rise_inside_bracket 90 120 1 0 510 185] 605
} -result 1

test windows-dsff-rise-past-bracket {a latest rise 105 ps after the S2 close stores D rising at the bracket's end and prints no rise hold} -body {
    rise_hold [model_run dsff_windows rise_past_bracket 90 120 1 0 510 195]
} -result {}

# Close the S2 window so that D rising 100 ps later ends its ramp 5 ps either side of CLK falling
test windows-dsff-rise-clock-fits {a bracket whose D ramp ends 5 ps before CLK falls is run} -body {
    rise_within [model_run dsff_windows rise_clock_fits 120 90 1 0 1395] 1275
} -result 1

test windows-dsff-rise-clock-short {a bracket whose D ramp ends 5 ps after CLK falls is not run and prints no rise hold} -body {
    rise_hold [model_run dsff_windows rise_clock_short 120 90 1 0 1405]
} -result {}

test windows-dsff-rise-no-zero {a first edge that stores no 0 prints no rise hold} -body {
    rise_hold [model_run dsff_windows rise_no_zero 120 90 1 1]
} -result {}

# List the windows that are missing or more than 0.5 ps from the model's
proc window_misses {figures expected} {
    set misses {}
    dict for {figure value} $expected {
        if {![dict exists $figures $figure] || abs([dict get $figures $figure] - $value) > 0.5} {
            lappend misses $figure
        }
    }
    return $misses
}

# Start the operating point at the level with the longer windows, so that a bench that measures them
# from it reads the longer windows
test windows-dsff-window-zero-shorter {with the shorter windows from a stored 0, dsff_windows prints them and builds its figures on them} -body {
    set figures [model_run dsff_windows window_zero_shorter 120 90 1 0 510 0 15]
    list [window_misses $figures {window1_from_zero_ps 225 window1_from_one_ps 240 window1_ps 225 \
        window2_from_zero_ps 265 window2_from_one_ps 280 window2_ps 265 set_clock_high_ps 495}] \
        [dsff_arithmetic $figures]
} -result {{} {1 1 1}}

test windows-dsff-window-one-shorter {with the shorter windows from a stored 1, dsff_windows prints them and builds its figures on them} -body {
    set figures [model_run dsff_windows window_one_shorter 100 130 0 0 510 0 -15]
    list [window_misses $figures {window1_from_zero_ps 255 window1_from_one_ps 240 window1_ps 240 \
        window2_from_zero_ps 295 window2_from_one_ps 280 window2_ps 280 set_clock_high_ps 510}] \
        [dsff_arithmetic $figures]
} -result {{} {1 1 1}}

# Leave the shorter S2 window 131 ps after D rises, 6 ps less than the S2 hold of 137 ps, and the
# longer 143 ps
test windows-dsff-s2-shorter-window {an S2 hold that fits only the longer S2 window is not found} -body {
    set figures [model_run dsff_windows s2_shorter_window 137 100 1 0 510 0 12]
    list [hold_misses $figures {hold_ps 137 hold2_rise_ps 367 hold2_from_one_ps 100}] [printed $figures $dsff_holds]
} -result {{} {1 1 1 1 1 0 1 0 0}}

set dsff_windows {window1_from_zero_ps window1_from_one_ps window1_ps window2_from_zero_ps window2_from_one_ps \
    window2_ps set_clock_high_ps window_minus_hold_ps window2_over_holds s1_capture s2_capture}

test windows-dsff-windows-no-zero {a first edge that stores no 0 leaves the windows from a stored 0, the shorter windows and the figures built on them unprinted} -body {
    printed [model_run dsff_windows windows_no_zero 120 90 1 1] $dsff_windows
} -result {0 1 0 0 1 0 0 0 0 0 0}

test windows-dsff-windows-no-one {a first edge that stores no 1 leaves the windows from a stored 1, the shorter windows and the figures built on them unprinted} -body {
    printed [model_run dsff_windows windows_no_one 90 120 0 1] $dsff_windows
} -result {1 0 0 1 0 0 0 0 0 0 0}

# Delay both closes after a stored 0 by 3.7 ns more, past the end of the run even for the first edge
test windows-dsff-window-open {windows that do not close after a stored 0 leave every figure built on them unprinted, and the S1 hold printed} -body {
    set figures [model_run dsff_windows window_open 120 90 1 0 510 0 -3700]
    list [printed $figures $dsff_windows] [printed $figures {hold_ps hold2_ps rise_hold_ps}]
} -result {{0 1 0 0 1 0 0 0 0 0 0} {1 0 0}}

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

# Start the operating point at the level with the longer window
test windows-sdff-window-zero-shorter {with the shorter window from a stored 0, sdff_windows prints it and sets the hold against it} -body {
    set figures [model_run sdff_windows window_zero_shorter 120 90 1 0 510 0 15]
    set margin [expr {[dict get $figures window_ps] - [dict get $figures hold_ps]}]
    list [window_misses $figures {window_from_zero_ps 125 window_from_one_ps 140 window_ps 125}] \
        [expr {abs([dict get $figures window_minus_hold_ps] - $margin) < 0.01}]
} -result {{} 1}

test windows-sdff-window-one-shorter {with the shorter window from a stored 1, sdff_windows prints it and sets the hold against it} -body {
    set figures [model_run sdff_windows window_one_shorter 100 130 0 0 510 0 -15]
    set margin [expr {[dict get $figures window_ps] - [dict get $figures hold_ps]}]
    list [window_misses $figures {window_from_zero_ps 155 window_from_one_ps 140 window_ps 140}] \
        [expr {abs([dict get $figures window_minus_hold_ps] - $margin) < 0.01}]
} -result {{} 1}

set sdff_windows {window_from_zero_ps window_from_one_ps window_ps window_minus_hold_ps}

test windows-sdff-windows-no-zero {a first edge that stores no 0 leaves the window from a stored 0, the shorter window and window_minus_hold_ps unprinted} -body {
    printed [model_run sdff_windows windows_no_zero 120 90 1 1] $sdff_windows
} -result {0 1 0 0}

test windows-sdff-windows-no-one {a first edge that stores no 1 leaves the window from a stored 1, the shorter window and window_minus_hold_ps unprinted} -body {
    printed [model_run sdff_windows windows_no_one 90 120 0 1] $sdff_windows
} -result {1 0 0 0}

# Delay the close after a stored 0 by 3.7 ns more, past the end of the run even for the first edge
test windows-sdff-window-open {a window that does not close after a stored 0 leaves window_ps and window_minus_hold_ps unprinted, and the hold printed} -body {
    set figures [model_run sdff_windows window_open 120 90 1 0 510 0 -3700]
    list [printed $figures $sdff_windows] [printed $figures {hold_ps}]
} -result {{0 1 0 0} 1}

file delete -force $scratch
cleanupTests
