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

# Draw a delay stage and an inverter on one strip
# The columns are the inverter, the delay stage's tied nfet and the delay stage's input, or the
# reverse for a mirrored strip. The delay stage pulls down through the tied nfet, so its output falls
# slowly and the inverter's output rises late. The delay stage's output leaves at its own end and
# returns along the low level to the inverter's gate, under the tied gate's pad, and the inverter's
# output leaves at the other end.
proc gs::delay_stage {start columns first_net second_net {mirrored 0}} {
    set stage [gs::strip $start $columns]
    set inverter [expr {$mirrored ? 2 : 0}]
    set rail_n [expr {$mirrored ? 2 : 1}]
    gs::rail $stage $rail_n n
    gs::rail $stage 1 p
    gs::rail $stage 2 p
    gs::tie $stage 1 VPWR
    set left [expr {$start - $::gs::strip_offset}]
    set right [expr {[lindex [dict get $stage contacts] end] + $::gs::strip_offset}]
    if {$mirrored} {
        gs::join $stage 0 $left $first_net
        gs::join $stage 3 $right $second_net
        gs::run low $left [lindex [dict get $stage gates] $inverter]
    } else {
        gs::join $stage 0 $left $second_net
        gs::join $stage 3 $right $first_net
        gs::run low $right [lindex [dict get $stage gates] $inverter]
    }
    return [dict create strip $stage left $left right $right]
}

# Route a net along a met1 track
# Levels pairs each gate contact level with the gates whose pads sit there, and each of those gates
# drops to the track through a jumper. Contacts are li1 strips that the track reaches with an mcon.
proc gs::net_track {track levels contacts} {
    set positions $contacts
    foreach {level gates} $levels {
        foreach gate $gates {gs::jumper $gate $level $track}
        set positions [concat $positions $gates]
    }
    foreach x $contacts {gs::mcon $x $track}
    gs::track_line $track $positions
}

# Draw a sampler as two mirrored nfet stacks that share X
# The columns run D, closing signal, clock, clock, closing signal, D, so X is the middle contact and
# VGND both ends. The clock gates share one pad, and the closing gates are joined along the high
# level from the closing signal's strip on either side. Nodes names the four stack nodes from left
# to right.
proc gs::sampler {start columns closing_strip nodes} {
    set sampler [gs::strip $start $columns]
    set gates [dict get $sampler gates]
    gs::rail $sampler 0 n
    gs::rail $sampler 6 n
    gs::merge_pads $sampler 2 3
    set far [expr {$closing_strip < $start ? 4 : 1}]
    gs::run high $closing_strip [lindex $gates $far]
    foreach node $nodes index {1 2 4 5} {
        gs::label $node [gs::contact_rect $sampler $index n] locali
    }
    return $sampler
}

# Give the columns of the second stage, latch and output
# The latch's feedback nfet reaches VGND through an nfet gated by X, so the latch lets go of a low Y
# while X is low. That nfet is longer than the minimum so that its low pad may sit beside the low pad
# of the Y gate.
proc gs::output_columns {sizes} {
    return [list \
        [list [gs::column $sizes CLK XMYC - high] [gs::column $sizes X XMYN XMYP low]] \
        [list [gs::column $sizes YB XMLFN XMLFP high] [gs::column $sizes X XMLFX - low] \
             [gs::column $sizes Y XMLN XMLP low]] \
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
# Y reaches its latch gate along the high met1 track, so that track must be free over the second
# stage and the latch. Returns the second-stage and latch strips, whose CLK and X gates the caller
# connects, and the Q pin.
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

    # Hold Y with the latch
    set latch [gs::strip $latch_start $latch_columns]
    gs::rail $latch 1 p
    gs::rail $latch 2 n
    gs::rail $latch 2 p
    gs::label NF [gs::contact_rect $latch 1 n] locali
    gs::bridges $latch 0 $y_strip
    set y_gate [lindex [dict get $latch gates] 2]
    gs::net_track $::gs::high_track [list $::gs::low_track [list $y_gate]] [list $y_strip]
    set yb_strip [expr {[lindex [dict get $latch contacts] end] + $offset}]
    gs::join $latch 3 $yb_strip YB
    gs::run high [lindex [dict get $latch gates] 0] $yb_strip

    # Drive Q
    set output [gs::strip $output_start $output_columns]
    gs::rail $output 0 n
    gs::rail $output 0 p
    gs::run low $yb_strip [lindex [dict get $output gates] 0]
    set q_rect [gs::join $output 1 $q_pin]
    return [dict create second $second latch $latch q_pin $q_pin q_rect $q_rect]
}
