# Template geometry

source [file join [file dirname [info script]] template.tcl]

namespace eval gs {}

# Check a number
proc gs::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# Check a cell width
proc gs::width {width} {
    gs::number $width "cell width"
    if {$width <= 0} {error "cell width must be positive: $width"}
    return $width
}

# Snap to the grid
proc gs::snap {value {step ""}} {
    if {$step eq ""} {set step $::gs::grid}
    gs::number $value "value"
    gs::number $step "grid step"
    if {$step <= 0} {error "grid step must be positive: $step"}
    set snapped [expr {round(double($value) / $step) * $step}]
    return [format %.4f $snapped]
}

# Convert um to Magic internal units
# Magic's sky130A internal unit is 5 nm, so every coordinate must sit on the manufacturing grid.
proc gs::internal {value} {
    gs::number $value "coordinate"
    set units [expr {double($value) / $::gs::grid}]
    if {abs($units - round($units)) > 1e-6} {
        error "coordinate $value um is off the $::gs::grid um grid"
    }
    return [expr {int(round($units))}]
}

# Give the width of a cell
proc gs::cell_width {sites} {
    if {![string is integer -strict $sites] || $sites < 1} {
        error "site count must be a positive whole number: '$sites'"
    }
    return [gs::snap [expr {$sites * $::gs::site_width}]]
}

# List li1 track positions
proc gs::li1_tracks {width} {
    gs::width $width
    set tracks {}
    for {set x $::gs::li1_offset} {$x < $width - 1e-9} {set x [expr {$x + $::gs::li1_pitch}]} {
        lappend tracks [gs::snap $x]
    }
    return $tracks
}

# List met1 track positions
proc gs::met1_tracks {} {
    set tracks {}
    for {set i 0} {$i < $::gs::met1_tracks} {incr i} {
        lappend tracks [gs::snap [expr {$::gs::met1_offset + $i * $::gs::met1_pitch}]]
    }
    return $tracks
}

# List met1 tracks clear of the rails
proc gs::free_met1_tracks {} {
    set half_rail [expr {$::gs::rail_met1_width / 2.0}]
    set low [expr {$half_rail + $::gs::met1_space + $::gs::mcon_size / 2.0 + $::gs::mcon_met1_enclosure}]
    set high [expr {$::gs::row_height - $low}]
    set free {}
    foreach y [gs::met1_tracks] {
        if {$y >= $low - 1e-9 && $y <= $high + 1e-9} {lappend free $y}
    }
    return $free
}

# Check a rectangle
proc gs::rect {rect} {
    if {[llength $rect] != 4} {error "rectangle needs four numbers: '$rect'"}
    foreach value $rect {gs::number $value "rectangle coordinate"}
    lassign $rect x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {error "rectangle is empty or inverted: '$rect'"}
    return $rect
}

# Find track crossings inside a pin
# An mcon centred on the crossing must lie wholly inside the li1 pin, since li1 needs no enclosure of mcon.
proc gs::track_crossings {rect width} {
    lassign [gs::rect $rect] x1 y1 x2 y2
    set half [expr {$::gs::mcon_size / 2.0}]
    set crossings {}
    foreach x [gs::li1_tracks $width] {
        if {$x - $half < $x1 - 1e-9 || $x + $half > $x2 + 1e-9} continue
        foreach y [gs::free_met1_tracks] {
            if {$y - $half < $y1 - 1e-9 || $y + $half > $y2 + 1e-9} continue
            lappend crossings [list $x $y]
        }
    }
    return $crossings
}

# Place gate centres of a multi-finger device
proc gs::gate_centres {centre fingers pitch} {
    gs::number $centre "device centre"
    gs::number $pitch "gate pitch"
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "finger count must be a positive whole number: '$fingers'"
    }
    if {$pitch <= 0} {error "gate pitch must be positive: $pitch"}
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend gates [gs::snap [expr {$centre + ($i - ($fingers - 1) / 2.0) * $pitch}]]
    }
    return $gates
}

# Check side clearance of a shape
proc gs::check_sides {layer rect width} {
    gs::width $width
    lassign [gs::rect $rect] x1 y1 x2 y2
    switch -- $layer {
        li1 {set clearance $::gs::side_li1}
        met1 {set clearance $::gs::side_met1}
        poly {set clearance $::gs::side_poly}
        diff {set clearance $::gs::side_diff}
        default {error "no side clearance for layer '$layer'"}
    }
    if {$x1 < $clearance - 1e-9 || $x2 > $width - $clearance + 1e-9} {
        error [format "%s shape %s lies within %.3f um of a side" $layer $rect $clearance]
    }
    return $rect
}

# Turn a straight wire into a rectangle
proc gs::segment {x1 y1 x2 y2 width} {
    foreach value [list $x1 $y1 $x2 $y2] {gs::number $value "wire end"}
    gs::number $width "wire width"
    if {$width <= 0} {error "wire width must be positive: $width"}
    set half [expr {$width / 2.0}]
    if {abs($y1 - $y2) < 1e-9 && abs($x1 - $x2) > 1e-9} {
        set left [expr {min($x1, $x2)}]
        set right [expr {max($x1, $x2)}]
        return [list [gs::snap $left] [gs::snap [expr {$y1 - $half}]] [gs::snap $right] [gs::snap [expr {$y1 + $half}]]]
    }
    if {abs($x1 - $x2) < 1e-9 && abs($y1 - $y2) > 1e-9} {
        set low [expr {min($y1, $y2)}]
        set high [expr {max($y1, $y2)}]
        return [list [gs::snap [expr {$x1 - $half}]] [gs::snap $low] [gs::snap [expr {$x1 + $half}]] [gs::snap $high]]
    }
    error "wire from ($x1, $y1) to ($x2, $y2) is not straight or has no length"
}

