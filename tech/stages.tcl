# Stages shared by the flip-flops

# Draw two inverters in series on one strip
# The first inverter's output leaves at one end of the strip and returns along the low contact
# level to the second gate, so the input gate must use the high level. A mirrored pair has the
# first inverter on the right.
proc gs::inverter_pair {start columns first_net second_net {mirrored 0}} {
    set pair [gs::strip $start $columns]
    gs::rail $pair 1 n
    gs::rail $pair 1 p
    set left [expr {$start - $::gs::strip_offset}]
    set right [expr {[lindex [dict get $pair contacts] end] + $::gs::strip_offset}]
    if {$mirrored} {
        gs::join $pair 0 $left $second_net
        gs::join $pair 2 $right $first_net
        gs::run low $right [lindex [dict get $pair gates] 0]
    } else {
        gs::join $pair 0 $left $first_net
        gs::join $pair 2 $right $second_net
        gs::run low $left [lindex [dict get $pair gates] 1]
    }
    return [dict create strip $pair left $left right $right]
}

# Draw the XB inverter and the keeper of X
# The strip's left end carries XB to the keeper gate, and its right end is X.
proc gs::keeper {start columns} {
    set keeper [gs::strip $start $columns]
    gs::rail $keeper 1 n
    gs::rail $keeper 1 p
    set xb_strip [expr {$start - $::gs::strip_offset}]
    gs::join $keeper 0 $xb_strip XB
    gs::run high $xb_strip [lindex [dict get $keeper gates] 1]
    return $keeper
}

# Give the columns of the second stage, latch and output
proc gs::output_columns {sizes} {
    return [list \
        [list [gs::column $sizes CLK XMYC - high] [gs::column $sizes X XMYN XMYP low]] \
        [list [gs::column $sizes YB XMLFN XMLFP high] [gs::column $sizes Y XMLN XMLP low]] \
        [list [gs::column $sizes YB XMQN XMQP low]]]
}

# Place the strips of the output stage
# Returns the starts of the latch and output strips and the Q pin, on an li1 track.
proc gs::output_positions {start sizes} {
    lassign [gs::output_columns $sizes] second latch output
    set latch_start [expr {[gs::strip_end $start $second] + $::gs::break_pitch}]
    set output_start [expr {[gs::strip_end $latch_start $latch] + $::gs::break_pitch}]
    set q_pin [gs::track_at_or_after [expr {[gs::strip_end $output_start $output] + $::gs::strip_offset}]]
    return [list $latch_start $output_start $q_pin]
}

# Place the Q pin after the output stage
proc gs::output_end {start sizes} {
    return [lindex [gs::output_positions $start $sizes] 2]
}

# Draw the second stage, the latch and the output inverter
# Returns the second-stage strip, whose CLK and X gates the caller connects, and the Q pin.
proc gs::output_stage {start sizes} {
    lassign [gs::output_columns $sizes] second_columns latch_columns output_columns
    lassign [gs::output_positions $start $sizes] latch_start output_start q_pin
    set offset $::gs::strip_offset

    # Drive Y from X
    set second [gs::strip $start $second_columns]
    gs::rail $second 0 n
    gs::rail $second 1 p
    set y_strip [expr {([lindex [dict get $second contacts] end] + $latch_start) / 2.0}]
    gs::join $second 2 $y_strip Y
    gs::label NY [gs::contact_rect $second 1 n] locali

    # Hold Y with the latch pair
    set latch [gs::strip $latch_start $latch_columns]
    gs::rail $latch 1 n
    gs::rail $latch 1 p
    gs::bridges $latch 0 $y_strip
    gs::run low $y_strip [lindex [dict get $latch gates] 1]
    set yb_strip [expr {[lindex [dict get $latch contacts] end] + $offset}]
    gs::join $latch 2 $yb_strip YB
    gs::run high [lindex [dict get $latch gates] 0] $yb_strip

    # Drive Q
    set output [gs::strip $output_start $output_columns]
    gs::rail $output 0 n
    gs::rail $output 0 p
    gs::run low $yb_strip [lindex [dict get $output gates] 0]
    set q_rect [gs::join $output 1 $q_pin]
    return [dict create second $second q_pin $q_pin q_rect $q_rect]
}
