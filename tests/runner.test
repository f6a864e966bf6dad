# Test suite runner

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases runner]
set scratch [file join $root build tests runner_[pid]]
file mkdir $scratch

# Run a copy of the runner beside one case file and one misses file
# Only the lines that count a test or fail the run are kept, with the closing line last.
proc run_case {name case misses} {
    global here cases scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    file copy -force [file join $here all.tcl] [file join $folder all.tcl]
    file copy -force [file join $here phase.tcl] [file join $folder phase.tcl]
    file copy -force [file join $cases $case] [file join $folder case.test]
    file copy -force [file join $cases $misses] [file join $folder misses]

    set status 0
    if {[catch {exec [info nameofexecutable] [file join $folder all.tcl] 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {error "runner did not run: $output"}
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    puts "    runner on $case with $misses: exit status $status"

    set lines {}
    foreach line [split $output "\n"] {
        set line [string trim $line]
        if {[regexp {^(known miss:|FAILED|expected by|came:|passes now|tests/misses|run failed)} $line]} {
            lappend lines $line
        }
    }
    lappend lines [lindex [split [string trim $output] "\n"] end]
    return [list $status $lines]
}

test runner-miss-recorded {a listed miss giving its recorded result is a known miss} -body {
    run_case recorded recorded.test misses
} -result {0 {{known miss: case-short} {1 passed, 0 failed}}}

test runner-miss-error {a listed miss raising an error fails} -body {
    run_case error error.test misses
} -result {1 {{FAILED case-short} {expected by tests/misses: 1} {came: no result, see below} {1 passed, 1 failed}}}

test runner-miss-other {a listed miss giving another value fails} -body {
    run_case other other.test misses
} -result {1 {{FAILED case-short} {expected by tests/misses: 1} {came: 2} {1 passed, 1 failed}}}

test runner-miss-no-result {a misses line without a result fails the run} -body {
    run_case no_result pass.test misses_no_result
} -result {1 {{tests/misses line 4 is not a test name and its result: case-short} {run failed: tests/misses line 4 is garbled} {2 passed, 0 failed}}}

test runner-miss-passes {a listed test that passes now is reported} -body {
    run_case passes pass.test misses
} -result {0 {{passes now, drop from tests/misses: case-short} {2 passed, 0 failed}}}

file delete -force $scratch
cleanupTests