# Size an mcon and its landing pads
# The met1 pad takes the longer enclosure along x, as the kit's L1M1_PR via does.
proc gs::mcon_pads {x y} {
    gs::number $x "via x"
    gs::number $y "via y"
    set half [expr {$::gs::mcon_size / 2.0}]
    set long [expr {$half + $::gs::mcon_met1_enclosure_end}]
    set short [expr {$half + $::gs::mcon_met1_enclosure}]
    set cut [list [gs::snap [expr {$x - $half}]] [gs::snap [expr {$y - $half}]] \
                  [gs::snap [expr {$x + $half}]] [gs::snap [expr {$y + $half}]]]
    set met1 [list [gs::snap [expr {$x - $long}]] [gs::snap [expr {$y - $short}]] \
                   [gs::snap [expr {$x + $long}]] [gs::snap [expr {$y + $short}]]]
    return [dict create mcon $cut li1 $cut met1 $met1]
}

# Shift a rectangle
proc gs::shift {rect dx dy} {
    lassign [gs::rect $rect] x1 y1 x2 y2
    gs::number $dx "shift"
    gs::number $dy "shift"
    return [list [gs::snap [expr {$x1 + $dx}]] [gs::snap [expr {$y1 + $dy}]] \
                 [gs::snap [expr {$x2 + $dx}]] [gs::snap [expr {$y2 + $dy}]]]
}

# Place the gates and contacts of a strip
# Neighbouring devices share the contact column between them, so each gate sits half its
# length plus the contact offset from the columns on either side.
proc gs::strip_positions {x0 lengths} {
    gs::number $x0 "strip start"
    if {[llength $lengths] == 0} {error "a strip needs at least one gate"}
    set contacts [list [gs::snap $x0]]
    set gates {}
    set x $x0
    foreach length $lengths {
        gs::number $length "gate length"
        if {$length < 0.15 - 1e-9} {error "gate length $length is below the 0.15 um minimum"}
        set step [expr {$length / 2.0 + $::gs::contact_offset}]
        set x [expr {$x + $step}]
        lappend gates [gs::snap $x]
        set x [expr {$x + $step}]
        lappend contacts [gs::snap $x]
    }
    return [dict create gates $gates contacts $contacts]
}

# Give the li1 span of a gate contact level
proc gs::level {name} {
    switch -- $name {
        low {return [list $::gs::low_li_bottom $::gs::low_li_top $::gs::low_licon $::gs::low_track]}
        high {return [list $::gs::high_li_bottom $::gs::high_li_top $::gs::high_licon $::gs::high_track]}
        default {error "gate contact level must be low or high: '$name'"}
    }
}

# Find the first li1 track at or right of a position
proc gs::track_at_or_after {x} {
    gs::number $x "position"
    set index [expr {int(ceil(($x - $::gs::li1_offset) / $::gs::li1_pitch - 1e-9))}]
    if {$index < 0} {set index 0}
    return [gs::snap [expr {$::gs::li1_offset + $index * $::gs::li1_pitch}]]
}

# Read device sizes from a schematic
proc gs::schematic_sizes {path} {
    if {![file exists $path]} {error "no schematic $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set sizes [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*(X\S+)\s.*\ssky130_fd_pr__[np]fet_01v8\s+(.*)$} $line -> device parameters]} continue
        if {![regexp {\mw=(\S+)} $parameters -> w] || ![regexp {\ml=(\S+)} $parameters -> l]} {
            error "device $device in $path has no w or l"
        }
        gs::number $w "width of $device"
        gs::number $l "length of $device"
        dict set sizes $device [list $w $l]
    }
    if {[dict size $sizes] == 0} {error "no transistors in $path"}
    return $sizes
}

# Describe a strip column by its schematic devices
# Either device may be "-" where that row has none; both must share one gate length.
proc gs::column {sizes net nfet pfet level} {
    set n_width 0
    set p_width 0
    set length ""
    foreach {device kind} [list $nfet n $pfet p] {
        if {$device eq "-"} continue
        if {![dict exists $sizes $device]} {error "no device $device in the schematic"}
        lassign [dict get $sizes $device] w l
        if {$length ne "" && $l != $length} {error "devices of the $net column have lengths $length and $l"}
        set length $l
        if {$kind eq "n"} {set n_width $w} else {set p_width $w}
    }
    if {$length eq ""} {error "the $net column has no device"}
    gs::level $level
    return [list $net $length $n_width $p_width $level]
}

# Give the last contact of a strip
proc gs::strip_end {x0 columns} {
    set lengths {}
    foreach column $columns {lappend lengths [lindex $column 1]}
    return [lindex [dict get [gs::strip_positions $x0 $lengths] contacts] end]
}
