# Hidden points of dsff_set as a test fixture

# Read the arguments
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh hidden_points.tcl RUN MAP ?MAP ...?"
    exit 1
}
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root benches waveform.tcl]
source [file join $root study errormap.tcl]
set run [lindex $argv 0]
set fixture [file join $root tests cases set hidden_points.txt]

# Take tau_max_ps from the specification
set handle [open [file join $root signoff gatedsampling.limits.toml]]
set limits [read $handle]
close $handle
if {![regexp {tau_max_ps\s*=\s*([0-9.]+)} $limits -> tau_max]} {
    puts stderr "hidden_points: the limits file gives no tau_max_ps"
    exit 1
}

# Keep the stored 1s whose pulse under tau_max_ps hid D from S1
# These are the points that the row dsff_set_hidden counts.
set lines [list "# Points of dsff_set whose 1-to-0 pulse at D, narrower than tau_max_ps, hid D from S1" \
    "# Written by tests/cases/set/hidden_points.tcl from the error maps of $run" \
    "# corner kind q_fc t0_ps pulse_ps start_ps"]
set count 0
foreach path [lrange $argv 1 end] {
    foreach row [errormap::read_csv $path] {
        if {[dict get $row node] ne "D" || [dict get $row stored] != 1 || [dict get $row kind] eq "search"} continue
        if {[dict get $row hidden] ne "1" || [dict get $row pulse_ps] <= 0 || [dict get $row pulse_ps] >= $tau_max} continue
        lappend lines [join [lmap column {corner kind q_fc t0_ps pulse_ps start_ps} {dict get $row $column}]]
        incr count
    }
}
if {$count == 0} {
    puts stderr "hidden_points: the maps hold no hidden point"
    exit 1
}

# Write the fixture
set handle [open $fixture w]
puts $handle [join $lines \n]
close $handle
puts "hidden_points: wrote $count points to $fixture"
