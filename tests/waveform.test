# Waveform measurements

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches waveform.tcl]
set waves [file join $here cases waves]

test waveform-rise-1 {a rising crossing is interpolated} -body {
    set wave [waveform::read [file join $waves edges.txt]]
    format %.4e [waveform::crossing $wave v(a) 0.9 rise]
} -result 1.5000e-09

test waveform-fall-1 {a falling crossing is interpolated} -body {
    set wave [waveform::read [file join $waves edges.txt]]
    format %.4e [waveform::crossing $wave v(b) 0.9 fall]
} -result 1.5000e-09

test waveform-edge-swapped {a rising search does not find a falling edge} -body {
    set wave [waveform::read [file join $waves edges.txt]]
    waveform::crossing $wave v(b) 0.9 rise
} -returnCodes error -match glob -result {*never makes a rise crossing*}

test waveform-after-1 {a crossing before the start time is skipped} -body {
    set wave [waveform::read [file join $waves peaks.txt]]
    format %.4e [waveform::crossing $wave v(a) 0.5 rise 1.5e-9]
} -result 2.5000e-09

test waveform-level-exact {a sample exactly on the level counts as the crossing} -body {
    set wave [waveform::read [file join $waves edges.txt]]
    format %.4e [waveform::crossing $wave v(a) 1.6 rise]
} -result 2.0000e-09

test waveform-level-past {a level 0.001 V past the last sample is never crossed} -body {
    set wave [waveform::read [file join $waves edges.txt]]
    waveform::crossing $wave v(a) 1.801 rise
} -returnCodes error -match glob -result {*never makes a rise crossing*}

test waveform-at-1 {a value between samples is interpolated} -body {
    set wave [waveform::read [file join $waves edges.txt]]
    format %.3f [waveform::at $wave v(a) 1.5e-9]
} -result 0.900

test waveform-at-end {a time past the last sample fails} -body {
    set wave [waveform::read [file join $waves edges.txt]]
    waveform::at $wave v(a) 3.001e-9
} -returnCodes error -match glob -result {*ends before*}

test waveform-peak-early {the greatest value is found when it comes first} -body {
    waveform::peak [waveform::read [file join $waves peaks.txt]] v(a) 0 4e-9
} -result 0.9

test waveform-peak-late {the greatest value is found when it comes last} -body {
    waveform::peak [waveform::read [file join $waves peaks_late.txt]] v(a) 0 4e-9
} -result 1.1

test waveform-peak-window {samples outside the window are left out} -body {
    waveform::peak [waveform::read [file join $waves peaks.txt]] v(a) 1.5e-9 4e-9
} -result 0.7

test waveform-peak-empty {a window with no sample fails} -body {
    waveform::peak [waveform::read [file join $waves peaks.txt]] v(a) 1.1e-9 1.9e-9
} -returnCodes error -match glob -result {*has no sample*}

test waveform-peak-past-end {a range past the last sample fails} -body {
    waveform::peak [waveform::read [file join $waves stopped.txt]] v(a) 0 10e-6
} -returnCodes error -result {v(a) covers 0 to 2e-6, not 0 to 10e-6}

test waveform-peak-before-start {a range from before the first sample fails} -body {
    waveform::peak [waveform::read [file join $waves delayed.txt]] v(a) 0.5e-6 2e-6
} -returnCodes error -result {v(a) covers 1e-6 to 2e-6, not 0.5e-6 to 2e-6}

test waveform-peak-inside {a range just inside the waveform is read} -body {
    set peak [waveform::peak [waveform::read [file join $waves delayed.txt]] v(a) 1.001e-6 1.999e-6]
    puts "    peak from 1.001 us to 1.999 us: $peak"
    set peak
} -result 1.4

