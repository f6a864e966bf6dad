# gs_sdff_1 layout

set break $::gs::break_pitch
set offset $::gs::strip_offset
set clearance [expr {$::gs::li1_width * 2}]

# Lay out the strips from left to right
set clk_pin $::gs::li1_offset
set a_start [expr {$clk_pin + $clearance + $offset}]
set a_columns {{CLK 0.15 0.42 0.64 high} {CLKN 0.4 0.42 0.64 low}}
set b_columns {{CLKW 0.15 0.42 0.42 high} {X 0.15 0.42 0.42 low}}
set e1_columns {{CLK 0.15 0.42 0 high} {X 0.15 0.42 0.64 low}}
set e2_columns {{YB 0.6 0.42 0.42 high} {Y 0.15 0.42 0.42 low}}
set e3_columns {{YB 0.15 0.55 0.96 low}}
set d_columns {{X 0.15 0.42 0.42 low} {XB 0.5 0.42 0.42 high}}
set c_columns {{CLK 0.15 0.55 0.84 high} {D 0.15 0.55 0 low} {CLKB 0.15 0.55 0 high}}

# Measure the cell before drawing it
set a_end [lindex [dict get [gs::strip_positions $a_start {0.15 0.4}] contacts] end]
set b_start [expr {$a_end + $break}]
set b_end [lindex [dict get [gs::strip_positions $b_start {0.15 0.15}] contacts] end]
set e1_start [expr {$b_end + $break}]
set e1_end [lindex [dict get [gs::strip_positions $e1_start {0.15 0.15}] contacts] end]
set e2_start [expr {$e1_end + $break}]
set e2_end [lindex [dict get [gs::strip_positions $e2_start {0.6 0.15}] contacts] end]
set e3_start [expr {$e2_end + $break}]
set e3_end [lindex [dict get [gs::strip_positions $e3_start {0.15}] contacts] end]
set q_pin [gs::track_at_or_after [expr {$e3_end + $offset}]]
set xb_strip [expr {$q_pin + $clearance}]
set d_start [expr {max($xb_strip + $offset, $e3_end + $break)}]
set d_end [lindex [dict get [gs::strip_positions $d_start {0.15 0.5}] contacts] end]
set c_start [expr {$d_end + $break}]
set c_end [lindex [dict get [gs::strip_positions $c_start {0.15 0.15 0.15}] contacts] end]
set clkb_jumper [expr {$c_end + $clearance}]
set d_pin [gs::track_at_or_after [expr {$clkb_jumper + $clearance}]]
set sites [expr {int(round(($d_pin + $::gs::li1_offset) / $::gs::site_width))}]

set width [gs::cell_begin gs_sdff_1 $sites]
gs::rails
gs::wells

# Delay the clock
set a [gs::strip $a_start $a_columns]
gs::rail $a 1 n
gs::rail $a 1 p
set clkn_strip [expr {$a_start - $offset}]
gs::join $a 0 $clkn_strip CLKN
gs::run low $clkn_strip [lindex [dict get $a gates] 1]
set clkw_strip [expr {$a_end + $offset}]
gs::join $a 2 $clkw_strip CLKW

# Close the window
set b [gs::strip $b_start $b_columns]
gs::rail $b 0 n
gs::rail $b 1 p
gs::run high $clkw_strip [lindex [dict get $b gates] 0]
set clkb_strip [expr {$b_end + $offset}]
gs::join $b 2 $clkb_strip CLKB
gs::label NB [gs::contact_rect $b 1 n] locali

# Drive Y from X
set e1 [gs::strip $e1_start $e1_columns]
gs::rail $e1 0 n
gs::rail $e1 1 p
set y_strip [expr {$e1_end + $break / 2.0}]
gs::join $e1 2 $y_strip Y
gs::label NY [gs::contact_rect $e1 1 n] locali

# Hold Y with the latch pair
set e2 [gs::strip $e2_start $e2_columns]
gs::rail $e2 1 n
gs::rail $e2 1 p
gs::bridges $e2 0 $y_strip
gs::run low $y_strip [lindex [dict get $e2 gates] 1]
set yb_strip [expr {$e2_end + $offset}]
gs::join $e2 2 $yb_strip YB
gs::run high [lindex [dict get $e2 gates] 0] $yb_strip

# Drive Q
set e3 [gs::strip $e3_start $e3_columns]
gs::rail $e3 0 n
gs::rail $e3 0 p
gs::run low $yb_strip [lindex [dict get $e3 gates] 0]
set q_rect [gs::join $e3 1 $q_pin]

# Keep X
set d [gs::strip $d_start $d_columns]
gs::rail $d 1 n
gs::rail $d 1 p
gs::join $d 0 $xb_strip XB
gs::run high $xb_strip [lindex [dict get $d gates] 1]
set x_strip [expr {$d_end + $break / 2.0}]
gs::join $d 2 $x_strip X

# Precharge X and sample D
set c [gs::strip $c_start $c_columns]
gs::rail $c 3 n
gs::rail $c 1 p
gs::bridges $c 0 $x_strip
gs::run high [lindex [dict get $c gates] 2] $clkb_jumper
gs::vstrip $clkb_jumper
gs::label N1A [gs::contact_rect $c 1 n] locali
gs::label N1B [gs::contact_rect $c 2 n] locali

# Route the long nets in met1
set clk_rect [gs::vstrip $clk_pin]
set d_rect [gs::vstrip $d_pin]
gs::track_wire $::gs::high_track [list $clk_pin [lindex [dict get $a gates] 0] \
    [lindex [dict get $e1 gates] 0] [lindex [dict get $c gates] 0]]
gs::track_wire $::gs::low_track [list [lindex [dict get $b gates] 1] [lindex [dict get $e1 gates] 1] \
    [lindex [dict get $d gates] 0] $x_strip]
gs::track_wire $::gs::low_track [list [lindex [dict get $c gates] 1] $d_pin]
gs::track_wire [lindex [gs::met1_tracks] end-1] [list [lindex [dict get $b contacts] 0] $clkb_strip $clkb_jumper]

# Declare the pins
gs::pin CLK $clk_rect locali input signal
gs::pin D $d_rect locali input signal
gs::pin Q $q_rect locali output signal
