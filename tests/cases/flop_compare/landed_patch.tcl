# Landed flip-flop schematics as a test bug

# Read the arguments
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh landed_patch.tcl ?TREE?"
    exit 1
}
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set tree [file normalize [expr {[llength $argv] ? [lindex $argv 0] : $root}]]
set patch [file join $root tests faults flip_flops_landed.patch]
set paths {cells/gs_sdff_1/gs_sdff_1.spice cells/gs_dsff_1/gs_dsff_1.spice}
set work [file join $root build tests landed_patch_[pid]]
file mkdir $work

# Name the landed revision
# fe7d7e1 is the last revision with the first drawn flip-flops, so it stays fixed as later ones land.
set revision fe7d7e1
puts "landed_patch: schematics of $revision against $tree"

# Compare each schematic with its landed copy
# diff exits 1 when the files differ, so its status is not read.
set differences {}
foreach path $paths {
    set landed [file join $work [file tail $path]]
    exec git -C $root show $revision:$path > $landed
    set channel [open |[list diff -u --label a/$path --label b/$path [file join $tree $path] $landed]]
    set difference [read $channel]
    catch {close $channel}
    if {$difference eq ""} {
        puts "landed_patch: $path is the landed one"
        continue
    }
    append differences "diff -ru a/$path b/$path\n$difference"
}
file delete -force $work

# Refuse a tree that holds both landed schematics
if {$differences eq ""} {
    puts stderr "landed_patch: $tree holds the landed schematics, so there is nothing to put back"
    exit 1
}

# Write the patch with its header
set handle [open $patch w]
puts $handle "Deliberate test bug: puts back the schematics of gs_sdff_1 and gs_dsff_1"
puts $handle "from revision $revision, before both flip-flops were replaced, in the"
puts $handle "schematics only. The test simulates these schematics at tt and checks that"
puts $handle "flop_compare gives sdff_over_dfxtp, dsff_over_dfxtp, dsff_energy_over_sdff"
puts $handle "and dsff_min_clock_low_ps past their rows. Written by"
puts $handle "tests/cases/flop_compare/landed_patch.tcl."
puts $handle ""
puts -nonewline $handle $differences
close $handle
puts "landed_patch: wrote [file tail $patch]"
