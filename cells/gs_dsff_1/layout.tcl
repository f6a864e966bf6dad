# gs_dsff_1 layout

set sizes [gs::schematic_sizes [file join $cell_dir gs_dsff_1.spice]]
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
set a1_columns [list [gs::column $sizes CLK XMA1N XMA1P high] [gs::column $sizes CLKN XMA2N XMA2P low]]
set b1_columns [list [gs::column $sizes CLKW XMBN1 XMBP1 high] [gs::column $sizes X XMBN2 XMBP2 low]]
set c1_columns [list [gs::column $sizes D XMS1D - low] [gs::column $sizes CLKB XMS1S - high] \
                    [gs::column $sizes CLK XMS1C - low] [gs::column $sizes CLK XMS1C2 - low] \
                    [gs::column $sizes CLKB XMS1S2 - high] [gs::column $sizes D XMS1D2 - low]]
set pre_columns [list [gs::column $sizes CLK - XMPRC low]]
set c2_columns [list [gs::column $sizes D XMS2D - low] [gs::column $sizes CLKBD XMS2S - high] \
                    [gs::column $sizes CLKD XMS2C XMPRD low] [gs::column $sizes CLKD XMS2C2 XMPRD2 low] \
                    [gs::column $sizes CLKBD XMS2S2 - high] [gs::column $sizes D XMS2D2 - low]]
set b2_columns [list [gs::column $sizes X XMFN2 XMFP2 low] [gs::column $sizes CLKDW XMFN1 XMFP1 high]]
set a2_columns [list [gs::column $sizes CLKDN XME2N XME2P low] [gs::column $sizes VPWR XME1T - high] \
                    [gs::column $sizes CLKD XME1N XME1P high]]
set xb_columns [list [gs::column $sizes X XMXBN XMXBP low]]
set k_columns [list [gs::column $sizes CLKD XMKD - high] [gs::column $sizes XB XMKN XMKP low]]
set id2_columns [list [gs::column $sizes DN1 XMD2N XMD2P low] [gs::column $sizes VPWR XMD1T - high] \
                     [gs::column $sizes CLK XMD1N XMD1P high]]

# Measure the cell before drawing it
set clk_pin $::gs::li1_offset
set a1_start [expr {$clk_pin + $clearance + $offset}]
set b1_start [expr {[gs::strip_end $a1_start $a1_columns] + $break}]
set c1_start [expr {[gs::strip_end $b1_start $b1_columns] + $break}]
set c1_end [gs::strip_end $c1_start $c1_columns]
set x_strip [expr {$c1_end + $clearance}]
set pre_start [expr {$x_strip + $offset}]
set pre_end [gs::strip_end $pre_start $pre_columns]
set d_pin [gs::track_at_or_after [expr {$pre_end + $offset}]]
set c2_start [expr {$d_pin + $clearance}]
set b2_start [expr {[gs::strip_end $c2_start $c2_columns] + $break}]
set a2_start [expr {[gs::strip_end $b2_start $b2_columns] + $break}]
set xb_start [expr {[gs::strip_end $a2_start $a2_columns] + $break}]
set k_start [expr {[gs::strip_end $xb_start $xb_columns] + $break}]
set id2_start [expr {[gs::strip_end $k_start $k_columns] + 2 * $offset + $clearance}]
set e1_start [expr {[gs::strip_end $id2_start $id2_columns] + $break}]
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

# Sample D in S1 with two stacks that share X
set c1 [gs::sampler $c1_start $c1_columns $clkb_strip {N1B N1A N1A2 N1B2}]
set c1_contacts [dict get $c1 contacts]
set c1_gates [dict get $c1 gates]

# Precharge X through CLK, in series with CLKD in the S2 strip
set x_rect [gs::vstrip $x_strip X]
set pre [gs::strip $pre_start $pre_columns]
gs::bridges $pre 0 $x_strip

