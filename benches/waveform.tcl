# Waveform measurements from ngspice wrdata files

namespace eval waveform {}

# Read a wrdata file written with wr_singlescale and wr_vecnames
proc waveform::read {path} {
    if {![file exists $path]} {error "no waveform file $path"}
    set handle [open $path]
    set lines [split [string trim [::read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {error "waveform file $path has fewer than two samples"}
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    set previous ""
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {error "waveform file $path has a garbled row: $line"}
        foreach value $values {
            if {![string is double -strict $value]} {error "waveform file $path has a garbled value: $value"}
        }
        set time [lindex $values 0]
        if {$previous ne "" && $time < $previous} {error "waveform file $path goes back in time at $time"}
        set previous $time
        lappend rows $values
    }
    return [dict create names $names rows $rows]
}

# Find a column by its vector name
proc waveform::column {wave name} {
    set index [lsearch -exact [dict get $wave names] $name]
    if {$index < 0} {error "waveform has no vector $name"}
    return $index
}

# Give the first and last sample times and the slack at either end
# A time may pass an end by one part in 10^8, since wrdata prints nine digits and a test
# reads up to the stop time as the deck writes it (10.003e-6 against 1.00030000e-05).
proc waveform::span {wave} {
    set rows [dict get $wave rows]
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    set slack [expr {1e-8 * max(abs($first), abs($last))}]
    return [list $first $last $slack]
}

# Find the first crossing of a level in one direction after a time
proc waveform::crossing {wave name level edge {after 0}} {
    if {$edge ni {rise fall}} {error "edge must be rise or fall: '$edge'"}
    set column [waveform::column $wave $name]
    lassign [waveform::span $wave] first last slack
    if {$after > $last + $slack} {error "$name ends before $after"}

    set previous {}
    foreach row [dict get $wave rows] {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne "" && $time > $after} {
            lassign $previous time0 value0
            set crossed [expr {$edge eq "rise" ? ($value0 < $level && $value >= $level) : ($value0 > $level && $value <= $level)}]
            if {$crossed} {
                return [expr {$time0 + ($level - $value0) * ($time - $time0) / ($value - $value0)}]
            }
        }
        set previous [list $time $value]
    }
    error "$name never makes a $edge crossing of $level after $after"
}

# Interpolate a vector at a time
proc waveform::at {wave name time} {
    set column [waveform::column $wave $name]
    lassign [waveform::span $wave] first last slack
    if {$time < $first - $slack} {error "$name starts after $time"}
    if {$time > $last + $slack} {error "$name ends before $time"}

    set previous {}
    foreach row [dict get $wave rows] {
        set now [lindex $row 0]
        set value [lindex $row $column]
        if {$now >= $time} {
            if {$previous eq ""} {return $value}
            lassign $previous time0 value0
            if {$now == $time0} {return $value}
            return [expr {$value0 + ($value - $value0) * ($time - $time0) / ($now - $time0)}]
        }
        set previous [list $now $value]
    }

    # Take the last sample for a time within the slack past it
    return $value
}

# Find the greatest value of a vector between two times
proc waveform::peak {wave name from to} {
    set column [waveform::column $wave $name]
    lassign [waveform::span $wave] first last slack
    if {$from < $first - $slack || $to > $last + $slack} {
        error "$name covers $first to $last, not $from to $to"
    }

    set peak ""
    foreach row [dict get $wave rows] {
        set time [lindex $row 0]
        if {$time < $from || $time > $to} continue
        set value [lindex $row $column]
        if {$peak eq "" || $value > $peak} {set peak $value}
    }
    if {$peak eq ""} {error "$name has no sample between $from and $to"}
    return $peak
}