# Pass the 2 us end by 1e-14 s and by 3e-14 s, either side of the 2e-14 s slack
test waveform-peak-rounding {a range 1e-14 s past the last sample is read} -body {
    set peak [waveform::peak [waveform::read [file join $waves stopped.txt]] v(a) 0 2.00000001e-6]
    puts "    peak to 2.00000001 us: $peak"
    set peak
} -result 1.2

test waveform-peak-past-rounding {a range 3e-14 s past the last sample fails} -body {
    waveform::peak [waveform::read [file join $waves stopped.txt]] v(a) 0 2.00000003e-6
} -returnCodes error -match glob -result {v(a) covers 0 to 2e-6, not *}

test waveform-peak-stop-time {a range to the stop time reads the last sample as printed} -body {
    set peak [waveform::peak [waveform::read [file join $waves printed.txt]] v(a) 2.7e-9 10.003e-6]
    puts "    peak to 10.003 us: $peak"
    set peak
} -result 0.5

test waveform-at-before-start {a time before the first sample fails} -body {
    waveform::at [waveform::read [file join $waves delayed.txt]] v(a) 0.5e-6
} -returnCodes error -result {v(a) starts after 0.5e-6}

test waveform-at-first {a time exactly on the first sample reads it} -body {
    set value [waveform::at [waveform::read [file join $waves delayed.txt]] v(a) 1e-6]
    puts "    v(a) at 1 us: $value"
    format %.3f $value
} -result 0.800

test waveform-at-last {a time exactly on the last sample reads it} -body {
    set value [waveform::at [waveform::read [file join $waves stopped.txt]] v(a) 2e-6]
    puts "    v(a) at 2 us: $value"
    format %.3f $value
} -result 0.300

test waveform-at-start-rounding {a time 1e-14 s before the first sample reads it} -body {
    format %.3f [waveform::at [waveform::read [file join $waves delayed.txt]] v(a) 0.99999999e-6]
} -result 0.800

test waveform-at-before-rounding {a time 3e-14 s before the first sample fails} -body {
    waveform::at [waveform::read [file join $waves delayed.txt]] v(a) 0.99999997e-6
} -returnCodes error -result {v(a) starts after 0.99999997e-6}

test waveform-at-end-rounding {a time 1e-14 s past the last sample reads it} -body {
    format %.3f [waveform::at [waveform::read [file join $waves stopped.txt]] v(a) 2.00000001e-6]
} -result 0.300

test waveform-at-past-rounding {a time 3e-14 s past the last sample fails} -body {
    waveform::at [waveform::read [file join $waves stopped.txt]] v(a) 2.00000003e-6
} -returnCodes error -result {v(a) ends before 2.00000003e-6}

test waveform-after-end {a crossing search from past the last sample fails} -body {
    waveform::crossing [waveform::read [file join $waves edges.txt]] v(a) 0.9 rise 3.001e-9
} -returnCodes error -result {v(a) ends before 3.001e-9}

test waveform-after-last {a crossing search from the last sample finds none} -body {
    waveform::crossing [waveform::read [file join $waves edges.txt]] v(a) 0.9 rise 3e-9
} -returnCodes error -match glob -result {*never makes a rise crossing*}

test waveform-missing {a missing file fails} -body {
    waveform::read [file join $waves absent.txt]
} -returnCodes error -match glob -result {no waveform file*}

test waveform-garbled {a value that is not a number fails} -body {
    waveform::read [file join $waves garbled.txt]
} -returnCodes error -match glob -result {*garbled value*}

test waveform-short-row {a row with a missing value fails} -body {
    waveform::read [file join $waves short_row.txt]
} -returnCodes error -match glob -result {*garbled row*}

test waveform-backwards {time that goes back fails} -body {
    waveform::read [file join $waves backwards.txt]
} -returnCodes error -match glob -result {*goes back in time*}

test waveform-no-vector {an unknown vector fails} -body {
    waveform::at [waveform::read [file join $waves edges.txt]] v(c) 1e-9
} -returnCodes error -match glob -result {waveform has no vector v(c)}

cleanupTests
