# Flip-flops against the kit's dfxtp_1

namespace eval flop {
    # CLK-low bracket and resolution of the bisections, in ps
    variable bracket {60 1500}
    variable resolution 2

    variable cells {sdff gs_sdff_1 dsff gs_dsff_1 dfxtp sky130_fd_sc_hd__dfxtp_1}
    variable kinds {precharge s1 s2}
    variable label "\[flop_compare\]"
}

# Print a progress line
proc flop::say {message} {
    variable label
    puts "$label $message"
    flush stdout
}

# Pick the slower edge
proc flop::slower {rise fall} {
    return [expr {max($rise, $fall)}]
}

# Pick the largest value of a list
proc flop::largest {values} {
    if {[llength $values] == 0} {error "no values to compare"}
    set largest [lindex $values 0]
    foreach value $values {
        if {$value > $largest} {set largest $value}
    }
    return $largest
}

# Accept a finite number only
proc flop::number {name value} {
    if {[regexp -nocase {^[-+]?(nan|inf)} $value]} {error "$name is not a number: $value"}
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$name has a garbled value: $value"
    }
    return $value
}

# Read the measures and trials that the deck printed
# Each line is "flop_compare measure NAME VALUE", "flop_compare trial KIND PS BEFORE AFTER" or
# "flop_compare runs COUNT", where BEFORE and AFTER are Q in volts before the edge under test and
# before the next edge. A measure printed twice is refused, since its two values could differ.
proc flop::parse {log} {
    variable kinds
    if {[catch {open $log} handle]} {error "cannot read ngspice log $log"}
    set text [read $handle]
    close $handle

    set measures [dict create]
    set trials [dict create]
    foreach kind $kinds {dict set trials $kind {}}
    set runs ""
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "flop_compare"} continue
        switch -- [lindex $words 1]:[llength $words] {
            measure:4 {
                lassign $words - - name value
                if {[dict exists $measures $name]} {error "$log gives the measure $name twice"}
                dict set measures $name [flop::number "$name in $log" $value]
            }
            trial:6 {
                lassign $words - - kind time before level
                if {$kind ni $kinds} {error "$log has a trial of an unknown kind: $line"}
                set time [flop::number "$kind trial time in $log" $time]
                set before [flop::number "$kind trial at $time ps before its edge in $log" $before]
                set level [flop::number "$kind trial at $time ps in $log" $level]
                dict lappend trials $kind [list $time $before $level]
            }
            runs:3 {
                set runs [flop::number "run count in $log" [lindex $words 2]]
            }
            default {
                error "$log has a garbled line: [string trim $line]"
            }
        }
    }
    if {$runs eq ""} {error "$log has no run count, so the deck did not finish"}
    return [dict create log $log measures $measures trials $trials runs $runs]
}

# Give one measure of the deck
proc flop::measure {data name} {
    if {![dict exists $data measures $name]} {error "[dict get $data log] has no measure $name"}
    return [dict get $data measures $name]
}

# Check that a cell held a 0, stored the 1 and then the 0
proc flop::stored {cell before one zero half} {
    if {$before >= $half} {error "$cell held a 1 before D was 1"}
    if {$one <= $half} {error "$cell did not store the 1"}
    if {$zero >= $half} {error "$cell did not store the 0"}
}

# Convert the comparison run into figures
# A cell that did not store the 1 or the 0 gives no figures, and the reason is returned as a note.
# Charges come from the sources' currents, which ngspice counts into the positive terminal.
proc flop::compare {data vdd} {
    variable cells
    set half [expr {$vdd / 2.0}]
    set figures [dict create]
    set notes {}

    # Read every measure that the deck always prints
    foreach {key cell} $cells {
        foreach measure {before_v one_v zero_v supply_c clock_c} {
            set raw(${key}_$measure) [flop::measure $data ${key}_$measure]
        }
    }
    foreach window {separation window1 window2} {
        set raw($window) [flop::measure $data ${window}_s]
    }

    foreach {key cell} $cells {
        if {[catch {flop::stored $cell $raw(${key}_before_v) $raw(${key}_one_v) $raw(${key}_zero_v) $half} problem]} {
            lappend notes "$problem, so its comparison figures are left out"
            continue
        }
        # Take the CLK pin's C*V^2 as the clock source's charge times VDD
        set supply [expr {-$raw(${key}_supply_c) * $vdd * 1e15}]
        set clock [expr {-$raw(${key}_clock_c) * $vdd * 1e15}]
        dict set figures ${key}_rise_ps [expr {[flop::measure $data ${key}_rise_s] * 1e12}]
        dict set figures ${key}_fall_ps [expr {[flop::measure $data ${key}_fall_s] * 1e12}]
        dict set figures ${key}_energy_fj [expr {$supply + $clock}]
        dict set figures ${key}_supply_fj $supply
        dict set figures ${key}_clock_fj $clock
        dict set figures ${key}_clock_pin_ff [expr {-$raw(${key}_clock_c) / $vdd * 1e15}]
    }
    if {[dict exists $figures dsff_rise_ps]} {
        foreach window {separation window1 window2} {
            dict set figures dsff_${window}_ps [expr {$raw($window) * 1e12}]
        }
    }
    return [dict create figures $figures notes $notes]
}