# Sample D in S2 with two stacks that share X
set clkbd_strip [expr {$b2_start - $offset}]
set c2 [gs::sampler $c2_start $c2_columns $clkbd_strip {N2B N2A N2A2 N2B2}]
set c2_contacts [dict get $c2 contacts]
set c2_gates [dict get $c2 gates]
gs::rail $c2 2 p
gs::rail $c2 4 p
gs::label NP [gs::contact_rect $c2 3 p] locali
gs::track_wire $local_track [list [lindex [dict get $pre contacts] 1] [lindex $c2_contacts 3]]

# Close the S2 window
set b2 [gs::strip $b2_start $b2_columns]
gs::rail $b2 2 n
gs::rail $b2 1 p
gs::join $b2 0 $clkbd_strip CLKBD
gs::track_wire $local_track [list $clkbd_strip [lindex [dict get $b2 contacts] 2]]
gs::label NBD [gs::contact_rect $b2 1 n] locali

# Delay CLKD for the S2 window on its closing edge
set a2 [gs::delay_stage $a2_start $a2_columns CLKDN CLKDW]
gs::run high [dict get $a2 left] [lindex [dict get $b2 gates] 1]
gs::label ET1 [gs::contact_rect [dict get $a2 strip] 2 n] locali

# Invert X for the keeper
set xb [gs::strip $xb_start $xb_columns]
gs::rail $xb 0 n
gs::rail $xb 0 p
set xb_strip [expr {[lindex [dict get $xb contacts] end] + $offset}]
gs::join $xb 1 $xb_strip XB

# Keep X, the low level only while CLKD is high
set k [gs::strip $k_start $k_columns]
gs::rail $k 0 n
gs::rail $k 1 p
gs::run low $xb_strip [lindex [dict get $k gates] 1]
gs::label KN [gs::contact_rect $k 1 n] locali
set x_keeper_strip [expr {[lindex [dict get $k contacts] end] + $offset}]
gs::join $k 2 $x_keeper_strip

# Delay CLK by the separation
set id2 [gs::delay_stage $id2_start $id2_columns DN1 CLKD]
set clkd_strip [dict get $id2 left]
gs::label DT1 [gs::contact_rect [dict get $id2 strip] 2 n] locali

# Drive Y, hold it and drive Q
set output [gs::output_stage $e1_start $sizes]
set e1 [dict get $output second]
set latch [dict get $output latch]

# Route CLK along its track
set clk_rect [gs::vstrip $clk_pin]
set high_clock_gates [list [lindex [dict get $a1 strip gates] 0] \
                          [lindex [dict get [dict get $id2 strip] gates] 2] [lindex [dict get $e1 gates] 0]]
set low_clock_gates [list [lindex $c1_gates 2] [lindex [dict get $pre gates] 0]]
gs::net_track $clock_track [list $high $high_clock_gates $low $low_clock_gates] [list $clk_pin]

# Route X along the nfet track
set x_gates [list [lindex [dict get $b1 gates] 1] [lindex [dict get $b2 gates] 0] \
                 [lindex [dict get $xb gates] 0] [lindex [dict get $e1 gates] 1] [lindex [dict get $latch gates] 1]]
set x_contacts [list [lindex $c1_contacts 3] $x_strip [lindex $c2_contacts 3] $x_keeper_strip]
gs::net_track $x_track [list $low $x_gates] $x_contacts

# Route D below the gate pads
set d_rect [gs::lower_strip $d_pin]
set d_gates [list [lindex $c1_gates 0] [lindex $c1_gates 5] [lindex $c2_gates 0] [lindex $c2_gates 5]]
gs::net_track $d_track [list $low $d_gates] [list $d_pin]

# Route CLKD along the upper gate track
set clkd_gates [list [lindex [dict get [dict get $a2 strip] gates] 2] [lindex [dict get $k gates] 0]]
gs::net_track $high [list $low [list [lindex $c2_gates 2]]] [concat $clkd_gates $clkd_strip]

# Declare the pins
gs::pin CLK $clk_rect locali input signal
gs::pin D $d_rect locali input signal
gs::pin Q [dict get $output q_rect] locali output signal
