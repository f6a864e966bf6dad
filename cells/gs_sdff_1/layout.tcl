# gs_sdff_1 layout

set sizes [gs::schematic_sizes [file join $cell_dir gs_sdff_1.spice]]
set break $::gs::break_pitch
set offset $::gs::strip_offset
set clearance [expr {$::gs::li1_width * 2}]
set low $::gs::low_track
set high $::gs::high_track
set tracks [gs::met1_tracks]
set x_track [lindex $tracks 1]
set d_track [lindex $tracks 2]
set clock_track [lindex $tracks 6]
set local_track [lindex $tracks 7]

# Describe the strips from left to right
set a_columns [list [gs::column $sizes CLK XMA1N XMA1P high] [gs::column $sizes CLKN XMA2N XMA2P low]]
set b_columns [list [gs::column $sizes CLKW XMBN1 XMBP1 high] [gs::column $sizes X XMBN2 XMBP2 low]]
set c_columns [list [gs::column $sizes D XMS1D - low] [gs::column $sizes CLKB XMS1S - high] \
                   [gs::column $sizes CLK XMS1C - low] [gs::column $sizes CLK XMS1C2 - low] \
                   [gs::column $sizes CLKB XMS1S2 - high] [gs::column $sizes D XMS1D2 - low]]
set pre_columns [list [gs::column $sizes CLK - XMPRE low]]
set k_columns [list [gs::column $sizes X XMXBN XMXBP low] [gs::column $sizes XB XMKN XMKP high]]

# Measure the cell before drawing it
set clk_pin $::gs::li1_offset
set a_start [expr {$clk_pin + $clearance + $offset}]
set b_start [expr {[gs::strip_end $a_start $a_columns] + $break}]
set c_start [expr {[gs::strip_end $b_start $b_columns] + $break}]
set c_end [gs::strip_end $c_start $c_columns]
set x_strip [expr {$c_end + $clearance}]
set pre_start [expr {$x_strip + $offset}]
set pre_end [gs::strip_end $pre_start $pre_columns]
set d_pin [gs::track_at_or_after [expr {$pre_end + $clearance}]]
set k_start [expr {$d_pin + $clearance + $offset}]
set e1_start [expr {[gs::strip_end $k_start $k_columns] + 2 * $offset + $clearance}]
set q_pin [gs::output_end $e1_start $sizes]
set sites [expr {int(round(($q_pin + $::gs::li1_offset) / $::gs::site_width))}]

set width [gs::cell_begin gs_sdff_1 $sites]
gs::rails
gs::wells

# Delay the clock
set a [gs::inverter_pair $a_start $a_columns CLKN CLKW]

# Close the window
set b [gs::strip $b_start $b_columns]
gs::rail $b 0 n
gs::rail $b 1 p
gs::run high [dict get $a right] [lindex [dict get $b gates] 0]
set clkb_strip [expr {[lindex [dict get $b contacts] end] + $offset}]
gs::join $b 2 $clkb_strip CLKB
gs::track_wire $local_track [list [lindex [dict get $b contacts] 0] $clkb_strip]
gs::label NB [gs::contact_rect $b 1 n] locali

# Sample D with two stacks that share X
set c [gs::sampler $c_start $c_columns $clkb_strip {N1B N1A N1A2 N1B2}]
set c_contacts [dict get $c contacts]
set c_gates [dict get $c gates]

# Precharge X
set x_rect [gs::vstrip $x_strip X]
set pre [gs::strip $pre_start $pre_columns]
gs::bridges $pre 0 $x_strip
gs::rail $pre 1 p

# Keep X
set k [gs::keeper $k_start $k_columns]
set x_keeper_strip [expr {[lindex [dict get $k contacts] end] + $offset}]
gs::join $k 2 $x_keeper_strip

# Drive Y, hold it and drive Q
set output [gs::output_stage $e1_start $sizes]
set e1 [dict get $output second]
set latch [dict get $output latch]

# Route CLK along its track
set clk_rect [gs::vstrip $clk_pin]
set high_clock_gates [list [lindex [dict get $a strip gates] 0] [lindex [dict get $e1 gates] 0]]
set low_clock_gates [list [lindex $c_gates 2] [lindex [dict get $pre gates] 0]]
gs::net_track $clock_track [list $high $high_clock_gates $low $low_clock_gates] [list $clk_pin]

# Route X along the nfet track
set x_gates [list [lindex [dict get $b gates] 1] [lindex [dict get $k gates] 0] \
                 [lindex [dict get $e1 gates] 1] [lindex [dict get $latch gates] 1]]
set x_contacts [list [lindex $c_contacts 3] $x_strip $x_keeper_strip]
gs::net_track $x_track [list $low $x_gates] $x_contacts

# Route D below the gate pads
set d_rect [gs::vstrip $d_pin]
set d_gates [list [lindex $c_gates 0] [lindex $c_gates 5]]
gs::net_track $d_track [list $low $d_gates] [list $d_pin]

# Declare the pins
gs::pin CLK $clk_rect locali input signal
gs::pin D $d_rect locali input signal
gs::pin Q [dict get $output q_rect] locali output signal
