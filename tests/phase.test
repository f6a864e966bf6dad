# Phase times and ngspice tallies

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests phase.tcl]
set cases [file join $root tests cases phase]
set scratch [file join $root build tests phase_[pid]]
file mkdir $scratch

# Write a file of a log tree in the scratch folder
# Logs are written here rather than kept as cases, since the repository ignores *.log.
proc write_log {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set transient "Doing analysis at TEMP = 25.000000 and TNOM = 25.000000\n\nInitial Transient Solution\n--------------------------\n"
set logs [file join $scratch logs]
write_log [file join $logs spec deck tt run.log] "Circuit: bench\n\n$transient\n$transient"
write_log [file join $logs spec deck tt post.log] "a post script that quotes a count\nruns = 40\n"
write_log [file join $logs spec command tt command.log] "\[dsff_set\] running 9 jobs\nerrors_1to0_narrow = 0\nruns = 12\n"
write_log [file join $logs faults short run spec command tt command.log] "runs = 5\n"

# Write a deck of two transients
set deck [file join $scratch two.spice]
write_log $deck "two transients\nV1 a 0 pulse(0 1 1n 1n 1n 1n 4n)\nR1 a b 1k\nC1 b 0 1p\n.control\nset num_threads=1\ntran 10p 5n\ntran 10p 5n\necho tally-check\n.endc\n.end\n"

test phase-tally {a tally file's counts are summed and blank lines skipped} -body {
    phase::tally [file join $cases tally.txt]
} -result 7

test phase-tally-absent {a tally that no ngspice wrote counts none} -body {
    phase::tally [file join $scratch no_tally.txt]
} -result 0

test phase-tally-garbled {a garbled count in a tally fails} -body {
    phase::tally [file join $cases garbled_tally.txt]
} -returnCodes error -match glob -result {*garbled count: four}

test phase-logged {transients of deck logs and run counts of bench commands, faults included, are summed} -body {
    phase::logged $logs
} -result 19

test phase-logged-missing {a missing log folder fails} -body {
    phase::logged [file join $scratch no_logs]
} -returnCodes error -match glob -result {no log folder *}

test phase-logged-garbled {a garbled run count of a bench command fails} -body {
    write_log [file join $scratch garbled spec command tt command.log] "runs = many\n"
    phase::logged [file join $scratch garbled]
} -returnCodes error -match glob -result {*garbled run count: runs = many}

# Run the tally in front of ngspice on a deck of two transients
test phase-ngspice-tally {ngspice behind the tally counts each transient and keeps its output} -body {
    set tally [file join $scratch two.tally]
    set output [exec env NGSPICE_TALLY=$tally [file join $root tests tally ngspice] -b $deck 2>@1]
    puts "    tally [phase::tally $tally]"
    list [phase::tally $tally] [regexp -line {^tally-check$} $output]
} -result {2 1}

# Drive ngspice in pipe mode as the error-map workers do
# A line held back would leave the reader waiting for ever, so the wait is cut off after 60 s.
test phase-ngspice-pipe {ngspice behind the tally answers a command in pipe mode while its input is open} -body {
    set tally [file join $scratch pipe.tally]
    set channel [open |[list env NGSPICE_TALLY=$tally [file join $root tests tally ngspice] -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -blocking 0
    puts $channel "echo @@ready"
    set ::answer ""
    fileevent $channel readable [list apply {{channel} {
        while {[gets $channel line] >= 0} {
            if {$line eq "@@ready"} {set ::answer ready}
        }
        if {[eof $channel]} {set ::answer ended}
    }} $channel]
    set guard [after 60000 {set ::answer "no answer"}]
    vwait ::answer
    after cancel $guard
    puts $channel quit
    fconfigure $channel -blocking 1
    catch {close $channel}
    puts "    pipe mode: $::answer, tally [phase::tally $tally]"
    list $::answer [phase::tally $tally]
} -result {ready 2}

test phase-ngspice-status {ngspice behind the tally keeps its exit status} -body {
    set tally [file join $scratch missing.tally]
    set status 0
    if {[catch {exec env NGSPICE_TALLY=$tally [file join $root tests tally ngspice] -b [file join $scratch no_deck.spice] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    puts "    exit status $status"
    expr {$status != 0}
} -result 1

# Keep the runner's own tally, which a phase replaces in this process
test phase-run {a phase counts its transients and keeps the command's exit status} -setup {
    set saved [list $env(PATH) [info exists env(NGSPICE_TALLY)] [array get env NGSPICE_TALLY]]
} -cleanup {
    lassign $saved env(PATH) had tally
    unset -nocomplain env(NGSPICE_TALLY)
    if {$had} {array set env $tally}
} -body {
    set status [phase::run unit "" [list sh -c "ngspice -b $deck > /dev/null; exit 3"]]
    set handle [open [file join $phase::folder unit.txt]]
    set line [read $handle]
    close $handle
    list $status [regexp {^unit: 2 ngspice runs, \d+ s wall, [0-9.]+ CPU-minutes, exit 3$} [string trim $line]]
} -result {3 1}

test phase-summary-garbled {a garbled phase record fails the summary} -body {
    write_log [file join $phase::folder unit_garbled.txt] "unit_garbled: many ngspice runs\n"
    phase::summary unit_garbled
} -returnCodes error -match glob -result {*garbled record*}

test phase-summary-missing {a phase that left no record fails the summary} -body {
    phase::summary no_such_phase
} -returnCodes error -match glob -result {phase no_such_phase left no record}

file delete -force $scratch [file join $phase::folder unit.txt] [file join $phase::folder unit.tally] \
    [file join $phase::folder unit_garbled.txt]
cleanupTests
