# gs_sdff_1 layout

set sizes [gs::schematic_sizes [file join $cell_dir gs_sdff_1.spice]]
set break $::gs::break_pitch
set offset $::gs::strip_offset
set clearance [expr {$::gs::li1_width * 2}]
set local_track [lindex [gs::met1_tracks] end-1]

# Describe the strips from left to right
set a_columns [list [gs::column $sizes CLK XMA1N XMA1P high] [gs::column $sizes CLKN XMA2N XMA2P low]]
set b_columns [list [gs::column $sizes CLKW XMBN1 XMBP1 high] [gs::column $sizes X XMBN2 XMBP2 low]]
set k_columns [list [gs::column $sizes X XMXBN XMXBP low] [gs::column $sizes XB XMKN XMKP high]]
set c_columns [list [gs::column $sizes CLK XMS1C XMPRE high] [gs::column $sizes D XMS1D - low] \
                   [gs::column $sizes CLKB XMS1S - high]]

# Measure the cell before drawing it
set clk_pin $::gs::li1_offset
set a_start [expr {$clk_pin + $clearance + $offset}]
set b_start [expr {[gs::strip_end $a_start $a_columns] + $break}]
set e1_start [expr {[gs::strip_end $b_start $b_columns] + $break}]
set q_pin [gs::output_end $e1_start $sizes]
set k_start [expr {$q_pin + $clearance + $offset}]
set k_end [gs::strip_end $k_start $k_columns]
set c_start [expr {$k_end + $break}]
set c_end [gs::strip_end $c_start $c_columns]
set clkb_jumper [expr {$c_end + $clearance}]
set d_pin [gs::track_at_or_after [expr {$clkb_jumper + $clearance}]]
set sites [expr {int(round(($d_pin + $::gs::li1_offset) / $::gs::site_width))}]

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
gs::label NB [gs::contact_rect $b 1 n] locali

# Drive Y, hold it and drive Q
set output [gs::output_stage $e1_start $sizes]
set e1 [dict get $output second]

# Keep X
set k [gs::keeper $k_start $k_columns]
set x_strip [expr {$k_end + $break / 2.0}]
gs::join $k 2 $x_strip X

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
gs::track_wire $::gs::high_track [list $clk_pin [lindex [dict get $a strip gates] 0] \
    [lindex [dict get $e1 gates] 0] [lindex [dict get $c gates] 0]]
gs::track_wire $::gs::low_track [list [lindex [dict get $b gates] 1] [lindex [dict get $e1 gates] 1] \
    [lindex [dict get $k gates] 0] $x_strip]
gs::track_wire $::gs::low_track [list [lindex [dict get $c gates] 1] $d_pin]
gs::track_wire $local_track [list [lindex [dict get $b contacts] 0] $clkb_strip $clkb_jumper]

# Declare the pins
gs::pin CLK $clk_rect locali input signal
gs::pin D $d_rect locali input signal
gs::pin Q [dict get $output q_rect] locali output signal
