# Build one row cell in Magic

set here [file dirname [file normalize [info script]]]
source [file join $here magic.tcl]

# Read the arguments
lassign [lrange $argv end-2 end] cell_dir gds_dir lef_dir
if {$cell_dir eq "" || $gds_dir eq "" || $lef_dir eq ""} {
    puts stderr "usage: magic ... build_cell.tcl CELL_DIR GDS_DIR LEF_DIR"
    exit 1
}

# Draw and write the cell
if {[catch {
    source [file join $cell_dir layout.tcl]
    gs::cell_end $gds_dir $lef_dir
} message]} {
    puts stderr "build_cell: $message\n$::errorInfo"
    exit 1
}
exit 0
