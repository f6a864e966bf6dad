# gs_dsff_1 layout

set sizes [gs::schematic_sizes [file join $cell_dir gs_dsff_1.spice]]
set break $::gs::break_pitch
set offset $::gs::strip_offset
set clearance [expr {$::gs::li1_width * 2}]
set low $::gs::low_track
set high $::gs::high_track
set tracks [gs::met1_tracks]
set n_track [lindex $tracks 1]
set clock_track [lindex $tracks 6]
set local_track [lindex $tracks 7]

# Describe the strips from left to right
set a1_columns [list [gs::column $sizes CLK XMA1N XMA1P high] [gs::column $sizes CLKN XMA2N XMA2P low]]
set b1_columns [list [gs::column $sizes CLKW XMBN1 XMBP1 high] [gs::column $sizes X XMBN2 XMBP2 low]]
set c1_columns [list [gs::column $sizes CLKB XMS1S - high] [gs::column $sizes D XMS1D - low] \
                    [gs::column $sizes CLK XMS1C XMPRC high]]
set c2_columns [list [gs::column $sizes CLKD XMS2C XMPRD high] [gs::column $sizes D XMS2D - low] \
                    [gs::column $sizes CLKBD XMS2S - high]]
set b2_columns [list [gs::column $sizes X XMFN2 XMFP2 low] [gs::column $sizes CLKDW XMFN1 XMFP1 high]]
set a2_columns [list [gs::column $sizes CLKDN XME2N XME2P low] [gs::column $sizes CLKD XME1N XME1P high]]
set id2_columns [list [gs::column $sizes DN1 XMD2N XMD2P low] [gs::column $sizes CLK XMD1N XMD1P high]]
set k_columns [list [gs::column $sizes X XMXBN XMXBP low] [gs::column $sizes XB XMKN XMKP high]]

# Measure the cell before drawing it
set clk_pin $::gs::li1_offset
set a1_start [expr {$clk_pin + $clearance + $offset}]
set b1_start [expr {[gs::strip_end $a1_start $a1_columns] + $break}]
set c1_start [expr {[gs::strip_end $b1_start $b1_columns] + $break}]
set c1_end [gs::strip_end $c1_start $c1_columns]
set x_strip [expr {$c1_end + $offset}]
set d_pin [gs::track_at_or_after [expr {$x_strip + $clearance}]]
set c2_start [expr {max($d_pin + $clearance, $c1_end + $break)}]
set b2_start [expr {[gs::strip_end $c2_start $c2_columns] + $break}]
set a2_start [expr {[gs::strip_end $b2_start $b2_columns] + $break}]
set id2_start [expr {[gs::strip_end $a2_start $a2_columns] + 2 * $offset + $clearance}]
set k_start [expr {[gs::strip_end $id2_start $id2_columns] + 2 * $offset + $clearance}]
set e1_start [expr {[gs::strip_end $k_start $k_columns] + $break}]
set q_pin [gs::output_end $e1_start $sizes]
set sites [expr {int(round(($q_pin + $::gs::li1_offset) / $::gs::site_width))}]

set width [gs::cell_begin gs_dsff_1 $sites]
gs::rails
gs::wells

# Delay the clock for the S1 window
set a1 [gs::inverter_pair $a1_start $a1_columns CLKN CLKW]
set clkw_strip [dict get $a1 right]

# Close the S1 window
set b1 [gs::strip $b1_start $b1_columns]
gs::rail $b1 0 n
gs::rail $b1 1 p
gs::run high $clkw_strip [lindex [dict get $b1 gates] 0]
set clkb_strip [expr {[lindex [dict get $b1 contacts] end] + $offset}]
gs::join $b1 2 $clkb_strip CLKB
gs::track_wire $local_track [list [lindex [dict get $b1 contacts] 0] $clkb_strip]
gs::label NB [gs::contact_rect $b1 1 n] locali

# Sample D in S1 and precharge through CLK
set c1 [gs::strip $c1_start $c1_columns]
gs::rail $c1 0 n
gs::run high $clkb_strip [lindex [dict get $c1 gates] 0]
gs::join $c1 3 $x_strip X
gs::label N1B [gs::contact_rect $c1 1 n] locali
gs::label N1A [gs::contact_rect $c1 2 n] locali
gs::label NP [gs::contact_rect $c1 2 p] locali

# Sample D in S2 and precharge through CLKD
set c2 [gs::strip $c2_start $c2_columns]
gs::rail $c2 3 n
gs::rail $c2 0 p
gs::label N2A [gs::contact_rect $c2 1 n] locali
gs::label N2B [gs::contact_rect $c2 2 n] locali
gs::track_wire $local_track [list [lindex [dict get $c1 contacts] 2] [lindex [dict get $c2 contacts] 1]]

# Close the S2 window
set b2 [gs::strip $b2_start $b2_columns]
gs::rail $b2 2 n
gs::rail $b2 1 p
set clkbd_strip [expr {$b2_start - $offset}]
gs::join $b2 0 $clkbd_strip CLKBD
gs::run high $clkbd_strip [lindex [dict get $c2 gates] 2]
gs::track_wire $local_track [list $clkbd_strip [lindex [dict get $b2 contacts] 2]]
gs::label NBD [gs::contact_rect $b2 1 n] locali

# Delay CLKD for the S2 window
set a2 [gs::inverter_pair $a2_start $a2_columns CLKDN CLKDW 1]
gs::run high [dict get $a2 left] [lindex [dict get $b2 gates] 1]

# Delay CLK by the separation
set id2 [gs::inverter_pair $id2_start $id2_columns DN1 CLKD 1]
set clkd_strip [dict get $id2 left]

# Keep X
set k [gs::keeper $k_start $k_columns]
set x_keeper_strip [expr {[lindex [dict get $k contacts] end] + $offset}]
gs::join $k 2 $x_keeper_strip
gs::run low [lindex [dict get $k gates] 0] $x_keeper_strip

# Drive Y, hold it and drive Q
set output [gs::output_stage $e1_start $sizes]
set e1 [dict get $output second]

# Route CLK along the upper pfet track
set clk_rect [gs::vstrip $clk_pin]
set clock_gates [list [lindex [dict get $a1 strip gates] 0] [lindex [dict get $c1 gates] 2] \
                     [lindex [dict get $id2 strip gates] 1] [lindex [dict get $e1 gates] 0]]
foreach gate $clock_gates {gs::jumper $gate $high $clock_track}
gs::mcon $clk_pin $clock_track
gs::track_line $clock_track [concat $clk_pin $clock_gates]

# Route X along the nfet track
set x_gates [list [lindex [dict get $b1 gates] 1] [lindex [dict get $b2 gates] 0] [lindex [dict get $e1 gates] 1]]
foreach gate $x_gates {gs::jumper $gate $low $n_track}
set x_contacts [list $x_strip [lindex [dict get $c2 contacts] 0] $x_keeper_strip]
foreach x $x_contacts {gs::mcon $x $n_track}
gs::track_line $n_track [concat $x_gates $x_contacts]

# Route D and CLKD between the rows
set d_rect [gs::vstrip $d_pin]
gs::track_wire $low [list [lindex [dict get $c1 gates] 1] $d_pin [lindex [dict get $c2 gates] 1]]
gs::track_wire $high [list [lindex [dict get $c2 gates] 0] [lindex [dict get $a2 strip gates] 1] $clkd_strip]

# Declare the pins
gs::pin CLK $clk_rect locali input signal
gs::pin D $d_rect locali input signal
gs::pin Q [dict get $output q_rect] locali output signal
