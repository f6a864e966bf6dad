# Test suite runner

set test_dir [file dirname [file normalize [info script]]]
set misses_path [file join $test_dir misses]
source [file join $test_dir phase.tcl]

# Tally the transients of every ngspice that the tests start
if {![info exists env(NGSPICE_TALLY)]} {
    set env(NGSPICE_TALLY) [file join [file dirname $test_dir] build tests ngspice_[pid].tally]
    set env(PATH) "[file join $test_dir tally]:$env(PATH)"
    file mkdir [file dirname $env(NGSPICE_TALLY)]
    file delete $env(NGSPICE_TALLY)
}
set run_start [clock milliseconds]
set run_cpu [phase::cpu]
set run_runs [phase::tally $env(NGSPICE_TALLY)]

set totals(passed) 0
set totals(failed) 0
set totals(missed) 0
set totals(skipped) 0
set problems {}

# Read the known misses and their results
set misses [dict create]
set seen [dict create]
if {[file exists $misses_path]} {
    if {[catch {open $misses_path} channel]} {
        puts "cannot read tests/misses: $channel"
        lappend problems "tests/misses could not be read"
    } else {
        set number 0
        while {[gets $channel line] >= 0} {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            if {![regexp {^([A-Za-z0-9_.:+-]+)\s+(.+)$} $line -> name result]} {
                puts "tests/misses line $number is not a test name and its result: $line"
                lappend problems "tests/misses line $number is garbled"
                continue
            }
            dict set misses $name $result
        }
        close $channel
    }
}

# Take the result of a failed test from its report
# A wrong result alone leaves a result block with nothing reported after it. An error,
# a wrong return code or a failed cleanup gives an empty string.
proc failed_result {detail} {
    set start "---- Result was:\n"
    set end "\n---- Result should have been"
    set first [string first $start $detail]
    set last [string first $end $detail]
    if {$first < 0 || $last < $first} {return ""}

    set rest [string range $detail [expr {$last + [string length $end]}] end]
    if {[regexp -line {^---- } $rest]} {return ""}
    return [string range $detail [expr {$first + [string length $start]}] [expr {$last - 1}]]
}

# Record one test result
proc record {name outcome detail} {
    global counts misses seen

    set listed [dict exists $misses $name]
    if {$listed} {
        dict set seen $name 1
    }

    switch -- $outcome {
        passed {
            incr counts(passed)
            if {$listed} {
                puts "  passes now, drop from tests/misses: $name"
            }
        }
        failed {
            set result [failed_result $detail]
            if {$listed && $result eq [dict get $misses $name]} {
                incr counts(missed)
                puts "  known miss: $name"
            } else {
                incr counts(failed)
                puts "  FAILED $name"
                if {$listed} {
                    puts "    expected by tests/misses: [dict get $misses $name]"
                    if {$result eq ""} {
                        puts "    came: no result, see below"
                    } else {
                        puts "    came: $result"
                    }
                }
                foreach line [split [string trim $detail] "\n"] {
                    puts [string trimright "    $line"]
                }
            }
        }
        default {
            incr counts(skipped)
        }
    }
    flush stdout
}

# Refuse exit in test files
# A test file that calls exit would end the whole run, so it raises an error instead.
proc refuse_exit {args} {
    error "test file called exit"
}

# Prepare a child interpreter
# Failure details are buffered so that only unlisted failures print them. The
# original test command stays in the tcltest namespace because it calls tcltest
# helpers unqualified.
set child_setup {
    set ::argv {}
    set ::argc 0
    package require tcltest 2.5
    tcltest::configure -verbose {body error}

    # Capture tcltest output
    namespace eval ::runner {
        variable output ""
    }

    proc ::runner::capture {command channel args} {
        variable output
        switch -- $command {
            initialize {return {initialize finalize watch write}}
            write {
                set data [lindex $args 0]
                append output $data
                return [string length $data]
            }
        }
        return
    }

    set ::runner::channel [chan create write ::runner::capture]
    chan configure $::runner::channel -buffering none -translation lf -encoding utf-8

    # Point tcltest at the buffer
    # tcltest::outputChannel only takes file names, so its variables are set directly.
    set ::tcltest::outputChannel $::runner::channel
    set ::tcltest::errorChannel $::runner::channel

    # Wrap the test command
    rename ::tcltest::test ::tcltest::RunnerTest
    proc ::tcltest::test {name description args} {
        upvar #0 ::tcltest::numTests numbers
        set passed $numbers(Passed)
        set failed $numbers(Failed)
        set ::runner::output ""

        uplevel 1 [list ::tcltest::RunnerTest $name $description {*}$args]

        if {$numbers(Failed) > $failed} {
            set outcome failed
        } elseif {$numbers(Passed) > $passed} {
            set outcome passed
        } else {
            set outcome skipped
        }
        ::runner::report $name $outcome [encoding convertfrom utf-8 $::runner::output]
        return
    }
}

# Run each test file
set test_files [lsort [glob -nocomplain -directory $test_dir *.test]]
if {[llength $test_files] == 0} {
    puts "no test files in tests/"
}

foreach path $test_files {
    set file_name [file tail $path]
    array set counts {passed 0 failed 0 missed 0 skipped 0}
    set file_start [clock milliseconds]
    set file_cpu [phase::cpu]
    set file_runs [phase::tally $env(NGSPICE_TALLY)]

    set child [interp create]
    $child hide exit
    interp alias $child exit {} refuse_exit
    interp alias $child ::runner::report {} record
    $child eval $child_setup

    if {[catch {$child eval [list source $path]} message]} {
        puts "  could not source $file_name: $message"
        lappend problems "$file_name could not be sourced"
    }
    interp delete $child

    set line "$file_name: $counts(passed) passed, $counts(failed) failed"
    if {$counts(missed) > 0} {append line ", $counts(missed) known misses"}
    if {$counts(skipped) > 0} {append line ", $counts(skipped) skipped"}
    puts $line
    puts [format "%s: %d ngspice runs, %.0f s wall, %.0f s CPU" $file_name \
        [expr {[phase::tally $env(NGSPICE_TALLY)] - $file_runs}] \
        [expr {([clock milliseconds] - $file_start) / 1000.0}] [expr {[phase::cpu] - $file_cpu}]]
    flush stdout

    foreach key {passed failed missed skipped} {
        incr totals($key) $counts($key)
    }
}

# Report entries that never ran
dict for {name result} $misses {
    if {![dict exists $seen $name]} {
        puts "tests/misses lists a test that did not run: $name"
    }
}

# Summarise the run
if {$totals(passed) + $totals(failed) + $totals(missed) == 0} {
    lappend problems "no test ran"
}
foreach problem $problems {
    puts "run failed: $problem"
}
if {$totals(skipped) > 0} {
    puts "skipped: $totals(skipped)"
}
puts "known misses: $totals(missed)"
puts [format "ngspice runs: %d, %.0f s wall, %.0f s CPU" [expr {[phase::tally $env(NGSPICE_TALLY)] - $run_runs}] \
    [expr {([clock milliseconds] - $run_start) / 1000.0}] [expr {[phase::cpu] - $run_cpu}]]
puts "$totals(passed) passed, $totals(failed) failed"

exit [expr {$totals(failed) > 0 || [llength $problems] > 0}]
