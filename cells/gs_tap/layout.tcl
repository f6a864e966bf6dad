# gs_tap layout

set width [gs::cell_begin gs_tap 1]
gs::rails
gs::wells 0
set centre $::gs::li1_offset
set half [expr {$::gs::licon_size / 2.0}]
set left $::gs::side_diff
set right [expr {$width - $::gs::side_diff}]

# Tie the substrate to VGND
gs::paint psubstratepdiff [list $left 0.35 $right 0.80]
gs::paint psubstratepcontact [list [expr {$centre - $half}] 0.49 [expr {$centre + $half}] 0.66]
gs::paint locali [list [expr {$centre - $half}] 0 [expr {$centre + $half}] 0.74]

# Tie the well to VPWR
gs::paint nsubstratendiff [list $left 2.53 $right 2.98]
gs::paint nsubstratencontact [list [expr {$centre - $half}] 2.67 [expr {$centre + $half}] 2.84]
gs::paint locali [list [expr {$centre - $half}] 2.59 [expr {$centre + $half}] $::gs::row_height]
