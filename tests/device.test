# Device placement in Magic

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]
set scratch [file join $root build tests device_[pid]]
file mkdir $scratch

# Run one case in Magic and read its report
proc device_case {case} {
    global root magicrc scratch
    set folder [file join $scratch $case]
    file mkdir $folder
    set report [file join $folder report.txt]
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc \
        [file join $root tests cases device_case.tcl] $case $report >& magic.log}]
    cd $here
    if {![file exists $report]} {error "Magic wrote no report for $case"}
    set handle [open $report]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set result [dict create]
    foreach line $lines {
        dict set result [lindex $line 0] [lrange $line 1 end]
    }
    return $result
}

test device-nfet-1 {one nfet finger sits on its gate with contacts 0.22 um either side} -body {
    set placed [device_case nfet_1]
    list [dict get $placed diff] [dict get $placed gates] [dict get $placed columns] \
        [dict get $placed pitch] [dict get $placed drc]
} -result {{0.3550 0.2900 1.0850 0.8400} 0.7200 {0.5000 0.9400} 0.4400 0}

test device-nfet-3 {three fingers share their inner columns at a 0.44 um pitch} -body {
    set placed [device_case nfet_3]
    list [dict get $placed diff] [dict get $placed gates] [dict get $placed columns] [dict get $placed drc]
} -result {{0.6350 0.2900 2.2450 0.7100} {1.0000 1.4400 1.8800} {0.7800 1.2200 1.6600 2.1000} 0}

test device-pfet-2 {two pfet fingers hang from the top edge} -body {
    set placed [device_case pfet_2]
    list [dict get $placed diff] [dict get $placed gates] [dict get $placed columns] [dict get $placed drc]
} -result {{0.8550 2.0500 2.0250 3.0500} {1.2200 1.6600} {1.0000 1.4400 1.8800} 0}

test device-pfet-long {a 0.5 um gate widens the pitch to 0.79 um} -body {
    set placed [device_case pfet_long]
    list [dict get $placed diff] [dict get $placed pitch] [dict get $placed drc]
} -result {{0.9000 2.6300 1.9800 3.0500} 0.7900 0}

test device-crowded {two devices 0.48 um apart break Magic's rules} -body {
    expr {[dict get [device_case crowded] drc] > 0}
} -result 1

test device-no-fingers {zero fingers fail} -body {
    dict get [device_case no_fingers] error
} -match glob -result {finger count must be a positive whole number*}

test device-bad-kind {an unknown device kind fails} -body {
    dict get [device_case bad_kind] error
} -match glob -result {device kind must be nfet or pfet*}

test device-bad-width {a width that is not a number fails} -body {
    dict get [device_case bad_width] error
} -match glob -result {device width is not a number*}

file delete -force $scratch
cleanupTests
