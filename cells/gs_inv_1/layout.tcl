# gs_inv_1 layout

set width [gs::cell_begin gs_inv_1 3]
gs::rails
gs::wells
set half [expr {$::gs::li1_width / 2.0}]

# Place the transistors
set nfet [gs::device nfet 0.55 0.15 1 0.72 0.29 bottom top]
set pfet [gs::device pfet 1.0 0.15 1 0.72 3.05 top none]
lassign [dict get $nfet columns] n_source n_drain
lassign [dict get $pfet columns] p_source p_drain
lassign [dict get $nfet diff] - n_bottom - n_top
lassign [dict get $pfet diff] - p_bottom - p_top
set gate [lindex [dict get $nfet gates] 0]

# Join the gates
lassign [lindex [dict get $nfet poly] 0] - - - n_poly_top
lassign [lindex [dict get $pfet poly] 0] - p_poly_bottom - -
gs::paint poly [list [expr {$gate - 0.075}] $n_poly_top [expr {$gate + 0.075}] $p_poly_bottom]

# Draw the input
lassign [lindex [dict get $nfet gate_contacts] 0] - pad_bottom - -
set input [list [expr {$::gs::li1_offset - $half}] $pad_bottom [expr {$gate + 0.165}] 1.75]
gs::paint locali $input
gs::pin A $input locali input signal

# Tie the sources to the rails
gs::paint locali [list [expr {$n_source - $half}] 0 [expr {$n_source + $half}] [expr {$n_top + 0.02}]]
gs::paint locali [list [expr {$p_source - $half}] [expr {$p_bottom - 0.02}] \
                      [expr {$p_source + $half}] $::gs::row_height]

# Draw the output
set right [expr {$width - $::gs::side_li1 - 0.07}]
set strip [expr {$right - 0.23}]
gs::paint locali [list [expr {$n_drain - $half}] [expr {$n_bottom - 0.02}] $right [expr {$n_top + 0.02}]]
gs::paint locali [list [expr {$p_drain - $half}] [expr {$p_bottom - 0.02}] $right [expr {$p_top + 0.02}]]
set output [list $strip [expr {$n_bottom - 0.02}] $right [expr {$p_top + 0.02}]]
gs::paint locali $output
gs::pin Y $output locali output signal