# Form the ratios whose parts were measured
proc flop::ratios {figures} {
    set ratios [dict create]
    foreach {name over under} {
        sdff_over_dfxtp sdff dfxtp
        dsff_over_dfxtp dsff dfxtp
        dsff_over_sdff dsff sdff
    } {
        if {![dict exists $figures ${over}_rise_ps] || ![dict exists $figures ${under}_rise_ps]} continue
        set slow_over [flop::slower [dict get $figures ${over}_rise_ps] [dict get $figures ${over}_fall_ps]]
        set slow_under [flop::slower [dict get $figures ${under}_rise_ps] [dict get $figures ${under}_fall_ps]]
        dict set ratios $name [expr {$slow_over / $slow_under}]
    }
    foreach {name over under} {
        dsff_energy_over_sdff dsff sdff
        sdff_energy_over_dfxtp sdff dfxtp
    } {
        if {![dict exists $figures ${over}_energy_fj] || ![dict exists $figures ${under}_energy_fj]} continue
        dict set ratios $name [expr {[dict get $figures ${over}_energy_fj] / [dict get $figures ${under}_energy_fj]}]
    }
    return $ratios
}

# Tell whether a trial passed from Q before the edge under test and before the next edge
# The precharge trial passes when the first edge stored a 1 and the second a 0, the S1 and S2 trials
# when the first stored a 0 and the second a 1. A clock too short for the first edge fails.
proc flop::passes {kind before level half} {
    if {$kind eq "precharge"} {
        return [expr {$before > $half && $level < $half}]
    }
    return [expr {$before < $half && $level > $half}]
}

# Judge one bisection from its trials and give its passing end
# Both ends of the bracket must be there, failing below and passing above, and every passing time
# must lie above every failing one. The last passing and failing times must then be within the
# resolution.
proc flop::judge {kind trials half} {
    variable bracket
    variable resolution
    lassign $bracket low high
    set passing {}
    set failing {}
    foreach trial $trials {
        lassign $trial time before level
        if {[flop::passes $kind $before $level $half]} {
            lappend passing $time
        } else {
            lappend failing $time
        }
    }

    # Check the ends of the bracket
    foreach end [list $low $high] name {lower upper} {
        if {[lsearch -real $passing $end] < 0 && [lsearch -real $failing $end] < 0} {
            error "$kind has no trial at the $name end, $end ps"
        }
    }
    if {[lsearch -real $passing $low] >= 0} {error "$kind passes at the lower end, $low ps"}
    if {[lsearch -real $failing $high] >= 0} {error "$kind fails at the upper end, $high ps"}

    # Check the order and the last step
    set lowest_pass [tcl::mathfunc::min {*}$passing]
    set highest_fail [tcl::mathfunc::max {*}$failing]
    if {$lowest_pass <= $highest_fail} {
        error "$kind is undecided: it passes at $lowest_pass ps and fails at $highest_fail ps"
    }
    set last_pass [lindex $passing end]
    set last_fail [lindex $failing end]
    if {$last_pass - $last_fail > $resolution} {
        error "$kind ends at $last_fail ps failing and $last_pass ps passing, more than $resolution ps apart"
    }
    return $last_pass
}

# Judge the three bisections
# A bisection that cannot be judged gives no figure, and the reason is returned as a note. The
# largest of the three is given only when all three were judged.
proc flop::clock_low {data half} {
    variable kinds
    set figures [dict create]
    set notes {}
    set found {}
    foreach kind $kinds {
        if {[catch {flop::judge $kind [dict get $data trials $kind] $half} result]} {
            lappend notes "no dsff_clock_low_${kind}_ps: $result"
            continue
        }
        dict set figures dsff_clock_low_${kind}_ps $result
        lappend found $result
    }
    if {[llength $found] == [llength $kinds]} {
        dict set figures dsff_min_clock_low_ps [flop::largest $found]
    } else {
        lappend notes "no dsff_min_clock_low_ps, since a bisection was not judged"
    }
    return [dict create figures $figures notes $notes]
}

# Work out every figure from the deck's log
proc flop::figures {log vdd} {
    set data [flop::parse $log]
    set compared [flop::compare $data $vdd]
    set measured [dict get $compared figures]
    set low [flop::clock_low $data [expr {$vdd / 2.0}]]
    set figures [dict merge [flop::ratios $measured] [dict get $low figures] $measured]
    dict set figures ngspice_runs [dict get $data runs]
    return [dict create figures $figures notes [concat [dict get $compared notes] [dict get $low notes]]]
}

# Print figures as name and value
proc flop::report {figures} {
    dict for {name value} $figures {
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

# Run after the deck at the corner that signoff sets
proc flop::main {} {
    global env
    variable label
    foreach variable {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($variable)]} {error "$variable is not set"}
    }
    set label "\[flop_compare\] $env(SIGNOFF_CORNER):"
    set log [file join $env(SIGNOFF_DIR) run.log]

    flop::say "reading [file tail $log]"
    set result [flop::figures $log $env(SIGNOFF_VDD)]
    foreach note [dict get $result notes] {flop::say $note}
    set figures [dict get $result figures]
    flop::say "[dict get $figures ngspice_runs] ngspice runs, [dict size $figures] figures"
    flop::report $figures
}

# Run as the bench's post script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flop::main} message]} {
        puts stderr "flop_compare: $message"
        exit 1
    }
}
