# Phase times of the test run

namespace eval phase {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build phase]
}

# Read the CPU time of this process and of its finished children
# The kernel adds a child's time, and that of every descendant it waited for, once it is reaped.
# With own = 0 only the children count.
proc phase::cpu {{own 1}} {
    set handle [open /proc/self/stat]
    set fields [read $handle]
    close $handle
    set fields [string range $fields [expr {[string last ")" $fields] + 2}] end]
    set ticks 0
    foreach index [expr {$own ? {11 12 13 14} : {13 14}}] {
        set value [lindex $fields $index]
        if {![string is integer -strict $value]} {error "cannot read the CPU time from /proc/self/stat"}
        incr ticks $value
    }
    return [expr {$ticks / double([exec getconf CLK_TCK])}]
}

# Sum the transients of a tally file
# Each finished ngspice adds one line with its count.
proc phase::tally {path} {
    if {![file exists $path]} {return 0}
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set runs 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![string is integer -strict $line]} {error "$path has a garbled count: $line"}
        incr runs $line
    }
    return $runs
}

# Count the transients that signoff's logs record
# Deck benches leave ngspice's own log, and the project's bench commands print their run count.
proc phase::logged {folder} {
    if {![file isdirectory $folder]} {error "no log folder $folder"}
    set runs 0
    set pending [list $folder]
    while {[llength $pending] > 0} {
        set pending [lassign $pending current]
        lappend pending {*}[glob -nocomplain -types d -directory $current *]
        foreach log [glob -nocomplain -types f -directory $current *.log] {
            set handle [open $log]
            set text [read $handle]
            close $handle
            incr runs [regexp -all -line {^Initial Transient Solution} $text]
            if {[file tail $log] ne "command.log"} continue
            foreach line [regexp -all -inline -line {^runs = .*$} $text] {
                if {![regexp {^runs = ([0-9]+)$} $line -> count]} {error "$log has a garbled run count: $line"}
                incr runs $count
            }
        }
    }
    return $runs
}

# Write a phase's line and print it
proc phase::record {name runs wall cpu status} {
    variable folder
    set line [format "%s: %d ngspice runs, %.0f s wall, %.1f CPU-minutes, exit %d" $name $runs $wall [expr {$cpu / 60.0}] $status]
    file mkdir $folder
    set handle [open [file join $folder $name.txt] w]
    puts $handle $line
    close $handle
    puts "\[phase\] $line"
    flush stdout
}

# Run a command as a named phase
# With --logs the runs are counted in signoff's logs, otherwise ngspice is tallied as it runs.
proc phase::run {name logs command} {
    global env
    variable root
    variable folder
    set tally [file join $folder $name.tally]
    file mkdir $folder
    file delete $tally
    if {$logs eq ""} {
        set env(NGSPICE_TALLY) $tally
        set env(PATH) "[file join $root tests tally]:$env(PATH)"
    }

    puts "\[phase\] $name: [join $command]"
    flush stdout
    set start [clock milliseconds]
    set before [phase::cpu 0]
    set status 0
    if {[catch {exec {*}$command >@ stdout 2>@ stderr} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            puts stderr "\[phase\] $name did not run: $message"
            set status 127
        } else {
            set status [lindex $code 2]
        }
    }
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set cpu [expr {[phase::cpu 0] - $before}]
    set runs [expr {$logs eq "" ? [phase::tally $tally] : [phase::logged $logs]}]
    phase::record $name $runs $wall $cpu $status
    return $status
}

# Print the recorded phases and their sum
proc phase::summary {names} {
    variable folder
    set total_runs 0
    set total_cpu 0.0
    foreach name $names {
        set path [file join $folder $name.txt]
        if {![file exists $path]} {error "phase $name left no record"}
        set handle [open $path]
        set line [string trim [read $handle]]
        close $handle
        if {![regexp {^\S+: (\d+) ngspice runs, \d+ s wall, ([0-9.]+) CPU-minutes, exit \d+$} $line -> runs cpu]} {
            error "phase $name has a garbled record: $line"
        }
        puts "\[phase\] $line"
        incr total_runs $runs
        set total_cpu [expr {$total_cpu + $cpu}]
    }
    puts [format "\[phase\] all: %d ngspice runs, %.1f CPU-minutes" $total_runs $total_cpu]
}

# Read the command line
proc phase::main {arguments} {
    set arguments [lassign $arguments name]
    if {$name eq "summary"} {
        phase::summary $arguments
        return 0
    }
    set logs ""
    if {[lindex $arguments 0] eq "--logs"} {
        set arguments [lassign $arguments - logs]
    }
    if {[lindex $arguments 0] ne "--" || [llength $arguments] < 2} {
        error "usage: phase.tcl NAME ?--logs FOLDER? -- COMMAND ..., or phase.tcl summary NAME ..."
    }
    return [phase::run $name $logs [lrange $arguments 1 end]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {phase::main $argv} status]} {
        puts stderr "phase: $status"
        exit 2
    }
    exit $status
}
